whole sensor through a vdd_core sag that dwells either side of the flip level
* ------------------------------------------------------------------------------
*  core_sag.sp    vdd_core sag around the shifters' flip level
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
* The shifters flip at 0.931 V at slow_cold (the highest of the 24 in the
* schematic), so vdd_core dwells at 0.941 V and then at 0.921 V. The first
* dwell lasts long enough for two steps of the sequencer, set from the
* predicted period in the control section, and the second ends with the run.
* A series resistor on vdd_core defeated the operating point at typical, so the
* source drives the rail directly.
.param flip_level = 0.931
.param dwell      = 75u
.param sag_start  = 5u
vsup     vdd 0 {vdd}
vcore    vdd_core 0 pwl(0 {vdd_core} {sag_start} {vdd_core} {sag_start + 2u} {flip_level + 0.01}
+                       {sag_start + 2u + dwell} {flip_level + 0.01}
+                       {sag_start + 3u + dwell} {flip_level - 0.01})

* ------------------------------------------------------------------------------
*  Pins, sensor and sequencer
* ------------------------------------------------------------------------------
.param trim_code = 32
xpins    rst_n trim0 trim1 trim2 trim3 trim4 trim5 vdd_core 0  pins code={trim_code}

xdut     vdd vdd_core 0 trim0 trim1 trim2 trim3 trim4 trim5 dcm_out
+        st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f  piazza_therm
xseq     dcm_out rst_n st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f vdd_core 0  sequencer_io
cload    dcm_out 0 200f   $ timer input and its routing

* Edges of dcm_out in the second dwell. The run stops once both copies of the
* sequencer have stepped twice in it.
bfall    dcm_fall 0 v = {vdd_core} - v(dcm_out)
vcount   count_on 0 pwl(0 0 {sag_start + 3u + dwell} 0 {sag_start + 3.01u + dwell} {vdd_core})
xrises   dcm_out  count_on rises 0  period_count level={vdd_core}
xfalls   dcm_fall count_on falls 0  period_count level={vdd_core}
bsteps   steps 0 v = min(v(rises), v(falls))

* C_T starts above the window, where the reset input of the trigger latch is
* active, so the latch has one operating point and the run starts in the
* state that the start testbench solves.
.ic v(xdut.ct)={vdd - 0.3}

.csparam supply = {vdd}
.csparam rc_corner = {rsh_rppd/260*cap_carea/1.5e-15}

.control
set num_threads=1

* The first dwell holds 2.4 predicted periods, enough for two rising and two
* falling edges of dcm_out. The time limit allows 6 periods of the estimate
* after the second dwell begins.
let warm = $temp - 27
let shape = 1 + 0.55m*(abs(warm) - warm) + 0.2m*(abs(warm) + warm)
let period = 14.45u*(supply - 1.3)*rc_corner^0.78*shape
let dwell_time = 2.4*period
alterparam dwell = $&dwell_time
reset

let limit = 8u + dwell_time + 6*period

* The operating point starts from the start testbench's nodesets with direct
* Newton alone.
optran 1 0 0 0 10u 0
* idle npn13G2 start off

save i(vsup) v(vdd_core) v(dcm_out) v(steps) v(xdut.xshift.hold_b) v(xdut.xshift.hold)
+ v(xdut.hr0) v(xdut.hr1) v(xdut.hr2) v(xdut.hr3) v(xdut.hr4) v(xdut.hr5) v(xdut.hr6) v(xdut.hr7)
+ v(xdut.hf0) v(xdut.hf1) v(xdut.hf2) v(xdut.hf3) v(xdut.hf4) v(xdut.hf5) v(xdut.hf6) v(xdut.hf7)
stop when v(steps) > 1.5
* Every whole-sensor transient takes a largest step of 50 ns (design note on
* ripple and the time step).
tran 100n $&limit 0 50n
wrdata supply.txt i(vsup) v(vdd_core) v(dcm_out) v(xdut.xshift.hold_b) v(xdut.xshift.hold)
wrdata lines.txt v(xdut.hr0) v(xdut.hr1) v(xdut.hr2) v(xdut.hr3) v(xdut.hr4) v(xdut.hr5)
+ v(xdut.hr6) v(xdut.hr7) v(xdut.hf0) v(xdut.hf1) v(xdut.hf2) v(xdut.hf3) v(xdut.hf4)
+ v(xdut.hf5) v(xdut.hf6) v(xdut.hf7)

* The current, the state lines and the steps in each dwell are taken from
* these records by benches/core_sag_post.py.
.endc

.end
