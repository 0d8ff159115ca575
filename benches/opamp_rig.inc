* ------------------------------------------------------------------------------
*  opamp_rig.inc    OP1 and OP2 with servo, inputs and load
* ------------------------------------------------------------------------------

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

* chopper lines through the level shifter's output resistance
vc0    dc0   0  0
rc0    dc0   c0    2k
vcb0   dcb0  0  {vdd}
rcb0   dcb0  cb0   2k
vc1    dc1   0  {vdd}
rc1    dc1   c1    2k
vcb1   dcb1  0  0
rcb1   dcb1  cb1   2k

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
