# opamp bench: operating point failing with the input diodes

## 1 Failure

The operating point of the servoed op-amp failed at slow_cold and fast_hot (gmin and source stepping failed, then the transient operating point stopped with "timestep too small"). Under mismatch it failed in two of the first three samples. The model printed that its temperature limiting function had received NaN.

## 2 Cause

The npn13G2 diodes of the input networks carry the kit's default self-heating (selft = 1). Their thermal node stalls the stepping methods, as it does at zero current and at cold. With ideal input voltages in place of the diodes the same op-amp converged at every corner.

## 3 Fix

The bench turns self-heating off in its own diodes (selft = 0) and keeps the servo gain at 1. A unit dissipates under 2 uW, which heats it by about 0.02 K and moves VBE by tens of microvolts. The operating point then converges directly at typical, slow_cold, fast_hot and eight crossings of process, supply and temperature, and in 100 of 100 mismatch samples. The cell is unchanged.
