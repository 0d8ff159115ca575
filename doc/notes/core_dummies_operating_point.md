# Operating points with the drawn core's dummies

## 1 Failure

Once the mismatch bench simulated the extracted `bjt_core`, every one of its operating points went through dynamic gmin stepping. A sample took 83 s instead of 18 s, so the 30 samples would have cost about 40 CPU minutes. A DC sweep that stepped from state to state did no better, because each step failed the same way.

## 2 Cause

The extracted core holds the ring of 28 dummy npn13G2, each with every terminal on vss. ngspice starts every VBIC junction at its critical voltage. From there the operating point of a device that carries no current does not converge, and in a small deck one such device, tied in any way that leaves it without current, was enough to force gmin stepping. Setting the device's `off` flag, which starts its junctions at zero, removed it.

## 3 Fix

The mismatch bench became a command bench, which renders the DC deck and starts every npn13G2 of `bjt_core` whose terminals share one net `off` after each reset. The schematic has none. A sample then takes about 18 s again and reads the same to 0.0003 C. The loop bench, with two operating points a corner, keeps the gmin stepping.
