* ngspice_pulse.sp    wrdata record of a known pulse for the readout tests

* ------------------------------------------------------------------------------
*  Output and supply
* ------------------------------------------------------------------------------
* The 50 % points of the pulse lie PW + (TR + TF)/2 = 7.5 us apart in every
* 20 us period (duty 0.375), and the supply load draws 3.3 V / 1.32 MOhm.
* The edges are slow on purpose. ngspice steps over the corners of a fast edge
* of a linear source, which moves its sampled 50 % point by up to half the edge.
vsupply vdd     0  3.3
rload   vdd     0  1.32meg
vout    dcm_out 0  pulse(0 1.2 3u 2u 2u 5.5u 20u)
rout    dcm_out 0  100k

.tran 0.5u 205u

.control
set num_threads=1
run
wrdata ngspice_pulse.txt v(dcm_out) i(vsupply)
.endc

.end
