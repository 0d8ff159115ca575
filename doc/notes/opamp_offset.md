# opamp: offset sigma too close to its limit

## 1 Failure

The first cut had input devices of 300 um2 (w = 120 um, l = 2.5 um), folding sinks of three 10 um segments and a mirror of single 10 um devices. A hand-run mismatch run of 100 samples at typical gave an input-referred offset sigma of 0.45 mV with chop low and 0.46 mV with chop high, against the limit of 0.5 mV.

## 2 Cause

The input pair alone gives 0.37 mV (4.5 mV*um times the square root of 2, over the square root of 300 um2). The sinks added about 0.25 mV. In strong inversion their input-referred share does not depend on width and falls only with length. The mirror added about 0.1 mV.

## 3 Fix

The input devices were made 360 um2 (w = 150 um, l = 2.4 um), the sinks four 10 um segments and each mirror device two 10 um segments in series. The same 100-sample run then gave 0.35 mV and 0.34 mV. The part that changes sign with the chopper has a sigma of 0.34 mV, and the part that does not has 0.05 mV. A 30-sample mismatch run of the opamp bench under signoff sim gave 0.34 to 0.41 mV over its four instances.
