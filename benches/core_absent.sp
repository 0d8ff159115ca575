whole sensor with vdd_core absent, held low and ramped slowly
* ------------------------------------------------------------------------------
*  core_absent.sp    supply current without vdd_core, then a reading
* ------------------------------------------------------------------------------

.include $ROOT/cells/sensor.spice
.include $ROOT/cells/piazza_therm.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/stimulus.inc
.include $ROOT/benches/period_count.inc

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------
* vdd comes up with vdd_core at 0 V. vdd_core then sits at 0.75 V, below the
* level at which a shifter flips, and ramps to the corner value from 80 us to
* 130 us. The post reads these times.
* vdd rises in 1 us. The self-heating of the extracted core units stalled the
* solver near zero current during slower ramps: at slow_cold with 5 us on the
* design, and with 20 us on the planted fault, which then gave no figure.
vsup     vdd_src 0 pwl(0 0 1u {vdd})
rsup     vdd_src vdd 10
vcore    core_src 0 pwl(0 0 50u 0 52u 0.75 80u 0.75 130u {vdd_core})
rcore    core_src vdd_core 10

* ------------------------------------------------------------------------------
*  Pins, sensor and sequencer
* ------------------------------------------------------------------------------
* rst_n follows vdd_core, so the sequencer steps as soon as it sees trig, and
* the shifters take whatever state it holds when the detector lets go.
xpins    rst_n trim0 trim1 trim2 trim3 trim4 trim5 vdd_core 0  pins code=32

xdut     vdd vdd_core 0 trim0 trim1 trim2 trim3 trim4 trim5 dcm_out
+        st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f  piazza_therm
xseq     dcm_out rst_n st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f vdd_core 0  sequencer_io
cload    dcm_out 0 200f   $ timer input and its routing

* rising edges of dcm_out once vdd_core has reached its value
vcount   count_on 0 pwl(0 0 130u 0 130.01u {vdd_core})
xcount   dcm_out count_on count 0  period_count level={vdd_core}

.csparam supply = {vdd}
.csparam rc_corner = {rsh_rppd/260*cap_carea/1.5e-15}

.control
set num_threads=1
save i(vsup) v(vdd_core) v(xdut.hold) v(dcm_out) v(count)

* The sensor's first trigger edge comes 90 to 185 us after vdd arrives, while
* OP2 slews VGC down from the rail. The run stops at the fourth rising edge of
* dcm_out after the ramp, which bounds the three whole periods that the post
* reads. The time limit allows 6.5 periods of the estimate of the function
* testbench after the ramp.
let warm = $temp - 27
let shape = 1 + 0.55m*(abs(warm) - warm) + 0.2m*(abs(warm) + warm)
let period = 14.45u*(supply - 1.3)*rc_corner^0.78*shape
let limit = 130u + 6.5*period
stop when v(count) > 3.5
tran 100n $&limit
wrdata supply.txt i(vsup) v(vdd_core) v(xdut.hold)
wrdata dcm.txt v(dcm_out)

* The current while vdd_core is absent or low, the detector's release level
* and the reading after the ramp are taken from these records by
* benches/core_absent_post.py.
.endc

.end
