mismatch of the sensor over the eight DEM states, DC
* ------------------------------------------------------------------------------
*  mismatch.sp    averaged reading from DC currents over the eight states
* ------------------------------------------------------------------------------
* The loops are solved in every state and phase with C_T and the park node held
* at the window centre, and each period's duty is I_dis/(I_ch + I_dis). A
* period s charges with st_r = s and st_f = s - 1 and discharges with both at s.

* ------------------------------------------------------------------------------
*  Sensor current path, as in the top netlist
* ------------------------------------------------------------------------------
xcore   core_c0 core_c1 core_c2 core_c3 core_c4 core_c5 core_c6 core_c7
+       core_b0 core_b1 core_b2 core_b3 core_b4 core_b5 core_b6 core_b7 vbe3 0  bjt_core
xswitch core_c0 core_c1 core_c2 core_c3 core_c4 core_c5 core_c6 core_c7
+       core_b0 core_b1 core_b2 core_b3 core_b4 core_b5 core_b6 core_b7 line_a line_b
+       hr0 hr1 hr2 hr3 hr4 hr5 hr6 hr7
+       hr_b0 hr_b1 hr_b2 hr_b3 hr_b4 hr_b5 hr_b6 hr_b7 0  core_switch
xres    node_bp line_b rbe_top tap6 tap5 tap4 tap3 tap2 tap1 0  resistors
xtrim   tap6 tap5 tap4 tap3 tap2 tap1 0 vdd vdd vdd vdd vdd 0  trim_switch   $ code 32
xbias   vgp vcp vcn ib1 ib2 vbe3 vdd 0  bias
xop1    node_bp line_a vgp chr chr_b ib1 vdd 0  opamp
xop2    rbe_top vbe3 vgc chf chf_b ib2 vdd 0  opamp
xcc1    vdd vgp  cap_cmim w=44.7u l=44.7u
xcc2    vdd vgc  cap_cmim w=81.6u l=81.6u
xsa     vgp vgc vgn vcp vcn line_a node_bp rbe_top ct park trig trig_b
+       hr0 hr1 hr2 hr3 hr4 hr5 hr6 hr7
+       hr_b0 hr_b1 hr_b2 hr_b3 hr_b4 hr_b5 hr_b6 hr_b7
+       hf0 hf1 hf2 hf3 hf4 hf5 hf6 hf7
+       hf_b0 hf_b1 hf_b2 hf_b3 hf_b4 hf_b5 hf_b6 hf_b7 vdd 0  source_array

* ------------------------------------------------------------------------------
*  Held nodes and state lines
* ------------------------------------------------------------------------------
vsup    vdd 0 {vdd}
vct     ct 0 {vdd/2}
vpark   park 0 {vdd/2}

* phase 2s charges in state s (st_f = s - 1), phase 2s + 1 discharges (st_f = s)
* The swept phase is rounded before it is decoded, because its solved value can
* sit just below the integer, which gave mixed states in an earlier version.
vphase  phase 0 0
bselr   sel_r 0  v = floor(floor(v(phase) + 0.5)/2 + 0.25)
bself   sel_f 0  v = floor(floor(v(phase) + 0.5)/2 + 0.75) - 1 + 8*(v(phase) < 0.5)

* trig high on even phases, choppers on the parity of their state
btrig   trig 0   v = {vdd}*(abs(v(phase) - 2*v(sel_r)) < 0.5)
btrigb  trig_b 0 v = {vdd}*(abs(v(phase) - 2*v(sel_r)) >= 0.5)
bchr    chr 0    v = {vdd}*(abs(v(sel_r) - 2*floor(v(sel_r)/2 + 0.25) - 1) < 0.5)
bchrb   chr_b 0  v = {vdd}*(abs(v(sel_r) - 2*floor(v(sel_r)/2 + 0.25) - 1) >= 0.5)
bchf    chf 0    v = {vdd}*(abs(v(sel_f) - 2*floor(v(sel_f)/2 + 0.25) - 1) < 0.5)
bchfb   chf_b 0  v = {vdd}*(abs(v(sel_f) - 2*floor(v(sel_f)/2 + 0.25) - 1) >= 0.5)

* state lines, both polarities
bsr0    hr0 0    v = {vdd}*(abs(v(sel_r) - 0) < 0.5)
bsrb0   hr_b0 0  v = {vdd}*(abs(v(sel_r) - 0) >= 0.5)
bsr1    hr1 0    v = {vdd}*(abs(v(sel_r) - 1) < 0.5)
bsrb1   hr_b1 0  v = {vdd}*(abs(v(sel_r) - 1) >= 0.5)
bsr2    hr2 0    v = {vdd}*(abs(v(sel_r) - 2) < 0.5)
bsrb2   hr_b2 0  v = {vdd}*(abs(v(sel_r) - 2) >= 0.5)
bsr3    hr3 0    v = {vdd}*(abs(v(sel_r) - 3) < 0.5)
bsrb3   hr_b3 0  v = {vdd}*(abs(v(sel_r) - 3) >= 0.5)
bsr4    hr4 0    v = {vdd}*(abs(v(sel_r) - 4) < 0.5)
bsrb4   hr_b4 0  v = {vdd}*(abs(v(sel_r) - 4) >= 0.5)
bsr5    hr5 0    v = {vdd}*(abs(v(sel_r) - 5) < 0.5)
bsrb5   hr_b5 0  v = {vdd}*(abs(v(sel_r) - 5) >= 0.5)
bsr6    hr6 0    v = {vdd}*(abs(v(sel_r) - 6) < 0.5)
bsrb6   hr_b6 0  v = {vdd}*(abs(v(sel_r) - 6) >= 0.5)
bsr7    hr7 0    v = {vdd}*(abs(v(sel_r) - 7) < 0.5)
bsrb7   hr_b7 0  v = {vdd}*(abs(v(sel_r) - 7) >= 0.5)
bsf0    hf0 0    v = {vdd}*(abs(v(sel_f) - 0) < 0.5)
bsfb0   hf_b0 0  v = {vdd}*(abs(v(sel_f) - 0) >= 0.5)
bsf1    hf1 0    v = {vdd}*(abs(v(sel_f) - 1) < 0.5)
bsfb1   hf_b1 0  v = {vdd}*(abs(v(sel_f) - 1) >= 0.5)
bsf2    hf2 0    v = {vdd}*(abs(v(sel_f) - 2) < 0.5)
bsfb2   hf_b2 0  v = {vdd}*(abs(v(sel_f) - 2) >= 0.5)
bsf3    hf3 0    v = {vdd}*(abs(v(sel_f) - 3) < 0.5)
bsfb3   hf_b3 0  v = {vdd}*(abs(v(sel_f) - 3) >= 0.5)
bsf4    hf4 0    v = {vdd}*(abs(v(sel_f) - 4) < 0.5)
bsfb4   hf_b4 0  v = {vdd}*(abs(v(sel_f) - 4) >= 0.5)
bsf5    hf5 0    v = {vdd}*(abs(v(sel_f) - 5) < 0.5)
bsfb5   hf_b5 0  v = {vdd}*(abs(v(sel_f) - 5) >= 0.5)
bsf6    hf6 0    v = {vdd}*(abs(v(sel_f) - 6) < 0.5)
bsfb6   hf_b6 0  v = {vdd}*(abs(v(sel_f) - 6) >= 0.5)
bsf7    hf7 0    v = {vdd}*(abs(v(sel_f) - 7) < 0.5)
bsfb7   hf_b7 0  v = {vdd}*(abs(v(sel_f) - 7) >= 0.5)
btemp   celsius 0 v = temper

* loop nodes near their solution at typical
.nodeset v(vgp)=2.47 v(vgc)=2.41 v(vcp)=2.04 v(vcn)=1.03 v(vgn)=0.65 v(line_a)=0.67
+ v(line_b)=0.61 v(node_bp)=0.67 v(vbe3)=0.69 v(rbe_top)=0.69

.control
set num_threads=1

* The transient fallback of the operating point is switched off, so a phase
* that does not converge stops the sweep and leaves it short.
optran 1 1 1 0 10u 0
let phases = 0
dc vphase 0 15 1
let phases = length(i(vct))
if phases ne 16
  echo "error: the sweep stopped after $&phases of 16 phases"
  quit 1
end

* currents and loop errors of every phase
let current = i(vct)
let error_ptat = abs(v(node_bp) - v(line_a))
let error_ctat = abs(v(rbe_top) - v(vbe3))
let charge = vector(8)
let discharge = vector(8)
let state = 0
while state lt 8
  let phase = 2*state
  let charge[state] = current[phase]
  let phase = 2*state + 1
  let discharge[state] = -current[phase]
  let state = state + 1
end

* A loop more than 5 mV out of balance, or a current far from its value,
* means a wrong solution, and no figure is printed.
let bad = 0
if vecmax(error_ptat) gt 5m
  let bad = 1
end
if vecmax(error_ctat) gt 5m
  let bad = 1
end
if vecmin(charge) lt 0.5u
  let bad = 1
end
if vecmin(discharge) lt 0.3u
  let bad = 1
end
if vecmax(charge) gt 5u
  let bad = 1
end
if vecmax(discharge) gt 3u
  let bad = 1
end
print charge discharge error_ptat error_ctat
if bad ne 0
  echo "error: a phase settled outside its loop or current limits"
  quit 1
end

* duty of every period and the averaged reading
let duty = discharge/(charge + discharge)
let readings = 27 + (duty - 0.375)/0.00125
let reading = 27 + (mean(duty) - 0.375)/0.00125
let error_c = reading - v(celsius)[0]
let spread_c = vecmax(readings) - vecmin(readings)
print readings
echo "reading_c = $&reading"
echo "error_c = $&error_c"
echo "spread_c = $&spread_c"
.endc
