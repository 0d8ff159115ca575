# Vectors lost between operating points

## 1 Failure

The first block testbench for the mismatch sigmas printed empty values for the
core units' VBE, with no ngspice error.

## 2 Cause

A vector made with `let` after an analysis belongs to that analysis's plot.
The next `op` starts a new plot, where the vector is not found, and `$&name`
then expands to nothing.

## 3 Fix

The testbench creates every result vector before its first analysis, in the
constant plot that every later plot sees, and fills it by index. The runner
refuses a figure line that holds no number.
