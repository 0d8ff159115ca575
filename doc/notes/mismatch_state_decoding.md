# Mismatch bench: mixed states from the swept phase

## 1 Failure

The first runs of `benches/mismatch.sp` printed error_c = -2e6 C. In states 1 to 7 the charge operating point went through gmin stepping, source stepping and the transient operating point, and the charge currents came out negative or near zero.

## 2 Cause

The state lines were behavioural sources that decoded the phase with floor() from the solved voltage of a swept source. The linear solve can leave that node a few parts in 1e16 below the integer, so floor() returned the previous state. At phase 2, for example, st_r stayed at state 0, st_f moved to state 1 and trig went low. The charge operating points therefore solved a mix of two states with the discharge bus on C_T. Because the transient operating point was allowed as a last step, these runs still printed figures.

## 3 Fix

The phase is now an integer parameter, set for each operating point with alterparam, and every state line, chopper line and trigger line is a DC source computed from it. Each line sits exactly at 0 V or vdd. The transient operating point is switched off, so a phase that does not converge stops the run before any figure is printed.
