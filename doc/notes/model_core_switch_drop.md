# Model read 0.26 C low without the core switches

## 1 Failure

The first cut of the model read 26.64 C at 27 C, typical, code 32, against
26.97 C from the whole-sensor transient and 26.92 C from the DC testbench over
the eight states (no mismatch).

## 2 Cause

The core's block testbench fed each core unit at its own ports, so the model's
dVBE left out the base switches. In the sensor, lines A and B are
diode-connected at line level and OP1 senses the lines. The base current of
unit A flows through one long base switch, while the seven B units share
theirs through seven switches in parallel, so the sensed dVBE is larger than
the transistors' own by the difference of the two drops.

## 3 Fix

The core testbench (`benches/model/core.sp`) now holds the core switches in
state 0 and feeds lines A and B, so the model takes VBE where OP1 senses it.
The model then read 26.905 C, and the agreement with the transient was
0.063 C (typical, scratch run).
