timing capacitor C_T at the corner
* ------------------------------------------------------------------------------
*  timing_cap.sp    C_T value for the model's period
* ------------------------------------------------------------------------------
* The same cap_cmim as xct in the sensor, driven by a 1 uA AC current at
* 1 kHz, its bottom plate on ground.

xct     ct 0  cap_cmim w=81.6u l=81.6u
iac     0 ct  dc 0 ac 1u
rdc     ct 0  1e12

.control
set num_threads=1
ac lin 1 1k 1k
let timing_cap_pf = 1e12*1u/(2*pi*1k*mag(v(ct)))
echo "timing_cap_pf = $&timing_cap_pf"
.endc
