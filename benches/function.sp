function of the whole sensor, sequencer in the loop, mid trim code
* ------------------------------------------------------------------------------
*  function.sp    whole sensor at the corner, eight-period reading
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
* A ripple amplitude and C_T's width are parameters, so that the disturbance
* testbench runs this deck with a switching regulator's ripple on vdd or with
* C_T doubled.
.param ripple_v = 0
.param ripple_hz = 1.1meg
.param ct_width = 81.6u
vsup     vdd 0 dc {vdd} sin({vdd} {ripple_v} {ripple_hz})
vcore    vdd_core 0 {vdd_core}
.param trim_code = 32
xpins    rst_n trim0 trim1 trim2 trim3 trim4 trim5 vdd_core 0  pins code={trim_code}

* ------------------------------------------------------------------------------
*  Sensor and sequencer
* ------------------------------------------------------------------------------
xdut     vdd vdd_core 0 trim0 trim1 trim2 trim3 trim4 trim5 dcm_out
+        st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f  piazza_therm ct_width={ct_width}
xseq     dcm_out rst_n st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f vdd_core 0  sequencer_io
cload    dcm_out 0 200f   $ timer input and its routing
xcount   dcm_out rst_n count 0  period_count level={vdd_core}

* C_T starts above the window, where the reset input of the trigger latch is
* active, so the latch has one operating point and the first partial period
* is a discharge alone, about half a period shorter than a start below it.
.ic v(xdut.ct)={vdd - 0.3}

* corner factor of the timing product R*C, read from the kit's corner libraries
.csparam rc_corner = {rsh_rppd/260*cap_carea/1.5e-15}
.csparam ct_scale = {ct_width/81.6u}

.control
set num_threads=1
save v(dcm_out) i(vsup) v(xdut.ct) v(count)
+ v(st_r0) v(st_r1) v(st_r2) v(st_r3) v(st_r4) v(st_r5) v(st_r6) v(st_r7)
+ v(st_f0) v(st_f1) v(st_f2) v(st_f3) v(st_f4) v(st_f5) v(st_f6) v(st_f7)

* The sequencer starts released (its d_cosim wrapper), so the first whole
* period already steps and the readout averages whole periods 1 to 8. The run
* stops at the ninth rising edge of dcm_out, after the first partial period and
* eight whole ones. The time limit is a bound for a stalled oscillator, 15 periods
* of an estimate fitted to the first-cut periods of the schematic at the three
* corners (within 3 % of each): linear in the window (vdd - 1.3 V), as the
* corner's rppd sheet resistance times its cmim area capacitance to the power
* 0.78, and flat within 8 % over temperature.
let warm = $temp - 27
let shape = 1 + 0.55m*(abs(warm) - warm) + 0.2m*(abs(warm) + warm)
let period = 14.45u*(@vsup[dc] - 1.3)*rc_corner^0.78*shape*ct_scale
let limit = 15*period
let period_us = period*1e6
echo "predicted_period_us = $&period_us"

* The operating point starts from the nodesets of the start testbench and
* takes direct Newton alone, so a start that no longer fits fails the run
* instead of leaving it to gmin stepping.
optran 1 0 0 0 10u 0
* idle npn13G2 start off
stop when v(count) > 8.5
* Every whole-sensor transient takes a largest step of 50 ns (design note on
* ripple and the time step).
tran 100n $&limit 0 50n
wrdata dcm.txt v(dcm_out) i(vsup)
wrdata states.txt v(st_r0) v(st_r1) v(st_r2) v(st_r3) v(st_r4) v(st_r5) v(st_r6) v(st_r7)
+ v(st_f0) v(st_f1) v(st_f2) v(st_f3) v(st_f4) v(st_f5) v(st_f6) v(st_f7)
.endc
