# Trim code one step off

## Symptom

At typical the reading bench chose code 29 and then read -0.11 C at 27 C, where
code 30 would have read about +0.08 C.

## Cause

The code was taken from a fixed 0.1875 C a step. Each trim switch that is on
adds about 35 Ohm, and moving from code 32 to 29 turns two switches into
segments and back, so the step from code 32 was 0.204 C on average.

## Fix

The script predicts the reading of every code from the series resistance of
the trim string, with segments for bits at 1 and 35 Ohm switches for bits at 0,
and picks the nearest.
