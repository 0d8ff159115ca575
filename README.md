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

The top cell has the following ports.

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vdd_core | supply | 1.08 to 1.32 V | sequencer, level-shifter inputs, output |
| vss | ground | | ground and substrate |
| trim0 to trim5 | input | vdd_core | static R_BE trim, code 32 nominal, about 0.19 C a step |
| dcm_out | output | vdd_core | duty-cycle output, high while C_T charges |
| st_r0 to st_r7, chop_r, st_f0 to st_f7, chop_f | input | vdd_core | decoded sequencer state |
| rst_n | input | vdd_core | sequencer reset, asserted at once, released on trig |

## 3 Results

RESULTS_TABLE

## 4 Use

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

## 5 Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It runs the benches in `benches/` at the corners of
`signoff/piazza_therm.limits.toml` and holds each figure to its limit. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the open list `signoff/pending`, which is
not a sign-off. The project also uses ngspice 45 with the IHP SG13G2 models
under `$PDK_ROOT`, Verilator (through `ngspice vlnggen`), GNU make, and
Python 3.11 with numpy, scipy, matplotlib and pytest, which `.ci/run` installs.

## 6 Simulation time

SIMULATION_TIME
