# Trigger latch metastable at the operating point

## Symptom

The reading bench at the slow process, 3.0 V and 125 C ran for 293 us with
dcm_out stuck low and 152 uA from vdd. The timing capacitor sat on the park
voltage.

## Cause

The operating point was solved with C_T held at 1.0 V, inside the trigger
window, where the latch of the Schmitt trigger has two stable states and one
metastable one. The solver found the metastable one: both latch outputs near
mid-rail, the output buffers drawing crowbar current and every phase switch
half on, so C_T was tied to the park node inside the window and no detector
ever fired.

## Fix

The testbenches hold C_T at 0.5 V for the operating point, below the lower
threshold at every corner, where the latch's set input is active and the latch
has a single operating point. The first period then charges from 0.5 V and the
readout skips it.
