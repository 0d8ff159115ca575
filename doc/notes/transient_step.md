# Largest time step with the extracted core

## 1 Failure

With the largest step raised from 100 ns to 200 ns, the function bench at typical stopped at 12.6 us with "timestep too small" in an npn13G2 of the extracted core. Relaxing reltol to 1e-3 or 3e-4, or abstol to 1e-10, stopped it in the same way.

## 2 Cause

The core switches break before they make, so a unit that changes lines carries no current for a moment at each edge of trig, and the kit's self-heating VBIC is hard to solve at zero current.

## 3 Fix

None in the circuit. The benches kept a 100 ns step and reltol 1e-4 until
supply ripple stopped runs at that setting too. Every whole-sensor transient
now takes a largest step of 50 ns and reltol = 2e-4 (design note on ripple and
the time step).
