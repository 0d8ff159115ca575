input error of OP1 and OP2 at the loop's output level against temperature
* ------------------------------------------------------------------------------
*  opamp.sp    op-amp error and gain characteristics for the model
* ------------------------------------------------------------------------------
* The servo holds each output on its replica gate voltage, shifted by vshp or
* vshc. The input error at zero shift is what the loop adds to dVBE or VBE3,
* and the two shifts give the gain at that level.

.option method=gear reltol=1e-4

.include $ROOT/benches/opamp_rig.inc

btemp  celsius 0 v = temper

.control
set num_threads=1

* OP1
dc vshp -0.05 0.05 0.05 temp -40 125 5
let error_0 = v(xp0.inp) - v(xp0.inm)
let error_1 = v(xp1.inp) - v(xp1.inm)
wrdata opamp_ptat.txt v(celsius) v(outp0) v(outp1) error_0 error_1

* OP2
dc vshc -0.05 0.05 0.05 temp -40 125 5
let error_0 = v(xc0.inp) - v(xc0.inm)
let error_1 = v(xc1.inp) - v(xc1.inm)
wrdata opamp_ctat.txt v(celsius) v(outc0) v(outc1) error_0 error_1
let points = length(error_0)
echo "opamp_points = $&points"
.endc
