# Readout, notes from its tests

## 1 Design

The readout finds the edges of `dcm_out` at the threshold halfway between its low and high levels, interpolating linearly between samples. Each level is the median of the samples on its side of the mid-range, so overshoot and slow edges do not move it. A period runs from one rising edge to the next. After the skipped time the first two whole periods are discarded and the next eight are used, because the first valid average covers whole periods 3 to 10 after rst_n rises (see the readout window note); a record with fewer than ten whole periods is refused. The mean supply current is integrated over exactly those eight periods and reported as -i(vsupply), because ngspice counts the current of a supply from vdd to ground as negative.

The record is the text that ngspice `wrdata FILE v(dcm_out) i(vsupply)` writes on this machine. It holds four columns per line (time, v(dcm_out), time, i(vsupply)) with no header. A line of vector names, as written under `set wr_vecnames`, is accepted as the first line only.

## 2 Test cases

The synthetic records are written by the generator script in the test cases folder. Their edges are trapezoids whose ramp corners are sample points, so linear interpolation recovers the intended 50 % times exactly. One further record is written by ngspice from a pulse source, to hold the readout to the real column layout. When this note was last revised, the pytest suite of the readout ran with 33 tests passed and none marked as an expected failure.

## 3 Design failures on the way

The first ngspice record used a pulse with 10 ns edges, a 0.5 us print step and a 20 us period. ngspice stepped over the corners of some edges of this linear source, so the sampled 50 % point moved by up to half an edge. The readout then reported per-period readings of 26.9 to 27.4 C for a pulse whose true reading is 27.4 C. The record was rewritten with 2 us edges, which are sampled several times each. A testbench of the transistor circuit must likewise keep its step at the edges of `dcm_out` short against 0.0125 % of the period (about 4 ns at 30 us), which is what 0.1 C of one period reading corresponds to.
