# piazza-therm

piazza-therm is a die-temperature sensor IP for a power-management chip on IHP
SG13G2. Its output `dcm_out` is a duty-cycle-modulated square wave whose
eight-period average reads the die temperature, D = 0.375 + 0.00125 (T - 27 C),
for the controller's timer to use in thermal foldback and shutdown. It runs
from a 3.0 to 3.6 V analog supply with sg13_hv devices, and its sequencer runs
on the 1.2 V core rail.

A timing capacitor is charged with a CTAT current (VBE3/R_BE) and discharged
with a PTAT current (dVBE/R_PTAT) between the thresholds of a Schmitt trigger.
Every matched group steps one position per output period, clocked by the
trigger itself: the eight npn13G2 core units, the three groups of unit current
sources and the choppers of both op-amps. Any eight consecutive periods
therefore cancel first-order mismatch without an outside clock.

## 1 Block diagram

The analog blocks and the sequencer are connected as follows.

```
 vdd 3.0-3.6 V                                                       vdd_core 1.2 V
 +-------------------------------------------------------------+    +-----------------+
 | bias, start-up --> VCP, VCN, op-amp bias, Q3 bias            |    | sequencer (SV)  |
 | OP1 (chopped) --VGP--> P group 8 x 1.0 uA --> A, B', N ref   |<---| Gray count on   |
 |   senses line A and B' (Kelvin)                              | LS | trig rise, copy |
 |   core_switch <--> bjt_core, 8 x 2 npn13G2 (A: 1 unit, B: 7) | x24| on trig fall,   |
 | N group 8 x 1.0 uA --> discharge bus                         |    | st_r, st_f,     |
 | OP2 (chopped) --VGC--> C group 8 x 1.67 uA --> R_BE, charge  |    | chop_r, chop_f  |
 |   senses Q3 (16 x npn13G2) and the top of R_BE (6-bit trim)  |    +--------^--------+
 | charge / discharge bus --phase switches--> C_T 10 pF         |             | trig
 |   idle bus parked on the window centre   C_T --> Schmitt ----+--> level_down --> dcm_out
 +-------------------------------------------------------------+
```

Each block is one SPICE subcircuit in `cells/`, with the reason for each size
beside its device. `cells/sensor.spice` is the analog sensor, which every DC
testbench instantiates as it is, `cells/shifters.spice` holds the 24 level
shifters with the vdd_core detector (`core_detect`), and
`cells/piazza_therm.spice` is the top analog netlist: the shifters, the
sensor, the Schmitt trigger and the down-shifter. Both op-amps chop their input
pair, folding sinks and mirror on the state's parity. `bjt_core` and
`resistors` are drawn by the klayout.db scripts in `layout/`. The sequencer is
`rtl/sequencer.sv`, which runs inside the ngspice transient through d_cosim and
Verilator. `piazza_therm/readout.py` turns a recorded `dcm_out` into t_H, t_L,
the averaged duty cycle and the reading.

## 2 Ports

The product cell has the following ports. In the SPICE top netlist the
sequencer sits outside `piazza_therm`, so its decoded lines are ports there and
rst_n goes to the sequencer alone.

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vdd_core | supply | 1.08 to 1.32 V | sequencer, level-shifter inputs, output |
| vss | ground | | ground and substrate |
| trim0 to trim5 | input | vdd_core | static R_BE trim, code 32 nominal, about 0.19 C a step |
| dcm_out | output | vdd_core | duty-cycle output, high while C_T charges |
| st_r0 to st_r7, chop_r, st_f0 to st_f7, chop_f | input | vdd_core | decoded sequencer state |
| rst_n | input | vdd_core | sequencer reset, asserted at once, released on trig |

## 3 Reading the output

Whole period 1 starts at the first rising edge of `dcm_out` after rst_n
rises. The sequencer's counter is released on the second rising edge and first
steps on the third, so whole periods 1 and 2 both run state 0. The first valid
average is the one over whole periods 3 to 10, and periods 1 and 2 must be
discarded. From then on any eight consecutive whole periods form a valid
average. `build/venv/bin/python3 -m piazza_therm.readout FILE` follows this
rule on an ngspice record of `dcm_out`, with `--skip-us` set to the time at
which rst_n rises.

While vdd_core is absent or below the level at which a level shifter can flip
its latch (0.931 V at slow_cold, the highest of the 24 in one ramp of 1 mV/us
on the schematic, whose testbench is not kept), the vdd_core detector
holds the shifters in state 0, unchopped, at trim code 0, so the sensor keeps
its normal current and no npn13G2 is left without a line. The detector lets
go at 0.95, 1.00 and 0.88 V at typical, slow_cold and fast_hot and asserts
again about 20 mV lower (`make core_ramp`, 1 ms ramp, schematic). It asserts
at once on a sag after the first release too, and then sets state 0 and trim
code 0 for as long as the sag lasts. Every eight-period average whose window
holds a period in which the detector asserted is invalid and must be
discarded.

## 4 Results

The figures below come from the sign-off run `signoff run
signoff/piazza_therm.toml` of revision cad5172, whose figures the clean-clone
`.ci/run` of 387a419 repeated exactly (schematic, with `bjt_core` and
`resistors` simulated from their extracted layouts), at the corners typical
(tt, 3.3 V, 27 C), slow_cold (ss with res, cap and hbt wcs, 3.0 V, -40 C) and
fast_hot (ff with res, cap and hbt bcs, 3.6 V, 125 C). The following table
gives each row of the specification and the project's own rows with their
figures at each corner, and `make results` writes it from the run's
`values.csv` files.

<!-- results: generated by doc/results.py from spec/values.csv; do not edit -->
This table is generated by `doc/results.py` from `build/signoff/piazza_therm/spec/values.csv`, `build/signoff/bjt_core/spec/values.csv`, `build/signoff/resistors/spec/values.csv`, and the per-period spread of each averaged reading, in parentheses, from the logs of the same run.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| `function_typical`, untrimmed eight-period reading at the corner temperature, within the trim range, typical (C) | +-6 | -0.04 (0.013) |  |  | function |
| `function_corners`, untrimmed eight-period reading at the corner temperature, within the trim range (C) | +-6 | -0.04 (0.013) | -0.44 (0.006) | +1.64 (0.015) | function |
| `accuracy`, eight-period averaged reading after a one-point trim at 27 C, at -40, 27 and 125 C, against the target line (C) | +-1.5 | +0.36 (0.013) / -0.04 (0.013) / +0.29 (0.013) | +0.67 (0.006) / -0.00 (0.007) / -0.44 (0.008) | +0.22 (0.015) / -0.01 (0.015) / +0.80 (0.015) | reading |
| `untrimmed_spread`, untrimmed averaged reading at 27 C over the mismatch run: mean - 3 sigma and mean + 3 sigma both within +-1.0 C (C) | +-1 | -0.58 / +0.65 (47.443) |  |  | mismatch |
| `opamp_gain`, DC gain of the chopped PTAT op-amp (dB) | >= 74 | 97.8 | 113.5 | 82.9 | opamp |
| `supply_sensitivity`, change of the averaged reading from 3.0 to 3.6 V, at 27 C (C/V) | <= 0.2 | 0.054 (0.018) | 0.142 (0.009) | 0.001 (0.021) | supply |
| `supply_current`, mean current from vdd over eight periods, 3.3 V, 27 C (uA) | <= 80 | 77.3 |  |  | function |
| `cycle_time`, duration of one eight-period cycle at -40, 27 and 125 C (us) | <= 500 | 254.8 / 232.2 / 233.4 | 242.6 / 223.2 / 227.9 | 251.0 / 227.2 / 225.9 | reading |
| `npn_vce`, highest collector-emitter voltage of any npn13G2 during a supply ramp and in operation (V) | <= 1.5 | 0.71 | 0.79 | 0.59 | startup |
| `stability_ptat`, phase margin of the PTAT loop around OP1, both chopper states (deg) | >= 45 | 70.4 | 71.9 | 69.1 | loop |
| `stability_ctat`, phase margin of the CTAT loop around OP2, both chopper states (deg) | >= 45 | 65.9 | 69.1 | 64.6 | loop |
| `startup`, time from the supply ramp reaching 90 % until I_PTAT stays within 1 % of its final value, reset held (us) | <= 100 | 15.0 | 25.7 | 8.6 | startup |
| `model_agreement`, model against transistors on the untrimmed averaged reading at 27 C (C) | <= 0.3 | 0.05 (0.013) | 0.05 (0.008) | 0.04 (0.017) | model |
| `model_accuracy`, worst reading error after trim from -40 to 125 C over 200 model mismatch samples (C) | <= 0.8 (stretch) | 0.69 |  |  | model |
| `resolution`, rms noise of one eight-period reading at 27 C, estimated from .noise (mK) | <= 50 (stretch) | 18.4 |  |  | model |
| `logic_bench`, failed checks of the self-checking bench and the Icarus reset test | <= 0 | 0 |  |  | logic |
| `flow_violations`, routing and DRC violations of the sequencer after the stock flow | <= 0 | 0 |  |  | flow |
| `flow_setup`, worst setup slack of the sequencer at the slow corner (ns) | >= 0 | 7.389 |  |  | flow |
| `flow_hold`, worst hold slack of the sequencer at the fast corner (ns) | >= 0 | 0.120 |  |  | flow |
| `flow_setup_fast`, worst setup slack of the sequencer at the fast corner, with a 5 % derate (ns) | >= 0 (own row) | 7.720 |  |  | flow |
| `flow_hold_slow`, worst hold slack of the sequencer at the slow corner, with a 5 % derate (ns) | >= 0 (own row) | 0.433 |  |  | flow |
| `dem_window_rising`, distinct states of the rising copy over the first valid eight periods, sampled in each charge phase | >= 8 (own row) | 8 | 8 | 8 | function |
| `dem_window_falling_charge`, distinct states of the falling copy over the first valid eight periods, sampled in each charge phase | >= 8 (own row) | 8 | 8 | 8 | function |
| `dem_window_falling_discharge`, distinct states of the falling copy over the first valid eight periods, sampled in each discharge phase | >= 8 (own row) | 8 | 8 | 8 | function |
| `startup_first_reading`, first valid eight-period reading after reset is released (whole periods 3 to 10), against the corner temperature (C) | +-6 (own row) | -0.04 (0.014) | -0.44 (0.007) | +1.65 (0.015) | startup |
| `ripple_1100k`, eight-period reading with a 50 mV sine at 1.1 MHz on vdd, a switching regulator's ripple, against the clean run (C) | +-0.1 (own row) |  | -0.02 (0.015) |  | function |
| `ripple_97k`, eight-period reading with a 50 mV sine at 97 kHz on vdd, near three times the output frequency, against the clean run (C) | +-0.1 (own row) |  | -0.02 (0.037) |  | function |
| `ct_doubling`, eight-period reading with C_T doubled against the clean run, which halves every charge-domain error such as the overlap of trig and trig_b (C) | +-0.05 (own row) |  |  | -0.03 (0.008) | function |
| `model_nominal_accuracy`, worst error of the model's reading after its own one-point trim at 27 C, -40 to 125 C in 5 C steps, without mismatch (C) | <= 1.5 (own row) | 0.44 | 0.60 | 0.73 | model |
| `model_nominal_accuracy_fast_hot`, worst error of the model's reading after its own one-point trim at 27 C, -40 to 125 C in 5 C steps, without mismatch, fast_hot (C) | <= 1.5 (own row) |  |  | 0.73 | model |
| `startup_live_value`, voltage across R_PTAT over the first valid eight periods after reset is released, against n*VT*ln 7; a PTAT loop left at its leakage reads near -100 % (%) | +-5 (own row) | +0.4240 | -0.9060 | +2.2600 | startup |
| `core_absent_current`, highest of the mean vdd currents over whole trigger periods while vdd_core is at 0 V and while it is at 0.75 V (uA) | <= 120 (own row) | 77.4 | 58.9 | 105.7 | core_absent |
| `core_absent_reading`, reading over the first three whole periods after vdd_core ramps from 0.75 V to its corner value, against the corner temperature (C) | +-6 (own row) | -0.04 (0.012) | -0.44 (0.006) | +1.64 (0.014) | core_absent |
| `core_sag_current`, highest vdd current, averaged over 1 us, while vdd_core dwells 10 mV either side of the shifters' flip level (uA) | <= 120 (own row) |  | 63.9 |  | core_sag |
| `core_sag_lines`, samples, every 0.1 us through the sag, at which a state copy does not have exactly one line high | <= 0 (own row) |  | 0 |  | core_sag |
| `core_sag_steps`, fewest rising or falling edges of dcm_out in either dwell of the sag, so that the sequencer steps while the shifters are tested | >= 2 (own row) |  | 2 |  | core_sag |
| `core_ramp_lines`, samples, every 0.1 us through a 1 ms ramp of vdd_core on the detector and the 24 shifters loaded by their switch gates, at which a state copy does not have exactly one line high | <= 0 (own row) |  | 0 |  | core_ramp |
| `core_gradient`, mean temperature of Q3 less that of the 16 npn13G2 of the core units under a 10 K/mm gradient, the worst of x, y and both diagonals (0.025 K moves the reading by at most 0.02 C) (K) | +-0.025 (own row) | +0.000 | +0.000 | +0.000 | core_gradient |
| `core_gradient_reading`, shift of the eight-state reading under the same 10 K/mm gradient, the worst of x, y and both diagonals; within 0.02 C it takes at most about an eighth of the 0.15 C left for systematic terms (C) | +-0.02 (own row) | +0.001 | +0.001 | +0.001 | core_gradient |
| `resistors_gradient`, shift of alpha = R_BE/R_PTAT at trim code 32 under a 1 % linear sheet gradient across the array, the worse of x and y; 0.1 % is one trim step, about 0.19 C, so 0.03 % is about 0.06 C of the 0.15 C left for systematic terms (%) | +-0.03 (own row) | +0.0166 | +0.0166 | +0.0166 | resistors_gradient |
<!-- end of results -->

The reading bench chose the trim codes 32, 39 and 28 at typical, slow_cold
and fast_hot, where its untrimmed DC error at 27 C is -0.081, -1.299 and
+0.710 C. The per-period spread of the function bench's readings is 0.013,
0.007 and 0.015 C. The trimmed errors are drawn in `doc/accuracy.png`, which
`doc/plot_accuracy.py` makes from the same run. The mismatch samples' mean is +0.036 C and their sigma
0.205 C. The same bench without mismatch reads -0.081 C, so the second-order
DEM term moves the mean by +0.12 C (+0.19 C in the first cut, whose core units
were single npn13G2). The per-period spread of the mismatch samples is 11.3 to
47.4 C, which DEM and chopping cancel in the eight-period average. At fast_hot
the supply current is 105.6 uA, which no row judges.

### 4.1 Drawn blocks

Both drawn blocks pass their own configurations of kind `analog`
(`signoff/bjt_core.toml` and `signoff/resistors.toml`) with zero DRC errors, an
LVS match and capacitance-only extraction. The following table gives their
sizes from the sign-off run.

| Block | Contents | Size (um) | Area (um2) |
|---|---|---|---|
| bjt_core | 4 x 8 npn13G2 in a common-centroid checkerboard (8 core units of 2, Q3 of 16), ring of 28 tied dummies | 59.0 x 48.4 | 2848 |
| resistors | 35 rppd units of 3 x 148 um (R_PTAT spread at slots 6, 14, 22, 30), dummies at both ends, head and trim segments | 163.0 x 168.8 | 27514 |

`doc/layout_bjt_core.png` and `doc/layout_resistors.png` show them
(`klayout -zz -rd cell=NAME -r doc/plot_layout.py` after `make layout`).

Each block's rows judge its drawing under a linear gradient, from the
positions of its devices read in the GDS. For `bjt_core` a command bench
writes `dtemp` of a fixed 10 K/mm gradient into its own copy of the extracted
netlist, along x, y and both diagonals. The value is a design assumption for
a power stage placed beside the sensor. `core_gradient` takes the mean
temperature of Q3 less that of the 16 npn13G2 of the core units in the worst
direction, which does not depend on D and holds at every corner.
`core_gradient_reading` judges the shift of the eight-state reading under the
same gradients. For `resistors` the bench scales each rppd by a 1 % sheet
gradient across the array and takes the shift of alpha at code 32, the worse
of x and y. Two planted misplacements pass LVS and fail these rows, and a base
track moved onto its neighbour's collector fails LVS. The following table
gives the figures at typical, slow_cold and fast_hot from `signoff run` of
each block's configuration (extracted layout), the drawing's from its spec
check and the misplacement's from its fault check.

| Row | Limit | Drawing | Planted misplacement | Slip |
|---|---|---|---|---|
| `core_gradient` (K) | +-0.025 | 0.000 / 0.000 / 0.000 | +0.124 / +0.124 / +0.124 | Q3 in one half of the array |
| `core_gradient_reading` (C) | +-0.02 | +0.001 / +0.001 / +0.001 | -0.018 / -0.029 / +0.001 | Q3 in one half of the array |
| `resistors_gradient` (%) | +-0.03 | +0.017 / +0.017 / +0.017 | +0.464 / +0.464 / +0.464 | R_PTAT at one end |

The weights of Q3's and the core's temperature in D are equal near D = 0.5,
so at fast_hot (125 C) the reading shift cannot see a Q3 misplacement, and
`core_gradient` catches it there. A scratch copy with Q3 moved a further
20 um from the core read +0.324 K at typical (extracted layout). The resistors'
row keeps its 1 % sheet gradient across the array, a process gradient. The
10 K/mm thermal gradient gives only about 0.17 %/mm through the rppd's
temperature coefficient of 170 ppm/K.

### 4.2 Crossings

The shortest benches of the blocks were run once outside CI (`make -j3
crossings` on a revision between ad854bc and e615704, before 67955c1 moved the
trigger's lower threshold to the P units' gate line, and not rerun since) at the crossings of the
specification's ranges: fast and hot at
the lowest supply (ff, bcs, 3.0 V, 125 C), slow transistors and weak bipolars
against low passives (ss, hbt wcs, res and cap bcs), and fast transistors and
strong bipolars against high passives (ff, hbt bcs, res and cap wcs). Slow and
cold is the sign-off corner slow_cold. The following table gives the figures
(schematic with the extracted core and resistors).

| Crossing | Op-amp gain (dB) | PTAT / CTAT margin (deg) | Trim code | Error after trim at -40 / 27 / 125 C (C) |
|---|---|---|---|---|
| fast_hot_low | 103.9 | 69.1 / 64.7 | 28 | +0.18 / -0.02 / +0.84 |
| slow_passives_low | 100.3 | 70.0 / 63.1 | 47 | +1.13 / +0.09 / -1.29 |
| fast_passives_high | 95.4 | 70.8 / 68.5 | 21 | -0.08 / +0.09 / +1.91 |

The first run of the reading bench at fast_passives_high stopped with nine
whole periods in its -40 C record, because the period there was 10 % longer
than the stop-time estimate fitted at the sign-off corners. Every whole-sensor
transient now stops at the eleventh rising edge of `dcm_out`, counted in the
testbench, with the estimate only as a time limit, and the second run gave
the figures above. At fast_passives_high the reading misses the +-1.5 C window
by 0.41 C at 125 C. The two passives-against-transistors crossings span 3.2 C
at 125 C, so no VBE3 operating point brings both inside, because an R_BE trim
cannot remove the PTAT shift of VBE3 that the bipolar and resistor corners set
(the plan's analysis gave +1.74 C and -1.86 C). The case stands in
`signoff/pending` with this figure.

The start-up and core_absent benches passed at the three crossings, as the
following table gives (same runs).

| Crossing | Settling (us) | Highest Vce (V) | First reading error (C) | Current with vdd_core absent or low (uA) | Release of the detector (V) |
|---|---|---|---|---|---|
| fast_hot_low | 20.5 | 0.58 | +1.69 | 106.4 | 0.815 |
| slow_passives_low | 18.4 | 0.72 | -2.63 | 74.1 | 1.032 |
| fast_passives_high | 11.6 | 0.71 | +2.19 | 58.6 | 0.892 |

### 4.3 Model

`piazza_therm/model.py` solves the PTAT and CTAT loops in each of the eight
states and forms each period's duty, D = I_dis/(I_ch + I_dis), and the
eight-period reading. Its parameters come from block testbenches that the
model bench (`benches/model_runs.py`, with the decks in `benches/model/`) runs
at the same corner through the sign-off's header and netlist: VBE at lines A
and B through the core switches and of Q3 against current and temperature,
R_PTAT and R_BE at all 64 codes, the op-amps' input error and gain at their
output level in both chopper states, the unit sources' discharge, charge and
Q3 ratios over the bus voltage, the Schmitt trigger's thresholds, delays and
input noise, and C_T. The bench also runs a whole-sensor transient at 27 C,
mid code, untrimmed, which serves only the agreement figure. The following
table gives the model's figures from the sign-off run.

<!-- model: figures of the sign-off run's model bench -->
| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| model reading at 27 C, code 32 (C) | 26.913 | 25.691 | 27.726 |
| transistor reading at 27 C, code 32 (C) | 26.968 | 25.739 | 27.780 |
| agreement (C), limit 0.3 | 0.055 | 0.048 | 0.054 |
| model's trim code | 33 | 39 | 28 |
| worst error after trim without mismatch, -40 to 125 C (C) | 0.44 | 0.60 | 0.73 |
| predicted eight-period cycle at 27 C (us) | 228.6 | 225.4 | 220.1 |
<!-- end of model -->

The mismatch sigmas come from ten fixed-seed runs of the block testbench
`benches/model/spread.sp`, which loads the kit's mismatch sections itself,
because the sign-off loads them only for rows that set samples. The bench
prints every sigma it uses (per core unit of two npn13G2 7.0 %, Q3 2.5 %, P, N
and C units 0.57, 1.2 and 0.37 %, alpha 0.019 %, the chopped offset of OP1
and OP2 0.49 and 0.47 mV, their residue after chopping 1.5 and 3.1 uV). Over
200 model samples at typical the untrimmed reading at 27 C has a sigma of
0.19 C (the transistor mismatch bench 0.205 C over 30 samples), the
per-period spread reaches 47.2 C (transistors 47.4 C), and the worst error
after trim from -40 to 125 C is 0.69 C against the stretch row's 0.8 C. The
resolution is an estimate from `.noise` of the sensor held in one phase and
from the trigger's input noise (`piazza_therm/noise.py`): 18.5 mK rms for one
eight-period reading at 27 C, typical, with a pessimistic bound of 47.3 mK
that counts the held spectrum's 1/f noise in full. `make datasheet` runs the
model bench at the three corners and records its sweeps (reading from -40 to
125 C in 5 C steps, trim code against untrimmed error, the 200 samples) in
`doc/model_sweeps.md`.

### 4.4 Sequencer

The logic bench (`benches/logic.py`) builds a Verilator testbench that drives
`rtl/sequencer.sv` against a reference model of the eight-state sequence and
an Icarus Verilog reset test that fails on any unknown output after reset, and
prints the sum of their failed checks. The Verilator testbench checks one-hot
decode of both copies, the rising copy's step on each rising edge of trig, the
falling copy's load on the falling edge and the chopper parity, and asserts
reset in each of the eight states at both trig levels. The flow bench
(`flow/run.py`) runs the kit's stock OpenROAD flow on the sequencer with trig
as the clock on both edges (`flow/constraint.sdc`, a 10 us period with
3.75 us high against a real trig of 24 to 34 us), then times the routed
database at the slow Liberty corner for setup and at the fast one for hold,
each with a 5 % derate, and runs the flow's KLayout DRC on the final GDS.

<!-- sequencer: figures of the sign-off run's logic and flow benches -->
| Figure | Value |
|---|---|
| failed checks of the logic bench | 0 |
| routing, antenna and DRC violations | 0 |
| worst setup slack, slow corner (ns) | 7.39 |
| worst hold slack, fast corner (ns) | 0.121 |
<!-- end of sequencer -->

The flow runs its metal fill with densities of the project's own
(`flow/fill.json`, the die's margin filled too), and the kit's Activ and
GatPoly filler runs on the final GDS. The flow's KLayout DRC then judges the
filled GDS with the kit's whole deck (`sg13g2_maximal.lydrc`, fill, well and
latch-up rules included) in place of the platform's minimal one, and every
rule of it is counted. Setup is also timed at the fast corner and hold at the
slow one, as rows of the project's own.

### 4.5 Planted faults

Each planted fault is a patch that the sign-off run applies to a copy of the
project, and each must make its row fail. The following table lists them.

| Fault | Patch | Slip | Row that catches it |
|---|---|---|---|
| layout | `tests/faults/core_base_to_neighbour.patch` | a base track of the core moved onto its neighbour's collector track | LVS of `bjt_core` |
| layout | `tests/faults/core_q3_to_one_side.patch` | Q3's units gathered in one half of the core array | `core_gradient` |
| layout | `tests/faults/ptat_segments_at_one_end.patch` | R_PTAT's segments grouped at one end of the array | `resistors_gradient` |
| circuit | `tests/faults/core_detect_defeated.patch` | the detector's hold output misnamed, so the shifters' force inputs float | `core_ramp_lines` |
| circuit | `tests/faults/core_detect_hysteresis_wide.patch` | the detector's hysteresis switch across twelve devices of its string instead of two | `core_sag_lines` |
| circuit | `tests/faults/folding_chopper_line_swapped.patch` | one folding-chopper switch of the op-amp on the inverted chopper line | `opamp_gain` |
| circuit, model | `tests/faults/q3_bias_at_unit_width.patch` | Q3's bias legs drawn at the P unit's width | `model_nominal_accuracy_fast_hot` |
| logic | `tests/faults/falling_copy_on_rising_edge.patch` | the falling copy clocked on the rising edge of trig | `logic_bench` |

The folding-chopper fault stops the model bench with an error, so it cannot
fail a row of the model, and the fault on Q3's bias moves the model instead.

## 5 Use

The sensor is simulated at the typical corner, with the sequencer in the loop,
by the following command. It prints the eight per-period readings
(`reading_c_1` to `reading_c_8`), their average (`reading_c`) and their spread
(`spread_c`). The disturbances run at slow_cold and fast_hot.

    make typical

The tests and the whole sign-off run with the following command, which CI
calls through `.ci/run`.

    make test

Both first create a Python environment in `build/venv` (with numpy, scipy,
matplotlib and pytest), build the sequencer for d_cosim and draw the two
blocks into `build/layout`. `make test` then runs the readout and post tests
with pytest, runs `signoff run` whole on each configuration in `signoff/`, and
prints the open list `signoff/pending`. `make -j3 crossings` runs the shortest
benches at the crossings of section 4.2 into `build/crossings`.

After a sign-off run, the following command rewrites the results table of
section 4 and the electrical characteristics of `doc/datasheet.md` from the
run's `values.csv` files. A row that it cannot place stops it, and neither
document is then changed.

    make results

The datasheet's plots are drawn by the following command, which is too long
for CI. It runs the model bench at the three corners and the loop and
start-up benches at typical into `build/datasheet`, and then draws
`doc/accuracy_model.png`, `doc/duty.png`, `doc/mismatch.png`,
`doc/loop_gain.png` and `doc/startup.png` from those runs and from the
sign-off run in `build/signoff`.

    make datasheet

The sequencer alone is checked by the following command, which builds and
runs the Verilator testbench against a reference model of the eight-state
sequence and the Icarus Verilog reset test in `build/logic`, and prints the
sum of their failed checks (`failures`).

    make logic

The stock OpenROAD flow of the sequencer runs in `build/flow` with the
following command, which prints the violation count and the worst setup and
hold slack.

    make flow

The function bench runs each disturbance of the sensor at the one corner of
its row. The following command runs all of them at the three corners into
`build/disturbances` (a 50 mV sine on vdd at 1.1 MHz and at 97 kHz, and C_T
doubled, each against the clean run), which took about 27 CPU minutes a corner
on this machine.

    make -j3 disturbances

The following command runs a 50 mV sine on vdd at eight frequencies spread
evenly on a log scale from 10 kHz to 2 MHz, each against the clean run, at
typical and at slow_cold into `build/ripple_sweep`. The datasheet records its
figures.

    make -j2 ripple_sweep

The core rail's slow cases run outside CI with the following commands: a 1 ms
ramp of vdd_core on the detector and the 24 shifters at the three corners, and
two droops of vdd_core in the whole sensor at slow_cold whose state sequence
is applied to the per-state readings of the widest of the 30 mismatch samples.

    make -j3 core_ramp
    make -j3 core_droop

## 6 Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It runs the benches in `benches/` at the corners of
`signoff/piazza_therm.limits.toml` and holds each figure to its limit, and it
checks the drawn blocks with the kit's DRC deck, Magic and Netgen. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the open list `signoff/pending`, which is
not a sign-off. The project also uses ngspice 45 with the IHP SG13G2 models
under `$PDK_ROOT`, Verilator (through `ngspice vlnggen` and for the logic
bench), Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with its
OpenROAD and Yosys, KLayout, GNU make and Python 3 with numpy, scipy,
matplotlib and pytest. `.ci/run` installs any
of the Debian packages that is missing, and `make` installs the Python
packages into `build/venv`.

## 7 Simulation time

A whole-sensor transient starts from an operating point found by direct
Newton from the nodesets of a start testbench (`benches/start.sp`), which the
same bench run solves first at the same corner, temperature, supply and trim
code: the sensor on held lines as in the DC testbenches, with the trigger, the
shifters and the down-shifter beside it on the same nets. The drawn core's
dummies start off. A start that no longer fits stops the bench, because the
whole-sensor operating point has no fallback to gmin stepping (design note on
the whole-sensor operating point). The start-up testbench starts from zero
supplies and needs no start.

The transient stops at a counted rising edge of `dcm_out`, counted by a 4-bit
counter in the testbench (`benches/period_count.inc`). The function
testbench, which the function, reading, supply and model benches run, starts
with C_T above the trigger window and with the sequencer's reset synchroniser
released (its d_cosim wrapper), so it averages whole periods 1 to 8 and stops
at the ninth rising edge. The start-up bench releases reset itself and
averages whole periods 3 to 10 after the release, as the user must. An
estimate of the period, fitted to the first cut at the three sign-off
corners, only sets a time limit of 15 periods. Every whole-sensor transient
runs with a largest step of 50 ns at the sign-off's reltol = 1e-4, and the
start-up testbench solves its matrix with KLU in place of ngspice's default
sparse solver. With these a 50 mV ripple on vdd from 10 kHz to 2 MHz runs to
the end at typical and slow_cold (`make ripple_sweep`), while a 100 ns step
stopped runs between 0.8 and 1.2 MHz, the sparse solver stopped the start-up
run at slow_cold during the supply ramp, and looser tolerances stopped some
runs even without ripple (design note on ripple and the time step). KLU
serves no other bench, because ngspice's noise analysis refuses it and the
operating points of the loop testbench and of some start testbenches failed
with it.

CI runs on a machine that may have only two cores and must finish within
120 minutes, so the whole `.ci/run` is held to 180 CPU-minutes. Each case of
the core rail and the supply runs at one corner, inside a bench that already
runs there where it can (the disturbances in the function bench), and the
planted faults rerun short benches. The measured clean-clone runs are given
in the following table.

| Revision | Run | Cores | Wall time (s) | CPU time (CPU-minutes) |
|---|---|---|---|---|
| b8e4fdc | `.ci/run` on a clean clone, empty HOME | 8 | 1534 | 167.5 |
| cad5172 | `make signoff` alone, partly beside other runs | 8 | 1684 | 169.5 |
| 387a419 | `.ci/run` on a clean clone, empty HOME, bare PATH | 8 | 1622 | 170.7 |

The last two runs hold the start testbenches and the 50 ns step. Their CPU
time is within 180 CPU-minutes but above the aim of 120.
