function of the whole sensor, sequencer in the loop, mid trim code
* ------------------------------------------------------------------------------
*  function.sp    whole sensor at the corner, eight-period reading
* ------------------------------------------------------------------------------

.include $ROOT/cells/piazza_therm.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/stimulus.inc

* ------------------------------------------------------------------------------
*  Supplies and pins
* ------------------------------------------------------------------------------
vsup     vdd 0 {vdd}
vcore    vdd_core 0 {vdd_core}
xpins    rst_n trim0 trim1 trim2 trim3 trim4 trim5 vdd_core 0  pins code=32

* ------------------------------------------------------------------------------
*  Sensor and sequencer
* ------------------------------------------------------------------------------
xdut     vdd vdd_core 0 trim0 trim1 trim2 trim3 trim4 trim5 dcm_out
+        st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f  piazza_therm
xseq     dcm_out rst_n st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f vdd_core 0  sequencer_io
cload    dcm_out 0 200f   $ timer input and its routing

* The ramp starts below the window, where the set input of the trigger latch is
* active, so the latch has one operating point and the first period charges.
.ic v(xdut.ct)=0.5

.control
set num_threads=1
save v(dcm_out) i(vsup) v(xdut.ct)

* Eleven periods predicted from the corner: the first-cut currents VBE3/R_BE and
* dVBE/R_PTAT at this temperature, and a window of vdd - 1.3 V, which is wider
* than the trigger's own at every corner.
let celsius = $temp
let dvbe = 51.6m*(celsius + 273.15)/300.15
let vbe3 = 0.687 - 1.9m*(celsius - 27)
let supply = @vsup[dc]
let period = 10p*(supply - 1.3)*(409.9k/vbe3 + 51.3k/dvbe)
let stop = 11*period
let period_us = period*1e6
echo "predicted_period_us = $&period_us"
tran 50n $&stop
wrdata dcm.txt v(dcm_out) i(vsup)
.endc
