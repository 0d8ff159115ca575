# opamp bench: servo filter loading the output

## 1 Failure

The gain read 30 dB at 10 mHz and was flat up to a few hertz, with a correct operating point.

## 2 Cause

The servo's low-pass filter hung on the output directly. Its 1 MOhm resistor, returned to a 1e6 F capacitor that is a short at every frequency of the sweep, loaded the output with 1 MOhm. An earlier filter of 1e12 Ohm is comparable to the solver's gmin at the filter node, and with it the slow_cold operating point settled in a false state with the inverting input near -1.1 V.

## 3 Fix

A unity-gain controlled source now buffers the output into a 1 MOhm and 1e6 F filter (time constant 1e12 s). The output sees only the load capacitance, and the gain at 10 mHz matches the low-frequency plateau.
