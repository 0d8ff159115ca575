# Runaway while vdd_core is absent

## 1 Failure

In a run at the typical corner in which vdd_core arrived at 150 us, 50 us after vdd had reached its final value, the sensor drew 4.7 mA from vdd until vdd_core came up. VGP sat at 0 V and VGC at 0.28 V, and line A had risen to 2.3 V. When vdd_core arrived, line A discharged into unit 0, whose collector reached 0.87 V, and I_PTAT settled within 5 us. The simulator did not stop. The start-up testbench, in which vdd_core arrives while vdd is still below 1 V, does not show the fault.

## 2 Cause

With vdd_core absent every sequencer line is low. All eight collectors then sit on line B and every unit source dumps, so line A carries neither a source nor a transistor and is charged by the leakage of the off switches. The inputs of both op-amps are no longer in a loop. OP1 sees line A above B' and drives VGP to 0 V, and OP2, with no current into R_BE, drives VGC low. Every unit source, the Q3 bias and the op-amp bias then run at full gate drive.

## 3 Fix

The fault lies outside the bias block. A clamp on VGP would limit only the PTAT side, because VGC is driven by OP2 alone. The shifters of st_r0 and st_f0 should instead default high when vdd_core is absent, with the tilt of the default latch reversed, so that the array rests in state 0, the reset state of the sequencer. Unit 0 then stays on line A with unit source 0 feeding it, one C unit feeds R_BE, and both loops stay closed through the whole supply sequence. This change has not been made or simulated.

## 4 Later finding

A shifter variant whose leakage tilt defaults high was tried for line 0 and
dropped. With vdd_core at 0 V for 40 us at typical, every default came out
inverted and the sensor drew 620 uA, because the simulator's `rshunt=1e12`
(1 pA/V from every node to ground, needed for the -40 C operating point) is
larger than the 27 C leakage that the tilt relies on. A default that holds
must not rest on leakage: one detector in the vdd domain (an NMOS gated by
vdd_core against a weak pull-up) can drive a clamp device in every shifter,
for about 0.3 uA while vdd_core is present. This stays open.
