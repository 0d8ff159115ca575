start-up of the whole sensor from the supply ramps, reset released late
* ------------------------------------------------------------------------------
*  startup.sp    whole sensor from power-on to ten periods
* ------------------------------------------------------------------------------

.include $ROOT/cells/sensor.spice
.include $ROOT/cells/shifters.spice
.include $ROOT/cells/piazza_therm.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/stimulus.inc
.include $ROOT/benches/period_count.inc

* The sparse solver stopped this run at slow_cold during the supply ramp, and
* KLU did not (design note on ripple and the time step).
.option klu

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
* rst_n gets its own source, released at 200 us.
xpins    rst_spare trim0 trim1 trim2 trim3 trim4 trim5 vdd_core 0  pins code=32 reset=0
vrst     rst_src 0 pwl(0 0 200u 0 200.01u {vdd_core})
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
xcount   dcm_out rst_n count 0  period_count level={vdd_core}

* ------------------------------------------------------------------------------
*  Measures
* ------------------------------------------------------------------------------
* I_PTAT is read as the voltage across R_PTAT through a 0.2 us low-pass. Each
* trigger edge kicks it by up to 3 % for about 1 ns, which would otherwise
* void a 1 % band, and the filter lags a real change by well under 1 us.
bptat    ptat_raw 0 v = v(xdut.xsensor.node_bp) - v(xdut.xsensor.line_b)
rptat    ptat_raw ptat 100k
cptat    ptat 0 2p

.csparam supply = {vdd}
.csparam rc_corner = {rsh_rppd/260*cap_carea/1.5e-15}

.control
set num_threads=1
save v(vdd) v(ptat) v(dcm_out) v(count) v(xdut.vgp) v(xdut.xsensor.xbias.kick) v(xdut.xsensor.vbe3)
+ v(xdut.xsensor.core_c0) v(xdut.xsensor.core_c1) v(xdut.xsensor.core_c2) v(xdut.xsensor.core_c3)
+ v(xdut.xsensor.core_c4) v(xdut.xsensor.core_c5) v(xdut.xsensor.core_c6) v(xdut.xsensor.core_c7)

* Reset is released at 200 us; the readout discards two whole periods after the
* release and averages the next eight, so the run stops at the eleventh rising
* edge of dcm_out after the release. The time limit allows 15 periods of the
* estimate of the function testbench.
let warm = $temp - 27
let shape = 1 + 0.55m*(abs(warm) - warm) + 0.2m*(abs(warm) + warm)
let period = 14.45u*(supply - 1.3)*rc_corner^0.78*shape
let limit = 200u + 15*period
stop when v(count) > 10.5
* Every whole-sensor transient takes a largest step of 50 ns (design note on
* ripple and the time step).
tran 100n $&limit 0 50n
wrdata startup.txt v(vdd) v(ptat) v(xdut.vgp) v(xdut.xsensor.xbias.kick) v(dcm_out)
wrdata dcm.txt v(dcm_out)

* Settling against the live value and the first reading after the release are
* taken from these records by benches/startup_post.py.

* Collector-emitter voltages, emitters on vss
let vce_max = vecmax(v(xdut.xsensor.vbe3))
foreach collector xdut.xsensor.core_c0 xdut.xsensor.core_c1 xdut.xsensor.core_c2 xdut.xsensor.core_c3 xdut.xsensor.core_c4 xdut.xsensor.core_c5 xdut.xsensor.core_c6 xdut.xsensor.core_c7
  let vce_collector = vecmax(v($collector))
  if vce_collector gt vce_max
    let vce_max = vce_collector
  end
end
echo "vce_max_v = $&vce_max"
.endc

.end
