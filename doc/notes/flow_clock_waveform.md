# Clock duty cycle lost after global routing

## 1 Failure

The first run of the stock flow on the sequencer timed the falling-edge bank (gray_f) against a falling edge of trig at 5000 ns, although the SDC gives trig a 10 us period with the falling edge at 3750 ns. The final SDC of the flow held `create_clock -period 10000` with no waveform, while the SDC after clock tree synthesis still held it.

## 2 Cause

The global routing step of the flow writes a reference SDC with a tightened clock period. To do so it creates the clock again with the new period and then once more with the old one, each time without a waveform. The session keeps that 50 % clock, so the SDC of every later step and the flow's own final report time both banks at a 50 % duty cycle.

## 3 Fix

A script run after global routing reads the committed SDC again and sets the clock propagated, so the routing and final steps keep the 37.5 % waveform. The final timing in `flow/run.py` reads the committed SDC itself rather than the flow's final SDC.
