# Phase margin of the CTAT loop

## 1 Failure

The first run of the loop bench (double injection at OP2's output, typical, schematic) gave the CTAT loop 45.0 degrees at a crossover of 175 kHz, against 45 degrees required and 55 aimed at. The PTAT loop had 70.7 degrees.

## 2 Cause

The CTAT loop crosses over close to the distributed pole of R_BE and to OP2's own inner poles, which run at a quarter of OP1's bias. The 20 pF on VGC set the dominant pole but gave no phase back near the crossover.

## 3 Fix

A 20 kOhm rppd in series with the 20 pF puts a zero near 400 kHz, about twice the crossover. The loop bench then read 65.9, 69.1 and 64.6 degrees at typical, slow_cold and fast_hot, and 63.1 to 68.5 degrees at the three crossings (extracted core and resistors).
