block mismatch of the core, resistors, op-amps and unit sources at one sample
* ------------------------------------------------------------------------------
*  spread.sp    block mismatch figures for the model's sigmas
* ------------------------------------------------------------------------------
* Every core unit is diode-connected on its own at I_P, Q3 takes its 36.8 uA,
* the resistors sit at code 32, the op-amps in their servo rig, and the
* source array in the charge phase of state 0. The runner loads the kit's
* mismatch sections and a seed.

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
*  Core
* ------------------------------------------------------------------------------
xcore  u0 u1 u2 u3 u4 u5 u6 u7 u0 u1 u2 u3 u4 u5 u6 u7 uq 0  bjt_core
iu0    0 u0 1.0u
iu1    0 u1 1.0u
iu2    0 u2 1.0u
iu3    0 u3 1.0u
iu4    0 u4 1.0u
iu5    0 u5 1.0u
iu6    0 u6 1.0u
iu7    0 u7 1.0u
iuq    0 uq 36.8u

* ------------------------------------------------------------------------------
*  Resistors at code 32
* ------------------------------------------------------------------------------
xres   rp rl rt tap6 tap5 tap4 tap3 tap2 tap1 0  resistors
xtrim  tap6 tap5 tap4 tap3 tap2 tap1 tr_b5 tr_b4 tr_b3 tr_b2 tr_b1 tr_b0 0  trim_switch
iptat  0 rp 1.0u
vrl    rl 0 0.614
ictat  0 rt 1.67u

* ------------------------------------------------------------------------------
*  Op-amps and source array
* ------------------------------------------------------------------------------
.include $ROOT/benches/opamp_rig.inc
.include $ROOT/benches/model/sources_rig.inc

.control
set num_threads=1

* Every result lives in the constant plot, which both operating points see.
let units = vector(8)
let errors = vector(8)
let others = vector(6)

* idle npn13G2 start off
op
let units[0] = v(u0)
let units[1] = v(u1)
let units[2] = v(u2)
let units[3] = v(u3)
let units[4] = v(u4)
let units[5] = v(u5)
let units[6] = v(u6)
let units[7] = v(u7)
let errors[0] = v(xp0.inp) - v(xp0.inm)
let errors[1] = v(xp1.inp) - v(xp1.inm)
let errors[2] = v(xc0.inp) - v(xc0.inm)
let errors[3] = v(xc1.inp) - v(xc1.inm)
let others[0] = v(uq)
let others[1] = v(rt)/1.67u/((v(rp) - v(rl))/1.0u)
let others[2] = i(vq3)/i(vla)
let others[3] = i(vbp)/i(vla)
let others[4] = i(vct)/i(vrbe)
let others[5] = -i(vpark)/i(vla)

* the same op-amps with their chopper lines swapped
let high = v(vdd)
alter vc0 dc = $&high
alter vcb0 dc = 0
alter vc1 dc = 0
alter vcb1 dc = $&high
op
let errors[4] = v(xp0.inp) - v(xp0.inm)
let errors[5] = v(xp1.inp) - v(xp1.inm)
let errors[6] = v(xc0.inp) - v(xc0.inm)
let errors[7] = v(xc1.inp) - v(xc1.inm)

echo "unit_vbe = $&units"
echo "op_errors = $&errors"
echo "others = $&others"
.endc
