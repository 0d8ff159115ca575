unit source ratios against bus voltage and temperature
* ------------------------------------------------------------------------------
*  sources.sp    source array and bias ratios for the model
* ------------------------------------------------------------------------------
* Replicas of a P and a C unit set VGP and VGC for the nominal I_P and I_C at
* each temperature, and the sensed nodes sit at their nominal levels. The
* model takes only ratios from here: the discharge, Q3 and charge currents
* against the unit that feeds line A or R_BE, over the bus voltage.

.include $ROOT/benches/model/sources_rig.inc
vsup   vdd 0 {vdd}

.control
set num_threads=1

* charge phase of state 0: the charge bus on C_T
alterparam phase = 0
reset
dc vct 0.5 3.0 0.1 temp -40 125 5
let line_a = i(vla)
let ratio_q3 = i(vq3)/i(vla)
let ratio_charge = i(vct)/i(vrbe)
wrdata sources_charge.txt v(celsius) v(ct) line_a ratio_q3 ratio_charge

* discharge phase of state 0: the discharge bus on C_T
alterparam phase = 1
reset
dc vct 0.5 3.0 0.1 temp -40 125 5
let ratio_discharge = -i(vct)/i(vla)
wrdata sources_discharge.txt v(celsius) v(ct) ratio_discharge
let points = length(ratio_discharge)
echo "source_points = $&points"
.endc
