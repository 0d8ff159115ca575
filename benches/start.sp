starting point of the whole sensor, every block on held lines
* ------------------------------------------------------------------------------
*  start.sp    whole-sensor starting point, blocks solved apart
* ------------------------------------------------------------------------------
* The whole-sensor testbenches start in state 0, discharging, with C_T above
* the window. This deck solves the same state with the loop through the
* sequencer opened: the sensor on held lines as in the DC testbenches, and the
* trigger, the shifters and the down-shifter beside it on the same nets.
* Its node voltages become the nodesets of the whole-sensor operating point.

.include $ROOT/cells/sensor.spice
.include $ROOT/cells/shifters.spice

* ------------------------------------------------------------------------------
*  Sensor on held lines
* ------------------------------------------------------------------------------
xs      vdd 0 ct park trig trig_b
+       hr0 hr1 hr2 hr3 hr4 hr5 hr6 hr7 hr_b0 hr_b1 hr_b2 hr_b3 hr_b4 hr_b5 hr_b6 hr_b7
+       chr chr_b
+       hf0 hf1 hf2 hf3 hf4 hf5 hf6 hf7 hf_b0 hf_b1 hf_b2 hf_b3 hf_b4 hf_b5 hf_b6 hf_b7
+       chf chf_b
+       tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5
+       vgp vgp vgc vgc  sensor

.include $ROOT/benches/held_sensor.inc

* Phase 1 discharges in state 0, and C_T sits where the whole-sensor
* testbenches start it, 0.3 V below vdd. A parameter's last definition holds,
* so these replace the held lines' defaults.
.param phase    = 1
.param ct_level = {vdd - 0.3}

* ------------------------------------------------------------------------------
*  Trigger, shifters and down-shifter
* ------------------------------------------------------------------------------
* The held sources set the lines, so each block only follows them. The shifter
* inputs come from the sequencer's reset state, line 0 of each copy high.
vcore    vdd_core 0 {vdd_core}
vst_r0   st_r0  0 {vdd_core}
vst_r1   st_r1  0 0
vst_r2   st_r2  0 0
vst_r3   st_r3  0 0
vst_r4   st_r4  0 0
vst_r5   st_r5  0 0
vst_r6   st_r6  0 0
vst_r7   st_r7  0 0
vchop_r  chop_r 0 0
vst_f0   st_f0  0 {vdd_core}
vst_f1   st_f1  0 0
vst_f2   st_f2  0 0
vst_f3   st_f3  0 0
vst_f4   st_f4  0 0
vst_f5   st_f5  0 0
vst_f6   st_f6  0 0
vst_f7   st_f7  0 0
vchop_f  chop_f 0 0
vtrim0   trim0  0 {vdd_core*(floor(trim_code/1)  - 2*floor(trim_code/2))}
vtrim1   trim1  0 {vdd_core*(floor(trim_code/2)  - 2*floor(trim_code/4))}
vtrim2   trim2  0 {vdd_core*(floor(trim_code/4)  - 2*floor(trim_code/8))}
vtrim3   trim3  0 {vdd_core*(floor(trim_code/8)  - 2*floor(trim_code/16))}
vtrim4   trim4  0 {vdd_core*(floor(trim_code/16) - 2*floor(trim_code/32))}
vtrim5   trim5  0 {vdd_core*(floor(trim_code/32) - 2*floor(trim_code/64))}

xshift  vdd vdd_core 0 trim0 trim1 trim2 trim3 trim4 trim5
+ st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+ st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f
+ hr0 hr1 hr2 hr3 hr4 hr5 hr6 hr7 hr_b0 hr_b1 hr_b2 hr_b3 hr_b4 hr_b5 hr_b6 hr_b7 chr chr_b
+ hf0 hf1 hf2 hf3 hf4 hf5 hf6 hf7 hf_b0 hf_b1 hf_b2 hf_b3 hf_b4 hf_b5 hf_b6 hf_b7 chf chf_b
+ tr0 tr1 tr2 tr3 tr4 tr5 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5  shifters
xtrigger ct trig trig_b park vgp vdd 0  schmitt
xdown   trig dcm_out vdd_core vdd 0  level_down

* ------------------------------------------------------------------------------
*  Starting point of the latches
* ------------------------------------------------------------------------------
* Each latch of a shifter takes the state of its held input: n1 low and n2 high
* for a line that is high. C_T above the window sets the trigger's latch with
* q low.
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k + 1))}
.nodeset
+ v(xshift.xur0.n1)=0       v(xshift.xur0.n2)={vdd}   v(xshift.xuf0.n1)=0       v(xshift.xuf0.n2)={vdd}
+ v(xshift.xur1.n1)={vdd}   v(xshift.xur1.n2)=0       v(xshift.xuf1.n1)={vdd}   v(xshift.xuf1.n2)=0
+ v(xshift.xur2.n1)={vdd}   v(xshift.xur2.n2)=0       v(xshift.xuf2.n1)={vdd}   v(xshift.xuf2.n2)=0
+ v(xshift.xur3.n1)={vdd}   v(xshift.xur3.n2)=0       v(xshift.xuf3.n1)={vdd}   v(xshift.xuf3.n2)=0
+ v(xshift.xur4.n1)={vdd}   v(xshift.xur4.n2)=0       v(xshift.xuf4.n1)={vdd}   v(xshift.xuf4.n2)=0
+ v(xshift.xur5.n1)={vdd}   v(xshift.xur5.n2)=0       v(xshift.xuf5.n1)={vdd}   v(xshift.xuf5.n2)=0
+ v(xshift.xur6.n1)={vdd}   v(xshift.xur6.n2)=0       v(xshift.xuf6.n1)={vdd}   v(xshift.xuf6.n2)=0
+ v(xshift.xur7.n1)={vdd}   v(xshift.xur7.n2)=0       v(xshift.xuf7.n1)={vdd}   v(xshift.xuf7.n2)=0
+ v(xshift.xurc.n1)={vdd}   v(xshift.xurc.n2)=0       v(xshift.xufc.n1)={vdd}   v(xshift.xufc.n2)=0
+ v(xshift.xut0.n1)={vdd*(1 - bit(trim_code, 0))}     v(xshift.xut0.n2)={vdd*bit(trim_code, 0)}
+ v(xshift.xut1.n1)={vdd*(1 - bit(trim_code, 1))}     v(xshift.xut1.n2)={vdd*bit(trim_code, 1)}
+ v(xshift.xut2.n1)={vdd*(1 - bit(trim_code, 2))}     v(xshift.xut2.n2)={vdd*bit(trim_code, 2)}
+ v(xshift.xut3.n1)={vdd*(1 - bit(trim_code, 3))}     v(xshift.xut3.n2)={vdd*bit(trim_code, 3)}
+ v(xshift.xut4.n1)={vdd*(1 - bit(trim_code, 4))}     v(xshift.xut4.n2)={vdd*bit(trim_code, 4)}
+ v(xshift.xut5.n1)={vdd*(1 - bit(trim_code, 5))}     v(xshift.xut5.n2)={vdd*bit(trim_code, 5)}
+ v(xtrigger.q)=0           v(xtrigger.q_b)={vdd}

.control
set num_threads=1

* Gmin and source stepping may follow direct Newton here. Each block sits on
* held nets, so a change in one block leaves the others' solution as it was.
* The transient fallback stays off.
optran 1 1 1 0 10u 0
* idle npn13G2 start off
op
print all
.endc
