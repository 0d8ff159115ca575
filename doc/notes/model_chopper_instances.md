# Op-amp offset sigmas taken from two instances

## 1 Failure

The model's 200 mismatch samples at typical gave an untrimmed sigma of 1.25 C
at 27 C, against 0.205 C from the transistor mismatch bench.

## 2 Cause

The block testbench with the kit's mismatch sections measured OP1 in chopper
state 0 on one instance and in state 1 on another, as the op-amp testbench's
rig places them. Half the sum of the two input errors, which the model takes
as the offset left after chopping, was then the mismatch of two different
op-amps (0.36 mV sigma), and OP1's residue moves the reading by about 3.6 C/mV.

## 3 Fix

The chopper lines of the rig are driven by voltage sources, and
`benches/model/spread.sp` runs a second operating point with every chopper
line inverted, so both states come from the same instance. The residue fell
to 1.5 uV sigma on OP1 and the model's untrimmed sigma to 0.19 C.
