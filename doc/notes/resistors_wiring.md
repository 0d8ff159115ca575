# Wiring of the resistors layout shifts alpha

## Symptom

The first layout of `resistors` drew its joins as 0.5 um Metal1 stubs and
0.5 um Metal2 tracks with one Via1 at each end. Its `resistors_alpha` row read
+0.000 % at every corner, because the sign-off extraction is capacitance only
and the extracted units equal the schematic's. The same layout extracted with
Magic's resistance ("rc", a configuration outside the project) read
alpha_error_pct = -0.19 % at typical, beyond the row's 0.1 %: R_PTAT
51.453 kOhm against 51.334 kOhm.

## Cause

R_PTAT is 51 kOhm, so 0.1 % of it is 51 Ohm. Its four units sit eight columns
apart for the common centroid, and each link between them went through two
single vias (9 Ohm each, typical) and about 32 um of 0.5 um Metal2: some
30 Ohm a link, about 120 Ohm in all. The same wiring is 0.03 % of R_BE, so it
does not cancel in the ratio.

## Fix

Stubs as wide as the rppd head (2.96 um), Metal2 tracks 2.5 um (R_BE) and
3 um (R_PTAT) wide, a Via1 array of 30 to 36 vias at each stub, and 1.2 um
Metal1 plates across the heads of neighbours. With "rc" the row reads
-0.0135 % (typical), -0.0121 % (slow_cold) and -0.0153 % (fast_hot):
R_PTAT +11 Ohm and R_BE +34 Ohm over the schematic. The committed row runs on
the "c" extraction and reads about -0.0001 %, so it stays blind to the wiring;
only an "rc" run shows it.
