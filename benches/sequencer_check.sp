sequencer_check: DEM sequencer in d_cosim with its level shifters

* ------------------------------------------------------------------------------
*  sequencer_check.sp    sequencer chain from trig to the vdd lines
* ------------------------------------------------------------------------------

* signoff replaces $ROOT and supplies the stdcells itself. A hand run needs
* copies of this deck and of sequencer.inc with $ROOT and $PDK_ROOT expanded.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/level_down.spice
.include $ROOT/cells/level_up.spice
.include $ROOT/benches/sequencer.inc

.param vdd=3.3 vdd_core=1.2
.temp 27
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------
* vdd_core comes up 20 us after vdd, so the first samples show the lines with
* the core rail absent.
vvdd  vdd      0 {vdd}
vcore vdd_core 0 pwl(0 0 20u 0 21u {vdd_core})

* ------------------------------------------------------------------------------
*  Trigger and reset
* ------------------------------------------------------------------------------
* Square wave in place of the Schmitt trigger output. Reset is released in a low
* phase at 75 us, asserted again in a high phase at 430 us and released at 448 us.
vtrig trig_src 0 pulse(0 {vdd} 5u 2n 2n 15u 30u)
rtrig trig_src trig_hv 2k
vrst  rst_src  0 pwl(0 0 75u 0 75.01u {vdd_core} 430u {vdd_core} 430.01u 0 448u 0 448.01u {vdd_core})
rrst  rst_src  rst_n 2k

* ------------------------------------------------------------------------------
*  Down-shifter and sequencer
* ------------------------------------------------------------------------------
* 50 fF stands for the wire to the sequencer and the dcm_out driver.
xdown trig_hv trig vdd_core vdd 0 level_down
ctrig trig 0 50f

xseq trig rst_n
+ st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+ st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f
+ vdd_core 0 sequencer_io

* ------------------------------------------------------------------------------
*  Up-shifters
* ------------------------------------------------------------------------------
* 150 fF on each output stands for eight switch gates and their wire.
xup_st_r0  st_r0  hv_st_r0  hvb_st_r0  vdd_core vdd 0 level_up
xup_st_r1  st_r1  hv_st_r1  hvb_st_r1  vdd_core vdd 0 level_up
xup_st_r2  st_r2  hv_st_r2  hvb_st_r2  vdd_core vdd 0 level_up
xup_st_r3  st_r3  hv_st_r3  hvb_st_r3  vdd_core vdd 0 level_up
xup_st_r4  st_r4  hv_st_r4  hvb_st_r4  vdd_core vdd 0 level_up
xup_st_r5  st_r5  hv_st_r5  hvb_st_r5  vdd_core vdd 0 level_up
xup_st_r6  st_r6  hv_st_r6  hvb_st_r6  vdd_core vdd 0 level_up
xup_st_r7  st_r7  hv_st_r7  hvb_st_r7  vdd_core vdd 0 level_up
xup_chop_r chop_r hv_chop_r hvb_chop_r vdd_core vdd 0 level_up
xup_st_f0  st_f0  hv_st_f0  hvb_st_f0  vdd_core vdd 0 level_up
xup_st_f1  st_f1  hv_st_f1  hvb_st_f1  vdd_core vdd 0 level_up
xup_st_f2  st_f2  hv_st_f2  hvb_st_f2  vdd_core vdd 0 level_up
xup_st_f3  st_f3  hv_st_f3  hvb_st_f3  vdd_core vdd 0 level_up
xup_st_f4  st_f4  hv_st_f4  hvb_st_f4  vdd_core vdd 0 level_up
xup_st_f5  st_f5  hv_st_f5  hvb_st_f5  vdd_core vdd 0 level_up
xup_st_f6  st_f6  hv_st_f6  hvb_st_f6  vdd_core vdd 0 level_up
xup_st_f7  st_f7  hv_st_f7  hvb_st_f7  vdd_core vdd 0 level_up
xup_chop_f chop_f hv_chop_f hvb_chop_f vdd_core vdd 0 level_up

cl_st_r0   hv_st_r0   0 150f
clb_st_r0  hvb_st_r0  0 150f
cl_st_r1   hv_st_r1   0 150f
clb_st_r1  hvb_st_r1  0 150f
cl_st_r2   hv_st_r2   0 150f
clb_st_r2  hvb_st_r2  0 150f
cl_st_r3   hv_st_r3   0 150f
clb_st_r3  hvb_st_r3  0 150f
cl_st_r4   hv_st_r4   0 150f
clb_st_r4  hvb_st_r4  0 150f
cl_st_r5   hv_st_r5   0 150f
clb_st_r5  hvb_st_r5  0 150f
cl_st_r6   hv_st_r6   0 150f
clb_st_r6  hvb_st_r6  0 150f
cl_st_r7   hv_st_r7   0 150f
clb_st_r7  hvb_st_r7  0 150f
cl_chop_r  hv_chop_r  0 150f
clb_chop_r hvb_chop_r 0 150f
cl_st_f0   hv_st_f0   0 150f
clb_st_f0  hvb_st_f0  0 150f
cl_st_f1   hv_st_f1   0 150f
clb_st_f1  hvb_st_f1  0 150f
cl_st_f2   hv_st_f2   0 150f
clb_st_f2  hvb_st_f2  0 150f
cl_st_f3   hv_st_f3   0 150f
clb_st_f3  hvb_st_f3  0 150f
cl_st_f4   hv_st_f4   0 150f
clb_st_f4  hvb_st_f4  0 150f
cl_st_f5   hv_st_f5   0 150f
clb_st_f5  hvb_st_f5  0 150f
cl_st_f6   hv_st_f6   0 150f
clb_st_f6  hvb_st_f6  0 150f
cl_st_f7   hv_st_f7   0 150f
clb_st_f7  hvb_st_f7  0 150f
cl_chop_f  hv_chop_f  0 150f
clb_chop_f hvb_chop_f 0 150f

* ------------------------------------------------------------------------------
*  Run and checks
* ------------------------------------------------------------------------------
.control
set num_threads=1
save vdd vdd_core trig_hv trig rst_n st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f hv_st_r0 hv_st_r1 hv_st_r2 hv_st_r3 hv_st_r4 hv_st_r5 hv_st_r6 hv_st_r7 hv_chop_r hv_st_f0 hv_st_f1 hv_st_f2 hv_st_f3 hv_st_f4 hv_st_f5 hv_st_f6 hv_st_f7 hv_chop_f hvb_st_r0 hvb_st_r1 hvb_st_r2 hvb_st_r3 hvb_st_r4 hvb_st_r5 hvb_st_r6 hvb_st_r7 hvb_chop_r hvb_st_f0 hvb_st_f1 hvb_st_f2 hvb_st_f3 hvb_st_f4 hvb_st_f5 hvb_st_f6 hvb_st_f7 hvb_chop_f vvdd#branch vcore#branch
tran 0.5u 540u
let vh = v(vdd)[0]/2
let vch = v(vdd_core)[length(vdd_core)-1]/2

* Delays, one line of each shifter type
meas tran down_rise  trig v(trig_hv) val=$&vh rise=1 td=150u targ v(trig) val=$&vch rise=1 td=150u
meas tran down_fall  trig v(trig_hv) val=$&vh fall=1 td=150u targ v(trig) val=$&vch fall=1 td=150u
meas tran up_rise    trig v(st_r1) val=$&vch rise=1 targ v(hv_st_r1)  val=$&vh rise=1
meas tran up_fall    trig v(st_r1) val=$&vch fall=1 targ v(hv_st_r1)  val=$&vh fall=1
meas tran upb_fall   trig v(st_r1) val=$&vch rise=1 targ v(hvb_st_r1) val=$&vh fall=1
meas tran upb_rise   trig v(st_r1) val=$&vch fall=1 targ v(hvb_st_r1) val=$&vh rise=1
meas tran upf_rise   trig v(st_f1) val=$&vch rise=1 targ v(hv_st_f1)  val=$&vh rise=1
meas tran upf_fall   trig v(st_f1) val=$&vch fall=1 targ v(hv_st_f1)  val=$&vh fall=1
meas tran reset      trig v(rst_n) val=$&vch fall=1 td=429u targ v(hv_st_r0) val=$&vh rise=1 td=429u

* Supply currents over one eight-period cycle and in a quiet high phase
meas tran ivdd_cycle  avg i(vvdd)  from=155u to=395u
meas tran icore_cycle avg i(vcore) from=155u to=395u
meas tran ivdd_quiet  avg i(vvdd)  from=160u to=168u
meas tran icore_quiet avg i(vcore) from=160u to=168u

let down_rise_ns   = down_rise*1e9
let down_fall_ns   = down_fall*1e9
let down_skew_ns   = (down_rise - down_fall)*1e9
let up_rise_ns     = up_rise*1e9
let up_fall_ns     = up_fall*1e9
let upb_rise_ns    = upb_rise*1e9
let upb_fall_ns    = upb_fall*1e9
let upf_rise_ns    = upf_rise*1e9
let upf_fall_ns    = upf_fall*1e9
let reset_ns       = reset*1e9
let idd_vdd_ua     = -ivdd_cycle*1e6
let idd_core_ua    = -icore_cycle*1e6
let quiet_vdd_na   = -ivdd_quiet*1e9
let quiet_core_na  = -icore_quiet*1e9
print down_rise_ns down_fall_ns down_skew_ns
print up_rise_ns up_fall_ns upb_rise_ns upb_fall_ns upf_rise_ns upf_fall_ns reset_ns
print idd_vdd_ua idd_core_ua quiet_vdd_na quiet_core_na

* Sampled states. On the 0.5 us grid, index 25 + 60 p is the middle of the
* high phase of period p and index 30 lies before vdd_core comes up.
linearize
let vh = vdd[0]/2
let state_r = 0*hv_st_r0
let count_r = 0*hv_st_r0
let state_f = 0*hv_st_r0
let count_f = 0*hv_st_r0
foreach k 0 1 2 3 4 5 6 7
  let state_r = state_r + $k*(hv_st_r$k gt vh)
  let count_r = count_r + (hv_st_r$k gt vh)
  let state_f = state_f + $k*(hv_st_f$k gt vh)
  let count_f = count_f + (hv_st_f$k gt vh)
end
let chop_r = hv_chop_r gt vh
let chop_f = hv_chop_f gt vh

* Core rail absent at 15 us: lines counted high, out_b lines counted low
let absent_lines = 0
let absent_outb  = 0
let absent_outb_min_v = vdd[30]
foreach line st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f
  let core = $line
  let high = hv_$line
  let low  = hvb_$line
  let absent_lines = absent_lines + (core[30] gt 0.3) + (high[30] gt vh)
  let absent_outb  = absent_outb + (low[30] lt vh)
  if low[30] lt absent_outb_min_v
    let absent_outb_min_v = low[30]
  end
end

* Expected state in the high phase of each period, and of st_f in the high
* phase, for the reset pattern above. Period 0 is the absent phase.
compose expect_r  values 0 0 0 0 0 1 2 3 4 5 6 7 0 1 0 0 0 1
compose expect_fh values 0 0 0 0 0 0 1 2 3 4 5 6 7 0 0 0 0 0
let onehot_errors = 0
let state_errors  = 0
let chop_errors   = 0
let chop_toggles  = 0
let period = 1
echo "  t_us  rst_n  st_r  st_f  chop_r  chop_f"
while period lt 18
  let high = 25 + 60*period
  let low  = high + 30
  let onehot_errors = onehot_errors + (count_r[high] ne 1) + (count_f[high] ne 1)
  let onehot_errors = onehot_errors + (count_r[low] ne 1) + (count_f[low] ne 1)
  let state_errors = state_errors + (state_r[high] ne expect_r[period])
  let state_errors = state_errors + (state_r[low] ne expect_r[period])
  let state_errors = state_errors + (state_f[low] ne expect_r[period])
  let state_errors = state_errors + (state_f[high] ne expect_fh[period])
  let chop_errors = chop_errors + (chop_r[high] ne state_r[high] - 2*floor(state_r[high]/2))
  let chop_errors = chop_errors + (chop_f[low] ne state_f[low] - 2*floor(state_f[low]/2))
  let chop_toggles = chop_toggles + (chop_r[high] ne chop_r[high - 60])
  let t1 = high/2
  let t2 = low/2
  let r1 = rst_n[high] gt 0.6
  let r2 = rst_n[low] gt 0.6
  let a1 = state_r[high]
  let a2 = state_r[low]
  let b1 = state_f[high]
  let b2 = state_f[low]
  let c1 = chop_r[high]
  let c2 = chop_r[low]
  let d1 = chop_f[high]
  let d2 = chop_f[low]
  echo "  $&t1  $&r1  $&a1  $&b1  $&c1  $&d1"
  echo "  $&t2  $&r2  $&a2  $&b2  $&c2  $&d2"
  let period = period + 1
end
print absent_lines absent_outb absent_outb_min_v
print onehot_errors state_errors chop_errors chop_toggles
.endc

.end
