whole sensor running with vdd_core absent, then low, then at its value
* ------------------------------------------------------------------------------
*  core_absent.sp    supply current without vdd_core, then a reading
* ------------------------------------------------------------------------------

.include $ROOT/cells/sensor.spice
.include $ROOT/cells/shifters.spice
.include $ROOT/cells/piazza_therm.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/stimulus.inc
.include $ROOT/benches/period_count.inc

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------
* The run starts from the operating point of the running sensor, because the
* whole sensor found none with vdd_core at 0 V. vdd_core then falls to 0 V at
* once, steps to 0.75 V after the first hold, below the level at which a
* shifter flips, and ramps to the corner value after the second. The control
* section sets both holds from the predicted period, and the post finds the
* holds in the record of vdd_core. A series resistor on vdd_core also defeated
* the operating point, so the source drives the rail directly.
.param hold_zero = 70u
.param hold_low  = 70u
.param ramp      = 10u
vsup     vdd 0 {vdd}
vcore    vdd_core 0 pwl(0 {vdd_core} 0.1u {vdd_core} 0.2u 0 {hold_zero} 0 {hold_zero + 0.1u} 0.75
+                       {hold_zero + hold_low} 0.75 {hold_zero + hold_low + ramp} {vdd_core})

* ------------------------------------------------------------------------------
*  Pins, sensor and sequencer
* ------------------------------------------------------------------------------
* rst_n follows vdd_core, so the sequencer steps as soon as it sees trig, and
* the shifters take whatever state it holds when the detector lets go.
.param trim_code = 32
xpins    rst_n trim0 trim1 trim2 trim3 trim4 trim5 vdd_core 0  pins code={trim_code}

xdut     vdd vdd_core 0 trim0 trim1 trim2 trim3 trim4 trim5 dcm_out
+        st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f  piazza_therm
xseq     dcm_out rst_n st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f vdd_core 0  sequencer_io
cload    dcm_out 0 200f   $ timer input and its routing

* rising edges of dcm_out once vdd_core has reached its value
vcount   count_on 0 pwl(0 0 {hold_zero + hold_low + ramp} 0
+                       {hold_zero + hold_low + ramp + 0.01u} {vdd_core})
xcount   dcm_out count_on count 0  period_count level={vdd_core}

* C_T starts above the window, where the reset input of the trigger latch is
* active, so the latch has one operating point and the run starts in the
* state that the start testbench solves.
.ic v(xdut.ct)={vdd - 0.3}

.csparam supply = {vdd}
.csparam rc_corner = {rsh_rppd/260*cap_carea/1.5e-15}

.control
set num_threads=1

* Each hold takes at least four edges of the trigger, 2.3 predicted periods,
* the first 0.2 periods longer because it holds the partial first period.
* dcm_out itself is dead with vdd_core at 0 V. The run stops at the fourth
* rising edge after the ramp, which bounds the three whole periods that the
* post reads, and the time limit allows 6 periods of the estimate after the
* ramp.
let warm = $temp - 27
let shape = 1 + 0.55m*(abs(warm) - warm) + 0.2m*(abs(warm) + warm)
let period = 14.45u*(supply - 1.3)*rc_corner^0.78*shape
let zero_time = 2.5*period
let low_time = 2.3*period
alterparam hold_zero = $&zero_time
alterparam hold_low = $&low_time
reset

let limit = zero_time + low_time + 10u + 6*period

* The operating point starts from the start testbench's nodesets with direct
* Newton alone.
optran 1 0 0 0 10u 0
* idle npn13G2 start off

save i(vsup) v(vdd_core) v(xdut.xshift.hold_b) v(xdut.trig) v(dcm_out) v(count)
stop when v(count) > 3.5
* Every whole-sensor transient takes a largest step of 50 ns (design note on
* ripple and the time step).
tran 100n $&limit 0 50n
wrdata supply.txt i(vsup) v(vdd_core) v(xdut.xshift.hold_b) v(xdut.trig)
wrdata dcm.txt v(dcm_out)

* The current while vdd_core is absent or low, the detector's release level
* and the reading after the ramp are taken from these records by
* benches/core_absent_post.py.
.endc

.end
