# Operating point lost with the vdd_core detector

## 1 Failure

With the first form of `core_detect` in the top netlist, the function testbench stopped before its transient. At typical (`signoff sim signoff/piazza_therm.toml function --corner typical`) dynamic gmin, true gmin and source stepping all failed, the transient operating point stopped with "timestep too small", and every node was NaN. That form used a string of 57 n-devices of 1.0/0.45 um, a 0.3/100 um load split in two, and a p-switch across the top part of the load for hysteresis. With the p-switch removed and a string of 30 devices of 0.5/0.45 um, typical passed, but the same failure followed at slow_cold.

## 2 Cause

The detector alone converged, but only after ngspice fell back to source stepping, and the whole sensor needs dynamic gmin stepping to converge, as it did before the detector was added. Hand runs of the detector alone with the direct Newton step skipped (`option noopiter`) showed two causes. The p-switch across part of the load defeated dynamic gmin stepping at typical. A string of 26 or more series devices against its long load defeated it at slow_cold and ss with 3.6 V and -40 C, whatever the load length, while 24 or fewer converged at every point tried. The detector's outputs played no part: with them left unconnected and the shifters tied to fixed levels, the whole sensor still failed at slow_cold.

## 3 Fix

The hysteresis now uses the n-switch on the string alone, and the string has 20 devices of 0.5/0.45 um against a 0.6/133 um load. Its release level tracks the flip level of a shifter as closely as the longer strings did, and the branch draws about 1.5 times the current of the 30-device string. In `signoff sim` of the function bench at typical and slow_cold (schematic) the operating point then converged through dynamic gmin stepping, and both runs passed.

The reading and supply benches run the same netlist at other temperatures and supplies. A hand-run copy of the function testbench, stopped just after its operating point, converged at the twelve other points that those benches use (each corner's process at -40, 27 and 125 C on its own vdd, and at 27 C on 3.0 V and 3.6 V), with the detector released and line 0 high at each. The reading and supply benches themselves were not run.
