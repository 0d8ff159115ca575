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
 |   core_switch <--> bjt_core, 8 x npn13G2 (A: 1 unit, B: 7)   | x24| on trig fall,   |
 | N group 8 x 1.0 uA --> discharge bus                         |    | st_r, st_f,     |
 | OP2 (chopped) --VGC--> C group 8 x 1.67 uA --> R_BE, charge  |    | chop_r, chop_f  |
 |   senses Q3 (12 x npn13G2) and the top of R_BE (6-bit trim)  |    +--------^--------+
 | charge / discharge bus --phase switches--> C_T 10 pF         |             | trig
 |   idle bus parked on the window centre   C_T --> Schmitt ----+--> level_down --> dcm_out
 +-------------------------------------------------------------+
```

Each block is one SPICE subcircuit in `cells/`, with the reason for each size
beside its device. `cells/piazza_therm.spice` is the top analog netlist. The
sequencer is `rtl/sequencer.sv`, which runs inside the ngspice transient
through d_cosim and Verilator. `piazza_therm/readout.py` turns a recorded
`dcm_out` into t_H, t_L, the averaged duty cycle and the reading.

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
average. `python3 -m piazza_therm.readout FILE` follows this rule on an ngspice
record of `dcm_out`, with `--skip-us` set to the time at which rst_n rises.

## 4 Results

All figures below come from the schematic (no layout is drawn yet), in the
sign-off run `signoff run signoff/piazza_therm.toml` of this revision, at the
corners typical (tt, 3.3 V, 27 C), slow_cold (ss with res, cap and hbt wcs,
3.0 V, -40 C) and fast_hot (ff with res, cap and hbt bcs, 3.6 V, 125 C). The
following table gives each row of the specification with its worst figure.

| Row | Limit | Typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| untrimmed reading error at the corner temperature (C) | +-6 | +0.009 | -0.414 | +1.654 | function |
| reading error after trim at 27 C, at -40 / 27 / 125 C (C) | +-1.5 | +0.40 / +0.01 / +0.29 | +0.70 / +0.04 / -0.45 | +0.25 / +0.04 / +0.81 | reading |
| trim code chosen at 27 C | | 32 | 39 | 28 | reading |
| untrimmed reading at 27 C over 30 mismatch samples, mean + 3 sigma (C) | 1.0 | 0.999 | | | mismatch |
| chopped PTAT op-amp DC gain, worse chopper state (dB) | >= 74 | 97.8 | 113.5 | 82.9 | opamp |
| supply sensitivity, 3.0 to 3.6 V at 27 C (C/V) | 0.2 | 0.023 | 0.116 | 0.034 | supply |
| supply current at 3.3 V, 27 C (uA) | 80 | 69.1 | | | function |
| eight-period cycle, longest of -40 / 27 / 125 C (us) | 500 | 249.4 | 242.8 | 242.6 | reading |
| highest collector-emitter voltage of any npn13G2 (V) | 1.5 | 0.72 | 0.80 | 0.59 | startup |
| start-up settling with reset held, against the live value (us) | 100 | 12.3 | 23.0 | 7.0 | startup |
| first reading after reset, whole periods 3 to 10 (C) | +-6 (own row) | +0.009 | -0.413 | +1.654 | startup |
| distinct DEM states over the averaged periods: rising copy, falling copy in charge, in discharge | 8 (own rows) | 8, 8, 8 | 8, 8, 8 | 8, 8, 8 | function |
| per-period spread of the readings (C) | | 0.015 | 0.008 | 0.015 | function |

The trimmed errors are drawn in `doc/accuracy.png`, which `doc/plot_accuracy.py`
makes from the same run. The mismatch row is met by 0.001 C only (mean
+0.173 C, sigma 0.275 C); its figure is the specification's limit to within the
uncertainty of 30 samples. At fast_hot the supply current is 93.5 uA, which no
row judges. The rows of the loop, model, logic and flow benches, the layouts and
the planted faults are not built yet and stand in `signoff/pending`, with every
other open item.

## 5 Use

The sensor is simulated at the typical corner, with the sequencer in the loop,
by the following command. It prints the eight per-period readings
(`reading_c_1` to `reading_c_8`), their average (`reading_c`) and their spread
(`spread_c`).

    make typical

The tests and the whole sign-off run with the following command, which CI
calls through `.ci/run`.

    make test

It builds the sequencer for d_cosim, runs the readout tests with pytest, runs
`signoff run` whole on each configuration in `signoff/`, and prints the open
list `signoff/pending`.

## 6 Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It runs the benches in `benches/` at the corners of
`signoff/piazza_therm.limits.toml` and holds each figure to its limit. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the open list `signoff/pending`, which is
not a sign-off. The project also uses ngspice 45 with the IHP SG13G2 models
under `$PDK_ROOT`, Verilator (through `ngspice vlnggen`), GNU make, and
Python 3.11 with numpy, scipy, matplotlib and pytest, which `.ci/run` installs.

## 7 Simulation time

A whole-sensor transient starts from a converged operating point and runs for
the first partial period, ten whole periods and a margin: 11.7 periods of an
estimate fitted to the first-cut periods at the three corners (within 3 % of
each). Its largest step is 100 ns. Doubling it from 50 ns moved the typical
reading by 0.0002 C, and halving it with the relative tolerance (25 ns, 5e-5)
had moved it by 0.0004 C.

The ngspice 45 build that CI runs is several times slower than the build used
while designing. For the first three periods of the typical function transient,
with the same 13 108 Newton iterations, it took 198.7 s of analysis time
against 36.4 s (5.5 times). The following table gives the user CPU time of
`signoff sim` for the function bench alone, with four such runs side by side
on 8 cores.

| Corner | Design build (CPU) | CI build (CPU) | Budget |
|---|---|---|---|
| typical | 183 s | 689 s | 180 s |
| slow_cold | 188 s | not run alone | 300 s |
| fast_hot | 190 s | not run alone | 300 s |

With the design build the typical transient exceeds its budget by 3 s (2 %);
a deck that differed only in its stop time (350 us against 338 us) took 161 s
with one other run beside it, so the figure moves by about 10 % with the load
of the machine. With the CI build no transient meets its budget. Most of the
time goes to the few hundred nanoseconds after each trigger edge, when the
sequencer lines, 18 level shifters and both loops settle at steps of about
10 ps. Each whole-sensor bench therefore has its own time-out in the sign-off
configuration (90 minutes for function and supply, 150 for start-up, 180 for
reading), against the 30 minutes that a run is otherwise given.

The whole sign-off run took 13 min 37 s of wall time on 8 cores with the
design build. A clean-clone CI run with an empty HOME and the CI build of
ngspice took 2481 s (41 min) on 8 cores, of which the sign-off run took
2454 s, and ended SIGNOFF OPEN with the same figures. Its longest runs took
10 minutes (function), 19 (supply, two transients side by side), 21
(start-up) and 30 (reading, two transients in series), because the command
benches start more ngspice processes than there are cores.
