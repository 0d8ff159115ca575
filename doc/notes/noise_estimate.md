# Resolution estimate

## 1 Method

The resolution is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model benches give two inputs. The noise testbench holds the sensor in the charge phase of state 0 and runs .noise with the duty error dD = D(1 - D)(di_dis/I_dis - di_ch/I_ch) as its output, taken from the held charge and discharge currents in one run, so that the noise both loops share keeps its correlation. Two more runs give di_ch/I_ch and di_dis/I_dis alone. The trigger testbench gives the thresholds, the delays at the slews of C_T, the park voltage and the input noise of each threshold detector within its own bandwidth.

The estimate itself (resolution in the noise module) takes the dD density at the chopping frequency 1/(2 T) as a white floor over the eight-period boxcar. This is an assumption, because the held .noise is unchopped and keeps the 1/f noise that chopping moves out of band. The same spectrum weighted with the boxcar over its whole range is the pessimistic bound. Because C_T sees each current only in its own phase, the floor is also worked out with each current averaged over its own phase, and the larger floor enters the figure. The trigger noise enters through the charge balance of the period: noise at the upper threshold leaves the duty unchanged, and noise at the lower threshold cancels between adjacent periods except at the ends of a reading.

## 2 Results

The figures below come from one run of each model testbench per corner, with the schematic cells and the extracted core and resistors. The trigger testbench ramped its input at 0.167 V/us up and 0.1 V/us down at every corner. The resolution at slow_cold and fast_hot is given for comparison only, because the specification gives it at 27 C and the typical process.

| Figure | typical | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| charge current | 1.6766 | 1.7303 | 1.4800 | uA |
| discharge current | 1.0055 | 0.7089 | 1.4768 | uA |
| duty | 0.3749 | 0.2906 | 0.4995 | |
| dD density at 1 Hz | 2.29e-5 | 2.25e-5 | 2.15e-5 | 1/sqrt(Hz) |
| dD density at 1 kHz | 6.57e-7 | 6.55e-7 | 6.05e-7 | 1/sqrt(Hz) |
| dD density at 16.7 kHz | 3.72e-7 | 3.80e-7 | 3.40e-7 | 1/sqrt(Hz) |
| dD density at 1 MHz | 1.67e-7 | 1.65e-7 | 1.58e-7 | 1/sqrt(Hz) |
| upper threshold | 2.605 | 2.207 | 3.063 | V |
| lower threshold | 0.822 | 0.847 | 0.767 | V |
| delay, upper threshold to trig falling | 46.1 | 51.7 | 40.9 | ns |
| delay, lower threshold to trig rising | 47.4 | 43.9 | 51.7 | ns |
| park, mean over the ramps | 1.748 | 1.603 | 1.906 | V |
| input noise, upper / lower detector | 66 / 121 | 57 / 110 | 97 / 133 | uV rms |
| resolution, estimate | 18.5 | 18.1 | 18.1 | mK rms |
| resolution, pessimistic bound | 47.3 | 48.0 | 43.3 | mK rms |

At typical the floor of dD alone gives 13.9 mK and the floor with each current over its own phase 18.4 mK. The trigger adds 2.2 mK, or 13.9 mK if every edge's jitter is taken as independent. The discharge current is about four times noisier than the charge current, relative to its value, at the chopping frequency.
