VBE at lines A and B and of Q3 against current and temperature
* ------------------------------------------------------------------------------
*  core.sp    bipolar core characteristics for the model
* ------------------------------------------------------------------------------
* The core switches hold state 0, so line A carries unit 0 and line B the
* other seven, and both lines are sensed as OP1 senses them, base-switch drop
* included. Q3 takes 36.8 times the line current, its sixteen bias legs at
* 2.3 uA against I_P = 1 uA.

xcore   core_c0 core_c1 core_c2 core_c3 core_c4 core_c5 core_c6 core_c7
+       core_b0 core_b1 core_b2 core_b3 core_b4 core_b5 core_b6 core_b7 q3 0  bjt_core
xswitch core_c0 core_c1 core_c2 core_c3 core_c4 core_c5 core_c6 core_c7
+       core_b0 core_b1 core_b2 core_b3 core_b4 core_b5 core_b6 core_b7 line_a line_b
+       hr0 hr1 hr2 hr3 hr4 hr5 hr6 hr7
+       hr_b0 hr_b1 hr_b2 hr_b3 hr_b4 hr_b5 hr_b6 hr_b7 0  core_switch
vsup    vdd 0 {vdd}

.include $ROOT/benches/held_lines.inc

* current sweep, 50 nA to 5 uA per line on a log scale
vscale  scale 0 0
bunit   0 line_a i = 1e-6*exp(-2.996 + 4.605*v(scale))
bbank   0 line_b i = 1e-6*exp(-2.996 + 4.605*v(scale))
bq3     0 q3     i = 36.8e-6*exp(-2.996 + 4.605*v(scale))

.control
set num_threads=1
* idle npn13G2 start off
dc vscale 0 1 0.05 temp -40 125 5
let current = 1e-6*exp(-2.996 + 4.605*v(scale))
wrdata core.txt v(celsius) current v(line_a) v(line_b) v(q3)
let points = length(current)
echo "core_points = $&points"
.endc
