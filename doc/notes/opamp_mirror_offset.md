# Unchopped mirror offset of the op-amps

## 1 Failure

With core units of two npn13G2 each and sixteen Q3 units, the untrimmed 27 C reading still spread with a sigma of 0.35 C over the 30 samples of the mismatch bench (typical, schematic core), against about 0.22 C expected from Q3 and the resistor ratio.

## 2 Cause

Scratch copies of the cells with the kit's mismatch switched off per instance (`mm_ok=0`), run through the same bench and seeds, located the rest. The following table gives the sigma that remained.

| Mismatch switched off in | Sigma (C) |
|---|---|
| none | 0.354 |
| Q3 | 0.179 |
| core, Q3 and resistors | 0.196 |
| core, Q3, resistors and both op-amps | 0.017 |

The folding chopper swaps the input pair and the folding sinks, but the PMOS mirror sits outside it. Its mismatch gave a static offset on OP1 of about 45 uV in the first samples (the mean of the two chopper states in the bench's loop error), and OP1's offset moves the reading by about 3.6 C/mV.

## 3 Fix

A mirror chopper (four PMOS switches between the mirror devices and the cascodes, driven by the same chopper lines) swaps the two mirror devices every period, so their mismatch changes sign with the rest. The diode stays on the left cascode, so the gain keeps its sign. With it and sixteen Q3 units the bench read sigma 0.205 C, mean - 3 sigma -0.580 C and mean + 3 sigma +0.652 C over the 30 samples (typical, extracted core and resistors, `signoff sim` of the mismatch bench).
