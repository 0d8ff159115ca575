# Freeze, deglitch and trim hold of the vdd_core detector, not built

## 1 Aim

After the first release the detector should never rewrite the trim lines, should freeze the shifters' latches first (tails off) and force state 0 only after a deglitch of about 1 us, and should keep asserting above the shifters' worst flip level plus their spread. The landed detector meets the last point (see the sag rows) but forces state 0, unchopped, and trim code 0 at once on every assertion, so the period in which a sag asserts it reads about 6 C low.

## 2 First attempt

A detector with separate `enable` and `hold` outputs: `enable` fell at once and froze the 18 state and chop latches, a 0.3/90 um p-device charged 120 fF so that `hold` forced state 0 about 1.04 to 1.09 us later, and `enable` was the NOR of the comparator and `hold`. A second, smaller detector forced the trim lines to code 0 only below about 0.6 V of vdd_core, and the trim shifters' tails stayed on above it. Levels of its own dip and ramp testbenches (schematic): flip level 0.887 / 0.931 / 0.817 V, assertion 0.929 / 0.980 / 0.850 V (typical / slow_cold / fast_hot), 20 to 24 mV of hysteresis, and in ten fixed-seed mismatch samples at slow_cold the assertion stayed 26 to 46 mV above the highest of the 24 flip levels. A frozen latch at fast_hot held its state for about 3.9 us, so the deglitch left a factor of 3.9.

It failed twice. The whole-sensor operating point at slow_cold no longer converged (function testbench, every gmin and source stepping method and the transient operating point). Between 0.6 V and the flip level a trim input at code 1 pulled its latch, forced to 0 below 0.6 V, only part way, so the output stages conducted and the sensor drew 158 uA at fast_hot with vdd_core at 0.75 V, against 120 uA.

## 3 Second attempt

Operating points alone, of the function testbench at slow_cold stopped after `op`, with the first attempt cut down step by step: without the trim detector, without the deglitch devices, with `hold` taken straight from the comparator, with `enable` the plain inverse of the comparator, and with the core's 28 dummies removed from the netlist. Every variant failed, and the landed detector with the same top-level wiring converged. The landed operating point itself converges only through dynamic gmin stepping, so even an extra inverter in the detector moves it off its path.

## 4 Third attempt

The same failing operating point with convergence aids: nodesets on `hold`, `enable` and both nodes of every shifter latch at their running values, gmin = 1e-10, rshunt = 1e10, itl1 = 400, gminsteps = 40, and the dummies started off. None converged.

## 5 State

The landed detector stays. Its freeze and deglitch, and trim lines kept through a sag, stand in `signoff/pending`. A whole-sensor operating point that converges without gmin stepping is what a new detector needs first. It now exists: every whole-sensor testbench starts from the nodesets of a start testbench and runs direct Newton, and a scratch copy with one extra inverter on the detector's output converged that way at the three corners (design note on the whole-sensor operating point). The freeze itself has not been rebuilt on it yet.
