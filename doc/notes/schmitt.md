# Schmitt trigger, first cut

## 1 Design

The trigger watches the timing capacitor C_T with two skewed, current-starved inverters and an SR latch. The upper detector is a strong PMOS against a long NMOS. It trips just below vdd - |Vtp|, so its threshold falls at low supply, at ss and at cold, where the charge path has the least compliance. The lower detector is an NMOS about thirteen times stronger than its long PMOS load. Its threshold sits well above Vtn and rises with vdd, which holds it above 0.7 V at fast_hot, where Vtn is 0.17 V below its typical value. The two outputs set and clear a NAND latch, and two buffer chains drive `trig` and `trig_b`. Every device is sg13_hv.

The park reference is a self-biased inverter of long devices whose switching point follows the window centre. Its current runs through two diodes that bias a push-pull pair of source followers at eight times that current. The followers hold `park` while the idle bus draws or pushes its unit current.

The cell has the following ports.

| Port | Direction | Function |
|---|---|---|
| in | input | C_T node |
| trig | output | high while C_T charges, low from the upper threshold to the lower one |
| trig_b | output | complement of trig |
| park | output | window centre, holds the idle current bus |
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |

## 2 Results

The figures below come from a hand-run ngspice testbench that is not part of the project. C_T is a 10 pF cap_cmim (w = l = 81.6 um), charged with 1.67 uA while trig is high and discharged with 1.0 uA while it is low. The bench current sources are switched by trig as ideal elements of the testbench only. Each output carries 100 fF. The idle bus is modelled as 1.0 uA drawn from park while trig is high and 1.67 uA pushed into it while trig is low. The static thresholds come from DC sweeps of in up and down, and the transient figures from the second whole period after 20 us. The transient ran at a 10 ns largest step with reltol = 1e-5, and gave the same figures at 4 ns and 5e-6.

The following table gives the results at the three sign-off corners (mos tt, ss, ff with cap typ, wcs, bcs).

| Figure | typical | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| upper threshold, static | 2.606 | 2.207 | 3.063 | V |
| lower threshold, static | 0.823 | 0.848 | 0.766 | V |
| window, static | 1.783 | 1.359 | 2.296 | V |
| peak of in | 2.613 | 2.215 | 3.070 | V |
| valley of in | 0.818 | 0.843 | 0.761 | V |
| vdd minus peak of in | 0.687 | 0.785 | 0.530 | V |
| period | 28.97 | 24.31 | 33.59 | us |
| t_H / period (ideal 0.374532) | 0.374533 | 0.374535 | 0.374533 | |
| delay, upper threshold to trig falling | 45 | 55 | 43 | ns |
| delay, lower threshold to trig rising | 50 | 48 | 48 | ns |
| trig and trig_b edges, 10 to 90 % | 0.38 to 0.54 | 0.38 to 0.61 | 0.41 to 0.53 | ns |
| mean supply current, park unloaded | 2.06 | 1.37 | 2.62 | uA |
| mean supply current, bus on park | 1.94 | 1.36 | 2.43 | uA |
| park, unloaded | 1.727 | 1.577 | 1.886 | V |
| park minus static window centre | +13 | +50 | -29 | mV |
| park shift, 1.0 / 1.7 uA drawn | -19 / -30 | -22 / -33 | -20 / -32 | mV |
| park shift, 1.0 / 1.7 uA pushed | +24 / +40 | +29 / +46 | +24 / +42 | mV |
| park section current, alone | 0.92 | 0.58 | 1.20 | uA |

The compliance margins are met at their corners. At slow_cold in stays 0.785 V below vdd against the 0.70 V that the charge path needs with its margin, and at fast_hot it stays 0.761 V above ground against 0.70 V. After a bus change park moves by up to 0.29 V, is back within 50 mV of its final value after 85 ns or less and within 10 mV after 0.56 us or less. The measured duty cycle equals the current ratio within 3e-6 at every corner, so the thresholds and delays drop out as expected.

The static thresholds were also found at other points, as the following table gives. They come from DC sweeps only.

| Process, temperature, vdd | Upper (V) | Lower (V) | vdd minus upper (V) | park minus centre (mV) |
|---|---|---|---|---|
| tt, 27 C, 3.0 V | 2.326 | 0.786 | 0.674 | +11 |
| tt, 27 C, 3.6 V | 2.885 | 0.857 | 0.715 | +14 |
| tt, -40 C, 3.3 V | 2.535 | 0.846 | 0.764 | +50 |
| tt, 125 C, 3.3 V | 2.732 | 0.763 | 0.568 | -19 |
| ss, 125 C, 3.0 V | 2.402 | 0.755 | 0.598 | -15 |
| ff, -40 C, 3.6 V | 2.868 | 0.839 | 0.732 | +41 |

## 3 Open points

The window at typical is 1.78 V, short of the 1.9 V aimed at. The lower threshold cannot come down further without falling below 0.70 V at fast_hot, and the upper threshold is already near vdd - |Vtp|. The period is about 29 us instead of 30 us.

At fast_hot, and at 125 C generally, the upper threshold leaves only 0.53 to 0.60 V to vdd. The charge path has not been simulated at those corners, so whether the cascoded PMOS source and its switch still deliver full current up to the peak of in is open.

The park reference follows the window centre with vdd within 5 mV/V at typical, and over the corners and temperature within +50 to -29 mV. No mismatch run was made on the cell. The park glitch after a bus change has not been simulated with the real bus and phase switches.

## 4 Design failures on the way

The first sizing used detector devices of 6 um by 2 um and 1 um by 5 um with 1 um latch devices. Its delays were 115 ns and 157 ns at typical, because the capacitance on the detector outputs and the low current of their long loads set the lag. Minimum latch devices, a short strong device in each detector and twice the load current brought the delays to 43 to 55 ns.

Those first delays and supply currents were taken at a 50 ns largest step with reltol = 1e-4. That step understated the delay by up to 40 ns and the supply current by 9 %, so every figure above was rerun at 10 ns with reltol = 1e-5.

The first park reference, with a 0.5 um by 80 um PMOS, sat 53 to 136 mV below the window centre and moved less than the centre with vdd. A 0.7 um PMOS brought it within the range given above.

A transient started with uic and reltol = 5e-6 stopped with a timestep too small on park_n. The testbench now starts from an operating point with in held by .ic.
