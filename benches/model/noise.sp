noise density of the duty cycle from the held sensor, an estimate from .noise
* ------------------------------------------------------------------------------
*  noise.sp    duty noise density of the held sensor
* ------------------------------------------------------------------------------
* The sensor is held in the charge phase of state 0. The noise of the charge
* current (vct) and of the discharge current (vpark) is taken from one .noise
* run, so the part that both loops share keeps its correlation. The output is
* dD = D(1 - D)(di_dis/I_dis - di_ch/I_ch), in 1/sqrt(Hz) as volts.

* ------------------------------------------------------------------------------
*  Sensor and trim code
* ------------------------------------------------------------------------------
.include $ROOT/cells/sensor.spice

xs      vdd 0 ct park trig trig_b
+       hr0 hr1 hr2 hr3 hr4 hr5 hr6 hr7 hr_b0 hr_b1 hr_b2 hr_b3 hr_b4 hr_b5 hr_b6 hr_b7
+       chr chr_b
+       hf0 hf1 hf2 hf3 hf4 hf5 hf6 hf7 hf_b0 hf_b1 hf_b2 hf_b3 hf_b4 hf_b5 hf_b6 hf_b7
+       chf chf_b
+       tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5
+       vgp vgp vgc vgc  sensor

.include $ROOT/benches/held_sensor.inc

* ------------------------------------------------------------------------------
*  Currents to duty error
* ------------------------------------------------------------------------------
* The gains are set from the operating point in the control block. Both are
* negative, the charge gain for the sign of di_ch in dD and the discharge gain
* because vpark#branch is minus the discharge current.
hcharge     duty_charge 0           vct    -1
hdischarge  duty_error  duty_charge vpark  -1

.control
set num_threads=1

* Operating point
* The transient fallback is off, so a point that does not converge fails here.
optran 1 1 1 0 10u 0
* idle npn13G2 start off
op
set op_plot = $curplot
strcmp fresh $curplot const
let found = 0
let found = length(vct#branch)
if $fresh eq 0
  echo "error: no operating point in phase 0"
  quit 1
end
if found eq 1
else
  echo "error: no operating point in phase 0"
  quit 1
end

let charge = vct#branch
let discharge = -vpark#branch
let error_ptat = v(xs.node_bp) - v(xs.line_a)
let error_ctat = v(xs.rbe_top) - v(xs.vbe3)
let bad = 0
if abs(error_ptat) gt 5m
  let bad = 1
end
if abs(error_ctat) gt 5m
  let bad = 1
end
if charge lt 0.2u
  let bad = 1
end
if charge gt 5u
  let bad = 1
end
if discharge lt 0.2u
  let bad = 1
end
if discharge gt 5u
  let bad = 1
end
if bad eq 0
else
  print charge discharge error_ptat error_ctat
  echo "error: the held point settled outside its limits"
  quit 1
end
let duty = discharge/(charge + discharge)
let gain_charge = -duty*(1 - duty)/charge
let gain_discharge = -duty*(1 - duty)/discharge
set gain_charge = "$&gain_charge"
set gain_discharge = "$&gain_discharge"
let unit_charge = 1/charge
let unit_discharge = -1/discharge
set unit_charge = "$&unit_charge"
set unit_discharge = "$&unit_discharge"

* Noise runs
* The supply only serves as the input that .noise needs. The first run gives
* dD, the other two each current alone as di/I, for the phases in which C_T
* sees only one of them. After each run the current plot holds the integrals,
* so the spectra are one plot back.
alter @vsup[acmag] = 1
alter hcharge gain = $gain_charge
alter hdischarge gain = $gain_discharge
noise v(duty_error) vsup dec 25 1 100meg
setplot previous
let good = (length(onoise_spectrum) eq 201)*(vecmin(onoise_spectrum) gt 0)*(vecmax(onoise_spectrum) lt 1)
set good_duty = "$&good"
wrdata noise_duty.txt onoise_spectrum

alter hcharge gain = $unit_charge
alter hdischarge gain = 0
noise v(duty_error) vsup dec 25 1 100meg
setplot previous
let good = (length(onoise_spectrum) eq 201)*(vecmin(onoise_spectrum) gt 0)*(vecmax(onoise_spectrum) lt 1)
set good_charge = "$&good"
wrdata noise_charge.txt onoise_spectrum

alter hcharge gain = 0
alter hdischarge gain = $unit_discharge
noise v(duty_error) vsup dec 25 1 100meg
setplot previous
let good = (length(onoise_spectrum) eq 201)*(vecmin(onoise_spectrum) gt 0)*(vecmax(onoise_spectrum) lt 1)
set good_discharge = "$&good"
wrdata noise_discharge.txt onoise_spectrum

* A NaN density fails these comparisons as well.
setplot $op_plot
let good = $good_duty*$good_charge*$good_discharge
if good eq 1
else
  echo "error: a noise run gave no positive, finite spectrum"
  quit 1
end

* Figures
let charge_ua = charge*1e6
let discharge_ua = discharge*1e6
echo "charge_ua = $&charge_ua"
echo "discharge_ua = $&discharge_ua"
echo "duty = $&duty"
.endc
