# Whole-sensor operating point from a start of its own

## 1 Failure

The operating point of every whole-sensor testbench converged only through
ngspice's dynamic gmin stepping. Three versions of the detector's freeze, the
last with one extra inverter, lost it at slow_cold (design note on the
detector's freeze), so any change of a few devices could stop a bench before
the circuit was judged.

## 2 Cause

The function testbench was run at slow_cold with one solver method at a time
(`optran` with the transient fallback off, schematic with the extracted core
and resistors, one run each):

| Method | From zero | Drawn core's dummies started off |
|---|---|---|
| direct Newton | fails, nodes diverge to kilovolts | fails |
| dynamic gmin stepping | converges | converges |
| spice3 gmin stepping (10 steps) | fails | fails |
| source stepping (1 and 10 steps) | fails | fails |

Two causes were found.

- The drawn core holds 28 dummy npn13G2 with every terminal on vss. With them,
  direct Newton failed even when every one of the 755 nodes had a nodeset at
  the solution of the gmin-stepping run: no node moved between iterations,
  yet the iteration count ran out. Started `off`, as the DC testbenches
  already start them, the same run converged in direct Newton.
- From zero, or from the typical values that the DC testbenches type in,
  Newton has no usable start. The PSP and rppd models give no step
  limiting, so node voltages run away, and the circuit holds latches with
  two solutions (the 24 shifters, the trigger's NAND latch) and the PTAT
  loop's zero-current state, which source stepping walks into. The
  shifters alone, on held inputs, already cycle in direct Newton (two
  latches stay between their states). With the sensor's nodes at the exact
  solution, nodesets off by 0.16 V on the two nodes of the park reference
  were enough to fail at slow_cold.

## 3 Fix

Every whole-sensor testbench now starts from a start testbench,
`benches/start.sp`, that the same bench run solves first at the same corner,
temperature, supply and trim code. It holds the sensor's lines as the DC
testbenches do, in the state in which the whole sensor starts (state 0,
discharging, C_T 0.3 V below vdd), and places the trigger, the shifters with
the detector and the down-shifter beside it on the same nets, so the loop
through the sequencer is open and each block is solved on held inputs. Its
own operating point may use gmin and source stepping. The shifters' latches
and the trigger's latch get nodesets at the logic levels of their held
inputs, with which the start converged in direct Newton at typical. Its node voltages,
mapped by instance and net name, become nodesets of the whole-sensor
testbench (`benches/sensor_runs.py`), whose operating point then runs direct
Newton alone (`optran 1 0 0`) with the dummies started off, so a start that
no longer fits fails the bench instead of falling back to one stepping path.
The core-rail testbenches (`core_absent`, `core_sag`, `core_droop`) became
command benches for this and start with C_T above the window like the
function testbench. The start-up testbench starts from zero supplies and
needs no start.

## 4 Results

With the start, the function testbench's operating point converged in direct
Newton at typical, slow_cold and fast_hot: its logs hold no note of gmin or
source stepping, and the operating point has no other method to fall back
on. The start testbench itself converged in direct Newton at typical and
through dynamic gmin stepping at slow_cold and fast_hot, in 6 to 31 CPU-s.

A scratch copy with one extra inverter on the detector's output (a p- and an
n-device driven by `hold_b`, output unconnected) converged the same way at the
three corners, and its function bench at slow_cold read -0.4442 C, 58.74 uA
and a 1.1 MHz ripple shift of -0.0187 C, as the netlist without the inverter
did (`signoff sim`, schematic with the extracted core and resistors, largest
step 100 ns).

With the start alone, before the step of the design note on ripple and the
time step, the benches read as before at slow_cold (`signoff sim` of this
revision against the sign-off run of the revision before, same settings).

| Figure at slow_cold | Before | With the start |
|---|---|---|
| function reading error (C) | -0.4442 | -0.4442 |
| ripple_1100k shift (C) | -0.01864 | -0.01863 |
| core_absent current (uA) | 58.903 | 58.903 |
| core_absent reading error (C) | -0.4448 | -0.4444 |
| core_sag current (uA) | 63.944 | 63.95 |

The sign-off run of cad5172, with the start, the 50 ns step and KLU in the
start-up testbench, against that of b8e4fdc: every figure of the
specification's and the project's rows moved by less than 0.0015 of its unit
(C, uA, dB, us), and the trim codes stayed 32, 39 and 28. Only the start-up
settling time moved more, by +0.025, +0.002 and +0.044 us at typical,
slow_cold and fast_hot.
