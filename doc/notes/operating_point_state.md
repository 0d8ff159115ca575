# Sensor starts in no state after the operating point

## Symptom

The first whole-sensor transient stopped 6 ns after its start with 'Timestep
too small', naming npn13G2 unit 0. At that moment line A sat at 1.17 V and the
collector of unit 0 at 25 mV, so the transistor was deep in saturation.

## Cause

d_cosim drives all its outputs at 0 through the operating point and evaluates
the sequencer only after the first time step. The operating point was
therefore solved with no state line high: every unit source dumped, OP1's
inputs floated near 0 V and OP1 pulled VGP to 1 V. When state 0 arrived, a P
unit at about 100 uA was switched onto line A through a collector switch that
is meant for 1 uA.

## Fix

Line 0 of each state copy leaves the d_cosim wrapper inverted and passes an
inverting kit cell (sg13g2_inv_1) in the testbench, so the zeros that d_cosim
holds at the operating point read as state 0, which is also the reset state.
The silicon case with vdd_core absent keeps every line low, because the kit
cell has no supply then; that case is the start-up bench's.
