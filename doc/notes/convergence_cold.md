# Operating point fails at -40 C

## Symptom

The whole-sensor operating point converged at 27 C and 125 C but failed at
-40 C, with every node voltage NaN after gmin stepping, source stepping and the
transient operating point. The simulator named npn13G2 unit 0 as the device in
trouble. It failed with the typical transistor models at -40 C as well, and
passed with the slow models at 27 C, so the cause was temperature, not process.

## Cause

At -40 C the off-state leakage of the sg13_hv switches falls to the order of
1e-20 A. The inner nodes of the series dump switches and of off transmission
gates are then held by nothing the solver can see, and the matrix becomes
singular during the first iterations.

## Fix

`rshunt=1e12` was added to the simulator options of every bench. It puts
1 pA/V from each node to ground, which is below a millionth of the smallest
bias current in the sensor (1 uA) and far below the leakage of the devices at
125 C. The operating point of the whole sensor then converges at -40 C after
dynamic gmin stepping.

## Later change

A shunt of 1e15 was tried against a stop of the start-up run at slow_cold
during the supply ramp. It stopped the operating point of the core-rail ramp
testbench at slow_cold and slowed the start-up run by more than five times,
so every bench keeps 1e12 (design note on ripple and the time step).
