# Undefined state of level_up with vdd_core absent

## 1 Failure

The first form of `level_up` was a cross-coupled latch with two input devices, driven by `in` and by its complement on vdd_core. With vdd_core at 0 V, `in` at 0 V and the latch node `n1` started low, the operating point at fast_hot kept `out` at 3.6 V and `out_b` at 0 V. At slow_cold the same start happened to settle to the required state.

## 2 Cause

With vdd_core absent both input devices are off, so neither latch node has a driven path and the state is set by the start and by leakage. No static circuit can tell this case from a high input without a current or an enable from the vdd domain. A long pull-up on `n1` with its gate at vss was measured at 0.46 to 1.6 uA across the corners, which every high line would draw.

## 3 Fix

An off p-device (`xp_tilt`, gate at vdd, 20 um) was added on `n1`, and a minimum n-device (`xn_hold`, gate on `n1`) from `n2` to vss. The following table gives the off currents per micrometre that set the ratio between `xp_tilt` and the input device `xn_set` (2 um).

| Corner | HV n-device (A/um) | HV p-device (A/um) |
|---|---|---|
| typical | 1.4e-13 | 3.0e-13 |
| slow_cold | 3.4e-15 | 3.1e-15 |
| fast_hot | 2.1e-10 | 2.5e-10 |

The leakage into `n1` therefore exceeds the leakage out of it at least nine times, so `n1` high is the only operating point. From the same forced start the operating point gave `out` below 1 uV and `out_b` at vdd at typical, slow_cold and fast_hot, and also at ss with 125 C and ff with -40 C. A vdd ramp from 0 V over 1 us and over 100 us with vdd_core absent kept `out` below 7 mV at the three corners.

The added devices draw only leakage, about 3.5 nA for each high line at fast_hot. The default is reached at leakage speed when vdd_core is removed while `in` is high, which took 3 us at fast_hot and 5.3 ms at typical. It was not run at slow_cold, where the leakage is about a hundred times lower than at typical.
