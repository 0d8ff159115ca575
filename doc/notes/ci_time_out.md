# Sign-off run failed in CI after 48 minutes

## Symptom

The CI run of the first whole-sensor revision ended SIGNOFF FAIL, with the
spec group failed, after 2868 s. The same revision ended SIGNOFF OPEN in
582 s and 753 s on clean clones here. The part of the CI output that was kept
lists the open rows and the verdict only, so it does not name the row that
failed.

## Cause

The ngspice 45 build that CI runs is not the build that sessions here run.
With the same deck, the same options and the same 13 108 Newton iterations over
4 452 time points (the first three periods of the function bench at typical),
the CI build took 198.7 s of analysis time (schematic, a hand-run copy of the
function bench's deck) and the build used while designing
36.4 s: 5.5 times as long, in device loading and in matrix factoring alike.
The whole typical function transient (`signoff sim` of the function bench,
schematic) took 689 s of CPU time with the CI build
(964 s of wall time) and 183 s with the design build, each with three other
runs beside it. In the CI run every core is busy, so one whole-sensor
transient there takes 12 to 17 minutes. The reading bench runs two transients
one after the other (the untrimmed run, then the three trimmed runs side by
side), and the start-up bench runs 250 us longer than the function bench, so
both come near or pass the default time-out of 30 minutes for one run, and a
run that times out fails. This is the likely cause; it was not confirmed from
the CI log.

## Fix

Each whole-sensor bench has its own time-out in the sign-off configuration:
90 minutes for function and supply, 150 for start-up and 180 for reading.
A clean-clone run here with the CI build on 8 cores then ended SIGNOFF OPEN in
2481 s; its reading runs took 1777 s to 1820 s each, just over the former
30-minute time-out, and its start-up runs up to 1250 s. Each time-out is at
least four times the longest run of its bench seen there. The
largest time step went from 50 ns to 100 ns, which cut the CPU time of the
typical transient by about 10 % and moved its reading by 0.0002 C.
