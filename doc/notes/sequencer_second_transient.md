# Stale d_cosim outputs in a second transient

## 1 Failure

In a deck that ran two transients in one ngspice process, st_r0 read 1.2 V at 5 us in the first run and 0 V at the same time in the second, with the sequencer held in reset in both. A `reset` before the second run gave the same result.

## 2 Cause

The interface code that ngspice compiles into the library keeps the last value of every output in static storage, and reports an output only when it differs from that value. The library stays loaded between runs, so a line that ends one run high and starts the next high is never reported, and d_cosim leaves it at its initial low.

## 3 Fix

Every deck that uses `sequencer_io` runs one transient with one instance per ngspice process. A bench that needs several runs (a trim search, a temperature list) must start a new process for each.
