# Slow start-up at slow_cold

## 1 Failure

At slow_cold the start-up testbench read a settling time of 53.6 us. I_PTAT stayed near 57 nA, about 7 % of its final value, for 30 us after the supply ramp had ended, and only then rose to its final value.

## 2 Cause

The start-up circuit released VGP far too early. Its weak pull-up delivers about 0.3 uA at every corner, and the sensing NMOS was eight times the size of the diode that carries the copy of I_P, so kick fell once I_P reached about 40 nA. OP1 takes its bias from the same line, so at that current it slewed the 3 pF on VGP very slowly.

## 3 Fix

The sensing NMOS was reduced to twice the diode (1 um by 2 um), which raises the release point to about 0.15 uA. This is still below a fifth of the lowest final I_P (0.77 uA at -40 C), so kick falls at every corner in operation. The settling time at slow_cold fell to 18.7 us.
