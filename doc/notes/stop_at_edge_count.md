# Whole-sensor transients that stopped too early at a crossing

## 1 Failure

At the crossing of fast transistors and strong bipolars against high passives (ff, hbt bcs, res and cap wcs, 3.3 V), the reading bench failed in its -40 C run: the record held nine whole periods where the readout needs ten (`make crossings`, schematic with the extracted core and resistors).

## 2 Cause

Every whole-sensor transient stopped after 11.7 periods of an estimate fitted at the three sign-off corners, where the rppd and cmim corners move with the transistors'. At the crossing they move against each other, and the period was 39.6 us against an estimate of 36.0 us.

## 3 Fix

A 4-bit counter in the testbench (`benches/period_count.inc`) counts the rising edges of `dcm_out` after reset, and ngspice's `stop when` ends the run at the eleventh, or at the fourth after the ramp in the core_absent bench. The estimate now only sets a time limit of 15 periods. The typical function run read the same to 0.0001 C. The second run at the crossing held its ten periods.
