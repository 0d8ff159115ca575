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

* ------------------------------------------------------------------------------
*  Measures
* ------------------------------------------------------------------------------
* I_PTAT is read as the voltage across R_PTAT through a 0.2 us low-pass. Each
* trigger edge kicks it by up to 3 % for about 1 ns, which would otherwise
* void a 1 % band, and the filter lags a real change by well under 1 us.
bptat    ptat_raw 0 v = v(xdut.node_bp) - v(xdut.line_b)
rptat    ptat_raw ptat 100k
cptat    ptat 0 2p

.csparam supply = {vdd}

.control
set num_threads=1
save v(vdd) v(ptat) v(dcm_out) v(xdut.vgp) v(xdut.xbias.kick) v(xdut.vbe3)
+ v(xdut.core_c0) v(xdut.core_c1) v(xdut.core_c2) v(xdut.core_c3)
+ v(xdut.core_c4) v(xdut.core_c5) v(xdut.core_c6) v(xdut.core_c7)

* Reset is released at 250 us and ten periods follow, predicted as in the
* function testbench.
let celsius = $temp
let dvbe = 51.6m*(celsius + 273.15)/300.15
let vbe3 = 0.687 - 1.9m*(celsius - 27)
let period = 10p*(supply - 1.3)*(409.9k/vbe3 + 51.3k/dvbe)
let stop = 250u + 10*period
tran 50n $&stop
wrdata startup.txt v(vdd) v(ptat) v(xdut.vgp) v(xdut.xbias.kick) v(dcm_out)

* Settling, reset held
* Vector arithmetic stands in for meas, so the log holds the two figures alone.
* Each search below is checked for an empty result before its figure is printed.
* A loop that is already inside the band when the ramp reaches 90 % reads zero.
let vdd_90 = 0.9*supply
let ramp_90 = vecmin(time + 1*(v(vdd) lt vdd_90))
let held = time le 249.5u
let time_final = vecmax(time*held)
let ptat_final = vecmax(v(ptat)*(time eq time_final))
let outside = abs(v(ptat) - ptat_final) gt 0.01*ptat_final
let ptat_last = vecmax(time*outside*held)
if ramp_90 lt 1 and ptat_final gt 1m and ptat_last gt 0
  let settle = (ptat_last - ramp_90)*1e6
  if settle lt 0
    let settle = 0
  end
  echo "settle_us = $&settle"
else
  echo "no settling found"
end

* Collector-emitter voltages, emitters on vss
let vce_max = vecmax(v(xdut.vbe3))
foreach collector xdut.core_c0 xdut.core_c1 xdut.core_c2 xdut.core_c3 xdut.core_c4 xdut.core_c5 xdut.core_c6 xdut.core_c7
  let vce_collector = vecmax(v($collector))
  if vce_collector gt vce_max
    let vce_max = vce_collector
  end
end
echo "vce_max_v = $&vce_max"
.endc

.end
