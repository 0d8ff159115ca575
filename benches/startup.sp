start-up of the whole sensor from the supply ramps, reset released late
* ------------------------------------------------------------------------------
*  startup.sp    whole sensor from power-on to ten periods
* ------------------------------------------------------------------------------

.include $ROOT/cells/piazza_therm.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/stimulus.inc

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------
* vdd_core arrives after vdd, so the sensor first sees every sequencer line low.
vsup     vdd_src 0 pwl(0 0 100u {vdd})
rsup     vdd_src vdd 10
vcore    core_src 0 pwl(0 0 20u 0 30u {vdd_core})
rcore    core_src vdd_core 10

* ------------------------------------------------------------------------------
*  Pins
* ------------------------------------------------------------------------------
* The pins cell holds its own reset line static, so it drives a spare net and
* rst_n gets its own source, released at 250 us.
xpins    rst_spare trim0 trim1 trim2 trim3 trim4 trim5 vdd_core 0  pins code=32 reset=0
vrst     rst_src 0 pwl(0 0 250u 0 250.01u {vdd_core})
rrst     rst_src rst_n 1k

* ------------------------------------------------------------------------------
*  Sensor and sequencer
* ------------------------------------------------------------------------------
xdut     vdd vdd_core 0 trim0 trim1 trim2 trim3 trim4 trim5 dcm_out
+        st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f  piazza_therm
xseq     dcm_out rst_n st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+        st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f vdd_core 0  sequencer_io
cload    dcm_out 0 200f   $ timer input and its routing

.csparam supply = {vdd}

.control
set num_threads=1
save v(vdd) v(vdd_core) v(rst_n) v(dcm_out) v(xdut.ct) v(xdut.vgp) v(xdut.xbias.kick)
+ v(xdut.node_bp) v(xdut.line_b) v(xdut.line_a) v(xdut.vbe3)
+ v(xdut.core_c0) v(xdut.core_c1) v(xdut.core_c2) v(xdut.core_c3)
+ v(xdut.core_c4) v(xdut.core_c5) v(xdut.core_c6) v(xdut.core_c7)

* Ten periods after reset, predicted as in the function testbench.
let celsius = $temp
let dvbe = 51.6m*(celsius + 273.15)/300.15
let vbe3 = 0.687 - 1.9m*(celsius - 27)
let period = 10p*(supply - 1.3)*(409.9k/vbe3 + 51.2k/dvbe)
let stop = 250u + 10*period
echo "predicted_period_us = $&period"
tran 50n $&stop
wrdata startup.txt v(vdd) v(xdut.vgp) v(xdut.node_bp)-v(xdut.line_b) v(xdut.xbias.kick)
.endc

.end
