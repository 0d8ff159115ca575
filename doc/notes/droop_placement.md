# Droop placement after the new start

## 1 Failure

The core-rail droop testbench places its two droops of `vdd_core` at fixed
multiples of the predicted period, early in the charge of whole period 5 and
late in the discharge of whole period 9. After the whole-sensor testbenches
began with C_T above the window (revision b8e4fdc), the first partial period
became a discharge alone, and every whole period started about 0.23 periods
earlier. A run of revision 4b14d0d put the first droop 1.15 us into the
discharge of period 5 and the second early in the charge of period 10.

## 2 Fix

Whole period k now starts near (k - 0.13) predicted periods, so the droops
start at 4.95 and 9.6 predicted periods (`benches/core_droop.sp`). The run of
c45d7a3 at slow_cold placed them 2.3 us into the charge of period 5 and
14.8 us into the discharge of period 9, as intended.

## 3 Open

At 0.96 V the forcing left the rising copy with no line high for about 10 ns
in period 9, and `benches/core_droop_eval.py` has no per-state reading for
such an interval, so it refused every window of that run. The evaluation was
not changed in this revision, and the datasheet gives the figures of the
earlier run beside this one.
