# vdd_core detector and held shifters

## 1 Design

The 24 level shifters cannot flip their latches until vdd_core is high enough for an sg13_hv input device, driven from the core rail, to overcome the latch's p-device load. Below that level every sequencer line would rest at the shifter's leakage default, low, which leaves the sensor in no state and lets the unit array draw about 4.7 mA. The detector `core_detect` runs on vdd and holds the shifters until vdd_core is above the flip level at that corner, with hysteresis, so that a slow ramp or a sag of vdd_core cannot leave the lines in no state.

The detector compares a replica of a shifter's input device, gated by vdd_core, against a replica of its load. The load is a long p-device (0.6/133 um) with its gate on vss, as the shifter's own load has when the latch is in its default. The input device is copied by a string of 20 n-devices of 0.5/0.45 um, the input device's own length, because a single long device did not track the shifter over process and temperature. The string carries about 1/66 of the shifter's flip current, so the detector draws 0.23 to 0.63 uA while vdd_core is present and leakage only while it is absent. Once released, a switch shorts the lowest two devices of the string, which gives 19 to 27 mV of hysteresis. A long first stage and a starved second stage drive `hold`, and a third stage drives `hold_b`.

The following table gives the ports of `core_detect`.

| Port | Direction | Function |
|---|---|---|
| vdd_core | input | core rail, gate of the replica string |
| hold | output | high while vdd_core is below the release level, to the force inputs of the shifters |
| hold_b | output | complement of hold, to the enable inputs of the shifters |
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |

Each `level_up` gained three inputs. `force_high` pulls the latch node n1 low and `force_low` pulls n2 low, each with a minimum n-device under full vdd gate drive, at least four times stronger than the latch load. `enable` drives a tail switch of 8 um under both input devices, so that a held latch never fights an input device. The tail switch raises the flip level by 8 mV at most and the propagation delay into 150 fF by up to 0.11 ns (1.51 ns against 1.44 ns for the rising output at slow_cold). In `piazza_therm` line 0 of both copies takes `force_high` and every other state line, both chop lines and the six trim pins take `force_low`, so the held sensor runs in state 0, unchopped, at trim code 0. The leakage default of `level_up` is unchanged. It still sets the lines until the detector's outputs become valid, which at typical took until vdd reached about 1.6 V on a 20 us ramp and 2.5 V on a 5 us ramp, because the long load charges the sense node slowly. Until then the sensor drew at most 1.2 uA and 5.2 uA.

## 2 Flip level of a shifter

The flip level was measured on `level_up` alone in a hand-run ngspice testbench that is not part of the project. vdd_core ramped at 1 mV/us with `in` tied to it and each output loaded with 150 fF, starting from the leakage default (out low). The flip level is the vdd_core at which `out` crosses vdd/2. The opposite flip, from out high with `in` low, came at least 77 mV lower at every point tried and is not the limit. The following table gives the set flip level before and after the tail switch was added.

| Process, vdd, temperature | Before (V) | After (V) |
|---|---|---|
| tt, 3.3 V, 27 C (typical) | 0.881 | 0.887 |
| ss, 3.0 V, -40 C (slow_cold) | 0.926 | 0.931 |
| ff, 3.6 V, 125 C (fast_hot) | 0.810 | 0.817 |
| ss, 3.6 V, -40 C | 0.972 | 0.979 |
| ss, 3.6 V, 27 C | 0.963 | 0.970 |
| ss, 3.6 V, 125 C | 0.925 | 0.932 |
| ss, 3.0 V, 27 C | 0.913 | 0.918 |
| ss, 3.0 V, 125 C | 0.869 | 0.875 |
| sf, 3.6 V, -40 C | 0.963 | 0.971 |
| ff, 3.0 V, -40 C | 0.806 | 0.811 |

The highest flip level, 0.979 V, is at ss with 3.6 V and -40 C, which leaves about 100 mV below the lowest rail of 1.08 V. With the kit's mismatch libraries, 120 shifters at each of ss 3.6 V -40 C, slow_cold and ff 3.0 V -40 C gave a flip-level sigma of 8.3, 8.2 and 8.6 mV.

## 3 Thresholds

The thresholds were measured on the detector alone in a hand-run testbench, with vdd_core ramped from 0.7 V to 1.15 V and back at 1 mV/us, 250 fF on `hold_b` and 25 fF on `hold` in addition to the cell's wire loads. The margin is the re-assert level less the flip level of section 2, and the headroom is 1.08 V less the release level. The following table gives the results at the sign-off corners and at the points where a margin is smallest.

| Process, vdd, temperature | Release (V) | Re-assert (V) | Hysteresis (mV) | Margin (mV) | Headroom (mV) | Current (uA) |
|---|---|---|---|---|---|---|
| typical | 0.952 | 0.929 | 23 | 42 | 128 | 0.40 |
| slow_cold | 0.999 | 0.980 | 20 | 49 | 81 | 0.37 |
| fast_hot | 0.874 | 0.850 | 24 | 33 | 206 | 0.40 |
| ss, 3.6 V, -40 C | 1.058 | 1.037 | 21 | 58 | 22 | 0.56 |
| ss, 3.6 V, 27 C | 1.053 | 1.029 | 24 | 59 | 27 | 0.46 |
| ff, 3.0 V, -40 C | 0.860 | 0.841 | 19 | 30 | 220 | 0.43 |
| ff, 3.6 V, -40 C | 0.916 | 0.896 | 20 | 33 | 164 | 0.63 |
| ss, 3.0 V, 125 C | 0.942 | 0.915 | 26 | 40 | 138 | 0.23 |

Over 17 points of process (tt, ss, ff, sf, fs), vdd (3.0, 3.3, 3.6 V) and temperature (-40, 27, 125 C) the release level lay 49 to 83 mV above the flip level, the margin was at least 30 mV and the headroom at least 22 mV. With vdd_core absent the detector drew 0.07 to 0.8 nA at the three sign-off corners. At each threshold crossing of the 1 mV/us ramp its current averaged over 1 us rose to 2.6 to 8.3 uA, at the five points where this was taken, for about a microsecond. With the kit's mismatch libraries, 48 detectors at each of ff 3.0 V -40 C, fast_hot and ss 3.6 V -40 C gave a sigma of 3.2 to 3.4 mV on both levels, and the highest release level among them, at ss 3.6 V -40 C, was 1.069 V.

## 4 In the sensor

The core_absent testbench ramped vdd in 5 us with vdd_core at 0 V, holds vdd_core at 0.75 V from 52 us to 80 us and ramps it to the corner value by 130 us. The following table gives its figures (`signoff sim` of the core_absent bench, schematic).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| highest vdd current over 1 us, vdd_core at 0 V or 0.75 V (uA) | 65.7 | 47.8 | 110.7 |
| highest vdd current over 1 us during the ramp (uA) | 83.8 | 48.6 | 115.7 |
| vdd_core at the release (V) | 0.963 | 1.007 | 0.892 |
| reading over the first three whole periods after the ramp, error (C) | -0.043 | -0.477 | +1.633 |
| CPU time of the run (s) | 215 | 201 | 254 |

The release in the testbench comes 8 to 18 mV above the static level, because vdd_core ramps at 6.6 to 11 mV/us there. The sensor's first trigger edge comes 75 to 165 us after vdd arrives, while OP2 slews VGC down from the rail, so at typical and slow_cold the testbench's held phase covers the start of the loops but not a held oscillation. At fast_hot the held sensor starts to oscillate at 75 us and draws about 107 uA, as much as in operation, so the 120 uA limit leaves about 8 % there. A hand-run copy of the testbench at typical, with a 20 us vdd ramp and vdd_core left at 0.75 V until 450 us, oscillated from 129 us in state 0 at a duty cycle of 0.3674 (trim code 0), drew 78.7 uA on average over ten whole periods, and 83.8 uA at most over any 1 us.

With the planted fault, which leaves the force inputs undriven, the same testbench gave 5296 uA at typical, 4604 uA at slow_cold and 5538 uA at fast_hot. With a 20 us vdd ramp the run with the fault stopped at slow_cold on a timestep too small in the self-heating of the core units, before any figure. The 5 us ramp avoided that, and the clean design passed with either ramp on the schematic core. With the extracted core the clean design then stopped in the same way at slow_cold, 1.6 us into the 5 us ramp, in the sign-off run. With a 1 us ramp the clean design passed at the three corners (64.96, 46.79 and 108.49 uA at typical, slow_cold and fast_hot, `signoff sim` of the core_absent bench, extracted core) and the fault failed at all three (5228, 4540 and 5475 uA), so the testbench now ramps vdd in 1 us.

The following table gives the figures of the function and start-up testbenches before and after the detector was added (`signoff sim`, schematic).

| Figure | typical, before | typical, after | slow_cold, before | slow_cold, after |
|---|---|---|---|---|
| function error (C) | -0.0447 | -0.0454 | -0.4686 | -0.4703 |
| function supply current (uA) | 78.251 | 78.658 | 59.371 | 59.744 |
| start-up settling (us) | 14.120 | 14.055 | | 24.063 |
| start-up first reading error (C) | -0.0443 | -0.0449 | | -0.4698 |
| highest collector-emitter voltage (V) | 0.7133 | 0.7130 | | 0.7922 |

The start-up testbench at slow_cold was not run before the change. The function and start-up testbenches were not run at fast_hot.

## 5 Open points

The margin above the flip level is smallest at ff with 3.0 V and -40 C (30 mV, 3.2 sigma of the mismatch of one shifter and the detector together), and the headroom below 1.08 V is smallest at ss with 3.6 V and -40 C (22 mV, 6 sigma of the detector's mismatch). A wider window there needs a replica that tracks the shifter more closely than the present 34 mV spread of release level less flip level. Neither point is a sign-off corner. The detector has not been run with mismatch inside the whole sensor, nor on an extracted layout.

## 6 Design failures on the way

The first output chain had a first stage of 0.3/2 and 0.3/4 um and a second stage of 1.0/0.4 and 0.5/0.45 um, and the hysteresis switch followed `hold_b`. On the 1 mV/us ramp the first stage drew 3 to 5 uA for several microseconds, and its output passed slowly through the range where the second stage conducts. With the switch moved to the first stage output the supply current averaged over 1 us still reached 17.7 uA at fast_hot at a threshold crossing. The present 0.3/10 and 0.3/20 um first stage and 0.6/1 and 0.3/1 um second stage brought it to the 2.6 to 8.3 uA given in section 3.

In a hand run at ss with 3.0 V and 125 C the transient stopped with "timestep too small" on the sense node, which then had no capacitance but device junctions while the hysteresis snapped. A 10 fF wire-load estimate on sense removed it.

The whole-sensor operating point failed with the first forms of the detector; see the note on the operating point with the vdd_core detector.
