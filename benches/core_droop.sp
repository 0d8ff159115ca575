whole sensor with two short vdd_core droops inside the averaged periods
* ------------------------------------------------------------------------------
*  core_droop.sp    two 2 us droops of vdd_core during the reading
* ------------------------------------------------------------------------------

.include $ROOT/cells/sensor.spice
.include $ROOT/cells/shifters.spice
.include $ROOT/cells/piazza_therm.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/stimulus.inc
.include $ROOT/benches/period_count.inc

* ------------------------------------------------------------------------------
*  Supplies and pins
* ------------------------------------------------------------------------------
* vdd_core falls to droop_level in 0.1 us, stays there 2 us and recovers in
* 0.1 us, once early in a charge phase of whole period 5 and once late in a
* discharge phase of whole period 9. The control section sets both times from
* the predicted period.
.param droop_level = 0.96
.param first_droop = 150u
.param second_droop = 300u
vsup     vdd 0 {vdd}
vcore    vdd_core 0 pwl(0 {vdd_core} {first_droop} {vdd_core} {first_droop + 0.1u} {droop_level}
+                       {first_droop + 2.1u} {droop_level} {first_droop + 2.2u} {vdd_core}
+                       {second_droop} {vdd_core} {second_droop + 0.1u} {droop_level}
+                       {second_droop + 2.1u} {droop_level} {second_droop + 2.2u} {vdd_core})
.param trim_code = 32
xpins    rst_n trim0 trim1 trim2 trim3 trim4 trim5 vdd_core 0  pins code={trim_code}

* ------------------------------------------------------------------------------
*  Sensor and sequencer
* ------------------------------------------------------------------------------
xdut     vdd vdd_core 0 trim0 trim1 trim2 trim3 trim4 trim5 dcm_out
+        st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f  piazza_therm
xseq     dcm_out rst_n st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f vdd_core 0  sequencer_io
cload    dcm_out 0 200f   $ timer input and its routing
xcount   dcm_out rst_n count 0  period_count level={vdd_core}

* C_T starts above the window, where the reset input of the trigger latch is
* active, so the latch has one operating point and the run starts in the
* state that the start testbench solves.
.ic v(xdut.ct)={vdd - 0.3}

.csparam supply = {vdd}
.csparam rc_corner = {rsh_rppd/260*cap_carea/1.5e-15}

.control
set num_threads=1

* The run starts with a partial discharge, so whole period k starts near
* (k - 0.13) predicted periods. The run stops at the fifteenth rising edge, so
* whole periods 3 to 14 give five valid averages.
let warm = $temp - 27
let shape = 1 + 0.55m*(abs(warm) - warm) + 0.2m*(abs(warm) + warm)
let period = 14.45u*(supply - 1.3)*rc_corner^0.78*shape
let first_time = 4.95*period
let second_time = 9.6*period
alterparam first_droop = $&first_time
alterparam second_droop = $&second_time
reset
let limit = 20*period

* The operating point starts from the start testbench's nodesets with direct
* Newton alone.
optran 1 0 0 0 10u 0
* idle npn13G2 start off

save v(dcm_out) i(vsup) v(vdd_core) v(count) v(xdut.xshift.hold_b) v(xdut.xshift.hold)
+ v(xdut.hr0) v(xdut.hr1) v(xdut.hr2) v(xdut.hr3) v(xdut.hr4) v(xdut.hr5) v(xdut.hr6) v(xdut.hr7)
+ v(xdut.hf0) v(xdut.hf1) v(xdut.hf2) v(xdut.hf3) v(xdut.hf4) v(xdut.hf5) v(xdut.hf6) v(xdut.hf7)
stop when v(count) > 14.5
* Every whole-sensor transient takes a largest step of 50 ns (design note on
* ripple and the time step).
tran 100n $&limit 0 50n
wrdata dcm.txt v(dcm_out) i(vsup)
wrdata supply.txt v(vdd_core) v(xdut.xshift.hold_b) v(xdut.xshift.hold)
wrdata lines.txt v(xdut.hr0) v(xdut.hr1) v(xdut.hr2) v(xdut.hr3) v(xdut.hr4) v(xdut.hr5)
+ v(xdut.hr6) v(xdut.hr7) v(xdut.hf0) v(xdut.hf1) v(xdut.hf2) v(xdut.hf3) v(xdut.hf4)
+ v(xdut.hf5) v(xdut.hf6) v(xdut.hf7)
.endc

.end
