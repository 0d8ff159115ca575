# Ripple and the time step

## 1 Failure

With a 50 mV sine on vdd, whole-sensor transients stopped with "timestep too
small", naming an npn13G2 of the core. At 1.1 MHz and typical the first cut of
the disturbance runs stopped at a falling edge of trig, and the row's run was
given reltol = 5e-5 while its clean reference ran at 1e-4, so its shift held
the tolerance's own effect. Later runs of the function testbench at typical
(reltol = 1e-4, largest step 100 ns, schematic with the extracted core and
resistors) stopped at 943 kHz and 1.1 MHz with the gmin-stepping operating
point, and at 0.8, 0.9, 1.0, 1.1 and 1.2 MHz (all five) with the start
testbench of the design note on the whole-sensor operating point.

## 2 Cause

In the four stops whose waveforms were recorded, C_T was 2.58 to 2.61 V,
near the upper threshold, trig was still high and no line was switching, and
in the one record that held it, over_b had just begun to leave vdd. The steps before each stop were 53 to 100 ns,
so a 1 MHz ripple was sampled about ten times a period. From that point every
shorter step failed as well, down to 1e-19 s. The first failed iteration put
NaN into the solution ("The temperature limiting function received NaN" in
the log), and with `set ngdebug` every retry reported every node as NaN, so
the run could not recover once the NaN had occurred. The npn13G2 that the log
names is only the first device whose convergence test runs. The mechanism
inside the solver was not traced further.

The following variants were run from the start testbench at typical, each
once, on the stop at 0.8 MHz (32.95 us) with self-heating off in every
npn13G2 of the core, to 33.1 us.

| Variant | Result |
|---|---|
| reference, self-heating off | stops at 32.95 us |
| abstol = 1e-11, vntol = 1e-5, gmin = 1e-15 | stop within 4 ns of it |
| abstol = 1e-13, chgtol = 1e-16, no rshunt, trapezoidal rule | pass 33.1 us |
| reltol = 5e-5 | passes 33.1 us |

A pass at one instant shows little, because any change moves the whole
trajectory. The variants were therefore also run at 0.8, 0.9, 1.0, 1.1 and
1.2 MHz (self-heating at the kit's default), as follows.

| Variant | Run to | Stopped |
|---|---|---|
| reference (reltol 1e-4, step 100 ns), extracted core | end of run | 5 of 5 |
| the same, self-heating off in every npn13G2 of the core | end of run | 5 of 5 |
| schematic core | end of run | 5 of 5 |
| no rshunt | end of run | 5 of 5 |
| abstol = 1e-13 | end of run | 2 of 2 run |
| every rppd of the cells an ideal resistor (rz2 kept), schematic core | 70 us | 3 of 5 |
| trapezoidal rule, schematic core | 70 us | 4 of 5 |
| largest step 50 ns, schematic core | 70 us | 0 of 5 |
| reltol = 5e-5, schematic core | 70 us | 0 of 5 |
| reltol = 2e-4, largest step 50 ns, extracted core, with 943 kHz and 2 MHz | 70 us | 0 of 7 |

Looser tolerances stopped even without ripple: reltol = 3e-4 at 91 us and
1e-3 at 22 us, both with a 50 ns step (extracted core, typical, one run
each).

A second mode of the same stop appeared once the step was 50 ns: the
start-up testbench at slow_cold stopped at 26.4 us, during the supply ramp
(vdd near 0.79 V) while the trigger's latch was resolving. It was run to 35 us
with the ramp's end moved from 98 to 105 us in eight steps (one run each,
step 50 ns unless given).

| Setting | Stopped |
|---|---|
| step 100 ns, rshunt 1e12 | 1 of 8 |
| rshunt 1e12 | 4 of 8 |
| rshunt 1e12, self-heating off in every npn13G2 | 1 of 8 |
| rshunt 1e12, maxord = 2 | 4 of 8 |
| no rshunt | 2 of 8 |
| rshunt 1e13 | 3 of 8 |
| rshunt 1e15 | 3 of 8 |
| rshunt 1e12, KLU solver | 0 of 8 |

The whole start-up run at slow_cold (one run each) stopped at 26.4 us with
rshunt 1e12 and the sparse solver, and finished in 352 s of analysis time
with KLU, against 297 s with KLU at a 100 ns step. With rshunt 1e15 it had
not finished after 50 minutes, and the core-rail ramp testbench's operating
point failed at slow_cold. KLU does not help the ripple mode: at a 100 ns
step the function testbench with KLU stopped at all five frequencies from
0.8 to 1.2 MHz at typical (extracted core), at 800 kHz at the same instant
as with the sparse solver. At a 50 ns step with KLU it finished at all eight frequencies from 0.7
to 1.4 MHz in steps of 0.1 MHz (typical, extracted core, one run each).

Why a NaN is never left behind was read in ngspice's source (`dctran.c`,
`osdiload.c`): a rejected step is retried from the last iterate in the
solution vector, and the kit's OSDI models (PSP and rppd) evaluate that
vector directly, while ngspice's own devices predict their junction voltages
from their states. What produces the first NaN was not found. That KLU clears
the supply-ramp mode suggests a nearly singular matrix there, which the
sparse solver's pivoting turns into a NaN.

## 3 Fix

Every whole-sensor transient (function, start-up, core_absent, core_sag and
core_droop testbenches) takes a largest step of 50 ns instead of 100 ns, at
the sign-off's reltol = 1e-4 and rshunt = 1e12, and the start-up testbench
solves its matrix with KLU. No run has a tolerance of its own. KLU was first
set for every bench of the sensor, and a sign-off run of ae63ad1 showed why
it cannot serve them all: ngspice's noise analysis refuses it (model bench),
and the operating points of the loop testbench at typical and of the start
testbench at two runs (reading at -40 C, typical; supply at 3.0 V, fast_hot)
failed with it. Looser tolerances were not cheaper: reltol = 2e-4 stopped 4 of the 16
runs of the ripple sweep (at a 50 ns step and the sparse solver), and 3e-4
and 1e-3 stopped clean runs.

## 4 Results

With the fix, `make ripple_sweep` of revision 59d99c9 finished all eighteen
runs, as it had on ae63ad1 with KLU in every run: the clean run and 50 mV at eight frequencies from 10 kHz to 2 MHz, at
typical and at slow_cold. The largest shift was +0.047 C (206 kHz,
slow_cold) and the widest per-period spread 0.124 C (45 kHz, slow_cold); the
datasheet gives every figure. The function testbench's clean readings of
`make disturbances` on the same revision agree with the sign-off run of
b8e4fdc (largest step 100 ns, sparse solver) as follows.

| Corner | b8e4fdc (C) | ae63ad1 (C) |
|---|---|---|
| typical | -0.0359 | -0.0362 |
| slow_cold | -0.4442 | -0.4443 |
| fast_hot | +1.6449 | +1.6446 |
