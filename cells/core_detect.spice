* ------------------------------------------------------------------------------
*  core_detect.spice    vdd_core detector that holds the level shifters
* ------------------------------------------------------------------------------

.subckt core_detect vdd_core hold hold_b vdd vss

* ------------------------------------------------------------------------------
*  Replica of a shifter input against its load
* ------------------------------------------------------------------------------
* The load is a long copy of the shifter's 0.3/1.0 um p-device at 1/66 of its
* current, and the input device is copied by a string of 20 devices of its own
* length. A single long n-device tracked the shifter poorly, its offset from
* the flip level moving by 180 mV over process, temperature and vdd. The
* string keeps the release level 49 to 83 mV above the flip level, and the
* branch draws 0.23 to 0.63 uA while vdd_core is present.
xp_load      sense    vss      vdd      vdd      sg13_hv_pmos  w=0.6u  l=133u

* A longer string of narrower devices tracks no better and defeats ngspice's
* gmin stepping at slow_cold, which the whole sensor needs.
xn_string1    sense    vdd_core string1  vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string2    string1  vdd_core string2  vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string3    string2  vdd_core string3  vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string4    string3  vdd_core string4  vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string5    string4  vdd_core string5  vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string6    string5  vdd_core string6  vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string7    string6  vdd_core string7  vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string8    string7  vdd_core string8  vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string9    string8  vdd_core string9  vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string10   string9  vdd_core string10 vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string11   string10 vdd_core string11 vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string12   string11 vdd_core string12 vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string13   string12 vdd_core string13 vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string14   string13 vdd_core string14 vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string15   string14 vdd_core string15 vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string16   string15 vdd_core string16 vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string17   string16 vdd_core string17 vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string18   string17 vdd_core string18 vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string19   string18 vdd_core string19 vss      sg13_hv_nmos  w=0.5u  l=0.45u
xn_string20   string19 vdd_core vss      vss      sg13_hv_nmos  w=0.5u  l=0.45u

* ------------------------------------------------------------------------------
*  Hysteresis
* ------------------------------------------------------------------------------
* Once released, the switch shorts the lowest two devices of the string, so
* the detector asserts again 19 to 27 mV below its release level. Its drop at
* the branch current is below 1 mV.
xn_short     string18 first    vss      vss      sg13_hv_nmos  w=0.5u  l=0.45u

* ------------------------------------------------------------------------------
*  Output buffers
* ------------------------------------------------------------------------------
* Long first stage, so that its crowbar current stays near 1 uA while sense
* moves slowly with vdd_core
xp_first     first    sense    vdd      vdd      sg13_hv_pmos  w=0.3u  l=10u
xn_first     first    sense    vss      vss      sg13_hv_nmos  w=0.3u  l=20u

* 1 um lengths limit the crowbar current while first snaps, and still drive
* 24 minimum force gates
xp_hold      hold     first    vdd      vdd      sg13_hv_pmos  w=0.6u  l=1u
xn_hold      hold     first    vss      vss      sg13_hv_nmos  w=0.3u  l=1u

* 24 tail switches of 8 um within a few ns at slow_cold
xp_hold_b    hold_b   hold     vdd      vdd      sg13_hv_pmos  w=4u    l=0.4u
xn_hold_b    hold_b   hold     vss      vss      sg13_hv_nmos  w=2u    l=0.45u

* ------------------------------------------------------------------------------
*  Estimated wire loads
* ------------------------------------------------------------------------------
* The capacitance on sense also keeps the simulator's step finite while the
* hysteresis snaps.
cw_sense     sense    vss      10f
cw_hold      hold     vss      50f
cw_hold_b    hold_b   vss      50f

.ends core_detect
