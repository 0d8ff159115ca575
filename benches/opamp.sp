opamp open-loop gain bench
* ------------------------------------------------------------------------------
*  opamp.sp    open-loop gain of OP1 and OP2, both chopper states
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
*  Input networks
* ------------------------------------------------------------------------------
* Self-heating is off in these diodes, which only stand in for the core's
* lines: with it, their thermal nodes stall the operating point of the servo
* (the sensor's own npn13G2 keep the kit's default).

* line A and node B' of the PTAT loop at I_P, two emitters a core unit
.subckt ptat_sense a bp vdd vss
ia    vdd a   1.0u
xqa0  a   a   vss vss npn13G2 Nx=1 selft=0
xqa1  a   a   vss vss npn13G2 Nx=1 selft=0
ib    vdd bp  1.0u
rptat bp  b   51k
xqb0  b   b   vss vss npn13G2 Nx=1 selft=0
xqb1  b   b   vss vss npn13G2 Nx=1 selft=0
xqb2  b   b   vss vss npn13G2 Nx=1 selft=0
xqb3  b   b   vss vss npn13G2 Nx=1 selft=0
xqb4  b   b   vss vss npn13G2 Nx=1 selft=0
xqb5  b   b   vss vss npn13G2 Nx=1 selft=0
xqb6  b   b   vss vss npn13G2 Nx=1 selft=0
xqb7  b   b   vss vss npn13G2 Nx=1 selft=0
xqb8  b   b   vss vss npn13G2 Nx=1 selft=0
xqb9  b   b   vss vss npn13G2 Nx=1 selft=0
xqb10 b   b   vss vss npn13G2 Nx=1 selft=0
xqb11 b   b   vss vss npn13G2 Nx=1 selft=0
xqb12 b   b   vss vss npn13G2 Nx=1 selft=0
xqb13 b   b   vss vss npn13G2 Nx=1 selft=0
.ends ptat_sense

* R_BE top and VBE3 of the CTAT loop at I_C
.subckt ctat_sense rtop vbe3 vdd vss
ic     vdd  rtop 1.67u
rbe    rtop vss  409k
iq3    vdd  vbe3 36.8u
xq3_0  vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_1  vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_2  vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_3  vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_4  vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_5  vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_6  vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_7  vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_8  vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_9  vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_10 vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_11 vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_12 vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_13 vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_14 vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
xq3_15 vbe3 vbe3 vss vss npn13G2 Nx=1 selft=0
.ends ctat_sense

* ------------------------------------------------------------------------------
*  Device under test with servo and load
* ------------------------------------------------------------------------------
* The servo shifts the inverting input by the filtered output error, so the DC
* output sits on the target while the loop is open at every frequency of the
* sweep (time constant 1e12 s). The buffer keeps the filter from loading out.
.subckt fixture plus minus out target chop chop_b ib vdd vss cload=3p
vac    plus  inp   dc 0 ac 1
eservo inm   minus filt target 1
ebuf   sense vss   out  vss    1
rfilt  sense filt  1e6
cfilt  filt  vss   1e6
vsup   vdd   vop   0
xop    inp inm out chop chop_b ib vop vss opamp
cl     out   vdd   {cload}
.ends fixture

* ------------------------------------------------------------------------------
*  Supplies, bias and chopper lines
* ------------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vss    vss   0  0

* probe source, swept over two points so the operating point can be measured
vprobe probe 0  0
rprobe probe 0  1meg

* chopper lines through the level shifter's output resistance
vhigh  high  0  {vdd}
rc0    vss   c0    2k
rcb0   high  cb0   2k
rc1    high  c1    2k
rcb1   vss   cb1   2k

* bias mirror outputs, 1.0 uA for OP1 and 0.25 uA for OP2
ibp0   vdd   ibp0  1.0u
ibp1   vdd   ibp1  1.0u
ibc0   vdd   ibc0  0.25u
ibc1   vdd   ibc1  0.25u

* Output targets from a diode-connected replica of one unit source of each
* group (10 um by 5 um, as in the source array), so the DC output follows the
* gate voltage the loop would set.
irepp  repp  vss  1.0u
xrepp  repp  repp vdd vdd sg13_hv_pmos w=10u l=5u ng=1
vshp   tgtp  repp 0
irepc  repc  vss  1.67u
xrepc  repc  repc vdd vdd sg13_hv_pmos w=10u l=5u ng=1
vshc   tgtc  repc 0

* ------------------------------------------------------------------------------
*  OP1 and OP2, chopper states 0 and 1
* ------------------------------------------------------------------------------

xsp0   ap0 bp0 vdd vss ptat_sense
xsp1   ap1 bp1 vdd vss ptat_sense
xsc0   rp0 qc0 vdd vss ctat_sense
xsc1   rp1 qc1 vdd vss ctat_sense

* compensation (10 pF and 20 pF) plus the gate load of the unit sources, 0.5 pF
* on VGP and 0.3 pF on VGC
xp0    bp0 ap0 outp0 tgtp c0 cb0 ibp0 vdd vss fixture cload=10.5p
xp1    bp1 ap1 outp1 tgtp c1 cb1 ibp1 vdd vss fixture cload=10.5p
xc0    rp0 qc0 outc0 tgtc c0 cb0 ibc0 vdd vss fixture cload=20.3p
xc1    rp1 qc1 outc1 tgtc c1 cb1 ibc1 vdd vss fixture cload=20.3p

* ------------------------------------------------------------------------------
*  Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1

* operating point, offsets and supply current
dc vprobe 0 1 1
let offset_p0 = 1e3*(v(xp0.inp) - v(xp0.inm))
let offset_p1 = 1e3*(v(xp1.inp) - v(xp1.inm))
let offset_c0 = 1e3*(v(xc0.inp) - v(xc0.inm))
let offset_c1 = 1e3*(v(xc1.inp) - v(xc1.inm))
let idd_p0    = 1e6*i(v.xp0.vsup)
let idd_p1    = 1e6*i(v.xp1.vsup)
let idd_c0    = 1e6*i(v.xc0.vsup)
meas dc ptat_offset_mv_chop0 find offset_p0 at=0.5
meas dc ptat_offset_mv_chop1 find offset_p1 at=0.5
meas dc ctat_offset_mv_chop0 find offset_c0 at=0.5
meas dc ctat_offset_mv_chop1 find offset_c1 at=0.5
meas dc ptat_out_v           find v(outp0)  at=0.5
meas dc ctat_out_v           find v(outc0)  at=0.5
meas dc ptat_idd_ua_chop0    find idd_p0    at=0.5
meas dc ptat_idd_ua_chop1    find idd_p1    at=0.5
meas dc ctat_idd_ua_chop0    find idd_c0    at=0.5
let vdd_dc = v(vdd)[0]
set vdd_level = "$&vdd_dc"
set ptat_level = "$&ptat_out_v"
set ctat_level = "$&ctat_out_v"

* open-loop gain at the loop's output level
ac dec 10 1m 100meg
let gain_p0 = vdb(outp0) - vdb(xp0.inp, xp0.inm)
let gain_p1 = vdb(outp1) - vdb(xp1.inp, xp1.inm)
let gain_c0 = vdb(outc0) - vdb(xc0.inp, xc0.inm)
let gain_c1 = vdb(outc1) - vdb(xc1.inp, xc1.inm)
let phase_p0 = 180/pi*cph(v(outp0)/(v(xp0.inp) - v(xp0.inm)))
let phase_p1 = 180/pi*cph(v(outp1)/(v(xp1.inp) - v(xp1.inm)))
let phase_c0 = 180/pi*cph(v(outc0)/(v(xc0.inp) - v(xc0.inm)))
let phase_c1 = 180/pi*cph(v(outc1)/(v(xc1.inp) - v(xc1.inm)))
meas ac ptat_gain_db_chop0 find gain_p0 at=10m
meas ac ptat_gain_db_chop1 find gain_p1 at=10m
meas ac ctat_gain_db_chop0 find gain_c0 at=10m
meas ac ctat_gain_db_chop1 find gain_c1 at=10m
* near 0 degrees in both states when the chopper keeps the sign of the gain
meas ac ptat_phase_deg_chop0 find phase_p0 at=10m
meas ac ptat_phase_deg_chop1 find phase_p1 at=10m
meas ac ctat_phase_deg_chop0 find phase_c0 at=10m
meas ac ctat_phase_deg_chop1 find phase_c1 at=10m
meas ac ptat_ugf_hz_chop0 when gain_p0=0
meas ac ctat_ugf_hz_chop0 when gain_c0=0

let ptat_gain = min(ptat_gain_db_chop0, ptat_gain_db_chop1)
let ctat_gain = min(ctat_gain_db_chop0, ctat_gain_db_chop1)
echo "ptat_gain_db = $&ptat_gain"
echo "ctat_gain_db = $&ctat_gain"

* gain at both ends of the gate-line range, vdd - 1.4 V and vdd - 0.7 V
* Each sweep has its own stop frequency, so a sweep whose operating point
* failed is recognised by its stale frequency vector and prints nothing.
setplot const
let edge  = 0
while edge lt 2
  let level = $vdd_level - 1.4 + 0.7*edge
  let shift_p = level - $ptat_level
  let shift_c = level - $ctat_level
  let fstop = 11m + edge*1u
  alter vshp dc = $&shift_p
  alter vshc dc = $&shift_c
  ac lin 3 9m $&fstop
  let fresh  = abs(real(frequency[2]) - fstop) lt 1e-9
  let edge_p = min(vdb(outp0)[1] - vdb(xp0.inp, xp0.inm)[1], vdb(outp1)[1] - vdb(xp1.inp, xp1.inm)[1])
  let edge_c = min(vdb(outc0)[1] - vdb(xc0.inp, xc0.inm)[1], vdb(outc1)[1] - vdb(xc1.inp, xc1.inm)[1])
  if fresh
    if edge eq 0
      echo "ptat_gain_db_low = $&edge_p"
      echo "ctat_gain_db_low = $&edge_c"
    else
      echo "ptat_gain_db_high = $&edge_p"
      echo "ctat_gain_db_high = $&edge_c"
    end
  end
  setplot const
  let edge = edge + 1
end
.endc

.end
