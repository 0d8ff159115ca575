# Parameter expressions in measurements of the control block

## 1 Failure

Every `meas` of the sequencer testbench that used `val={vdd/2}` failed with a syntax error, and none of the delays was measured.

## 2 Cause

Brace expressions are expanded when the netlist is read, but not in the lines of a control block, and `.param` values are not vectors there.

## 3 Fix

The thresholds are taken from the simulated supplies after the transient (`vdd` at the first point and `vdd_core` at the last) and substituted as `$&vh` and `$&vch`. The scalars are computed again after `linearize`, because the new plot does not carry them.

The testbench ran in no sign-off bench and has since been removed. The rule holds for every control block of the project.
