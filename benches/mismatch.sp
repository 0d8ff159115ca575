averaged reading from the sensor's DC currents over the eight DEM states
* ------------------------------------------------------------------------------
*  mismatch.sp    averaged reading from DC currents over the eight states
* ------------------------------------------------------------------------------
* The loops are solved in the charge phase of every state, and each period's
* duty is I_dis/(I_ch + I_dis).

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

.control
set num_threads=1

* The transient fallback of the operating point is switched off, so a phase
* that does not converge fails here instead of giving a settled transient.
optran 1 1 1 0 10u 0

* One operating point for the charge phase of each state, and state 0 again
* at the end. The charge bus feeds C_T and the discharge bus sinks from the
* park node, both held at the window centre, so each point gives both
* currents of its period. The circuit is rebuilt for each state, so that the
* guesses of that state apply.
let charge = vector(9)
let discharge = vector(9)
let error_ptat = vector(9)
let error_ctat = vector(9)
let state = 0
while state lt 9
  let setting = 2*state - 16*floor(state/8)
  alterparam phase = $&setting
  reset
  destroy all
  * idle npn13G2 start off
  op
  strcmp fresh $curplot const
  let found = 0
  let found = length(vct#branch)
  if $fresh eq 0
    echo "error: no operating point in phase $&setting"
    quit 1
  end
  if found ne 1
    echo "error: no operating point in phase $&setting"
    quit 1
  end
  let charge[state] = vct#branch
  let discharge[state] = -vpark#branch
  let error_ptat[state] = v(xs.node_bp) - v(xs.line_a)
  let error_ctat[state] = v(xs.rbe_top) - v(xs.vbe3)
  let state = state + 1
end

* A loop out of balance by more than 5 mV, a current far from its value, or
* a repeated state 0 that differs, means a wrong solution or a sample that
* changed on reset, and no figure is printed.
let repeat = abs(charge[8]/charge[0] - 1) + abs(discharge[8]/discharge[0] - 1)
let charge = charge[0,7]
let discharge = discharge[0,7]
let bad = 0
if vecmax(abs(error_ptat)) gt 5m
  let bad = 1
end
if vecmax(abs(error_ctat)) gt 5m
  let bad = 1
end
if vecmin(charge) lt 0.2u
  let bad = 1
end
if vecmax(charge) gt 5u
  let bad = 1
end
if vecmin(discharge) lt 0.2u
  let bad = 1
end
if vecmax(discharge) gt 5u
  let bad = 1
end
if repeat gt 2e-4
  let bad = 1
end
print charge discharge error_ptat error_ctat
if bad ne 0
  echo "error: a phase settled outside its limits"
  quit 1
end

* duty of every period and the averaged reading
let duty = discharge/(charge + discharge)
let readings = 27 + (duty - 0.375)/0.00125
let reading = 27 + (mean(duty) - 0.375)/0.00125
let error_c = reading - v(celsius)
let spread_c = vecmax(readings) - vecmin(readings)
print charge discharge readings
echo "error_c = $&error_c"
echo "spread_c = $&spread_c"
.endc
