* ------------------------------------------------------------------------------
*  stimulus.inc    static pins of the sensor in the benches
* ------------------------------------------------------------------------------

* Trim pins and rst_n as a tester drives them: vdd_core levels through 1 kOhm.
.subckt pins rst_n trim0 trim1 trim2 trim3 trim4 trim5 vdd_core vss code=32 reset=1
brst   rst_in vss v = {reset}*v(vdd_core)
rrst   rst_in rst_n 1k
bt0    t0 vss v = (floor({code}/1)  - 2*floor({code}/2))  * v(vdd_core)
bt1    t1 vss v = (floor({code}/2)  - 2*floor({code}/4))  * v(vdd_core)
bt2    t2 vss v = (floor({code}/4)  - 2*floor({code}/8))  * v(vdd_core)
bt3    t3 vss v = (floor({code}/8)  - 2*floor({code}/16)) * v(vdd_core)
bt4    t4 vss v = (floor({code}/16) - 2*floor({code}/32)) * v(vdd_core)
bt5    t5 vss v = (floor({code}/32) - 2*floor({code}/64)) * v(vdd_core)
rt0    t0 trim0 1k
rt1    t1 trim1 1k
rt2    t2 trim2 1k
rt3    t3 trim3 1k
rt4    t4 trim4 1k
rt5    t5 trim5 1k
.ends pins
