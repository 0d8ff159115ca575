# Mismatch bench: operating point of every phase

## 1 Failure

With the states decoded correctly, every one of the sixteen operating points of `benches/mismatch.sp` still needed dynamic gmin stepping, about 4 s a phase and 70 s a sample. Newton failed from zero, from guesses on the loop nodes alone, and from the solution of the previous phase in a DC sweep through the phases. A sweep that ramped the gate lines from one state to the next in 32 steps stopped midway through a change of st_r.

## 2 Cause

A change of state gives two to four units of each group a new role, and their inner nodes (the drains of the C units, the dump nodes of the P, N and C units, the core collectors and bases) start far from their new values. From there Newton sent the C group's nodes to kilovolts and later to NaN. With every node started from the typical solution of the same phase, Newton converged directly, also with mismatch.

## 3 Fix

The testbench rebuilds the circuit for each phase (alterparam, then reset) and sets node guesses taken from the typical solution. Each unit's inner nodes take the value of the position it holds in that phase, counted from the state as in the source array, and the loop, op-amp and bias nodes take their common values. Reset keeps the mismatch of the sample, which the testbench confirms by solving phase 0 a second time at the end.

A result is printed only when every phase gave a new operating point, both loops are balanced within 5 mV, every current lies between 0.2 uA and 5 uA, and the repeated phase 0 agrees within 2e-4. Otherwise the run stops with an error.

The typical run takes about 16 s. Over the 30 mismatch samples the run took about 19 s of CPU time a sample, and 27 samples converged without any stepping. In the other three, two to twelve operating points fell back to dynamic gmin stepping and converged. The guesses follow the cells as they stand, so after a change to the unit sources, op-amps or bias they should be refreshed from a converged run.
