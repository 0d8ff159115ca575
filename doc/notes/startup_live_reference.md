# Live reference of the start-up bench from its own operating point

## Symptom

The first attempt at a live value of I_PTAT for the start-up bench ran a
separate operating point in the same deck, with DC values on the supply and
reset sources. In `signoff sim` of the start-up bench at typical (schematic),
gmin stepping and source stepping both failed, ngspice fell back to its
transient operating point, and the voltage across R_PTAT came out as
-28 uV: the zero-current state.

## Cause

A standalone operating point does not apply `.ic`, so C_T has no defined DC
value. The trigger latch and C_T then form an oscillator with no stable
operating point, and the solver settles wherever the fallback leaves it. The
function bench avoids this by holding C_T at 0.5 V with `.ic` in the
transient's own operating point.

## Fix

The live value is taken from the same transient instead: the mean voltage
across R_PTAT over the first valid eight periods after reset is released,
while the sensor runs. It is checked against n*VT*ln 7 within 5 %, and the
bench fails when those periods do not occur. The held
state-0 value lay 0.08 % to 0.31 % from this mean at the three corners, well
inside the 1 % band (records of the first cut's last sign-off run, schematic).
