# opamp bench: output range sweep voiding the run

## 1 Failure

A sweep of the output level in 32 steps was first placed inside the bench. It took a minute a corner, and at fast_hot 8 of its steps near the upper rail failed their operating point. The ngspice errors of those steps would void the whole run, including the gain figures.

## 2 Cause

The failures came from the self-heating of the input diodes (see the note on the bench's convergence). Once that was fixed, a hand-run copy of the sweep converged at every step from 0.2 V to vdd - 0.1 V at typical, slow_cold and fast_hot. The bench would still lose its gain figures to any single failed step.

## 3 Fix

The bench measures the gain only at both ends of the gate-line range (vdd - 1.4 V and vdd - 0.7 V) as ptat_gain_db_low, ptat_gain_db_high and their CTAT counterparts. Each of those sweeps has its own stop frequency, so a sweep whose operating point failed leaves a stale frequency vector and prints no figure. The wide sweep is run by hand outside the bench.
