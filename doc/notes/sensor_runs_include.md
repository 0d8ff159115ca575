# Reading bench ran without its sequencer

## Symptom

The first reading bench gave a per-period spread of exactly 0.00000 C at every
temperature, where the function bench gives about 0.02 C.

## Cause

The bench script wrote each deck with `.include` lines to the testbench files,
and the sequencer include names its d_cosim library under `$ROOT`, which only
sign-off fills in for plain decks. ngspice printed that it could not load the
library and went on with the state lines held in state 0, and the script's log
check did not know that message.

## Fix

The script now writes the project's includes into each deck with `$ROOT`
filled in, and treats 'failed to load' and 'cannot open' in an ngspice log as a
failed run.
