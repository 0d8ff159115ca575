# Comparisons in the control block of the sequencer testbench

## 1 Failure

The first run of `benches/sequencer_check.sp` printed the analog values of the lines in place of 0 and 1, reported no one-hot error although every state read 0, and left files named `hv` and `0.6` in the run folder.

## 2 Cause

In an ngspice control block `>` and `<` redirect output, also inside `let`. A line such as `let r = rst_n[k] > 0.6` stored `rst_n[k]` and wrote it to a file named `0.6`.

## 3 Fix

The control block uses the word operators `gt`, `lt` and `ne`. The testbench was then checked by corrupting one entry of its expected sequence in a copy, which gave three state errors.

The testbench ran in no sign-off bench and has since been removed. The rule holds for every control block of the project.
