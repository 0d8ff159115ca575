* ------------------------------------------------------------------------------
*  level_up.spice    vdd_core to vdd shifter, complementary outputs
* ------------------------------------------------------------------------------

.subckt level_up in out out_b force_high force_low enable vdd_core vdd vss

* ------------------------------------------------------------------------------
*  Input complement on vdd_core
* ------------------------------------------------------------------------------
* Minimum core devices, because they load only the gate of xn_reset.
xn_inv   in_b in vss      vss      sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_inv   in_b in vdd_core vdd_core sg13_lv_pmos w=1.0u  l=0.13u ng=1

* ------------------------------------------------------------------------------
*  Latch
* ------------------------------------------------------------------------------
* The input devices see only a core-level gate swing. At 1.08 V, ss and -40 C
* they still give about 37 uA/um, so 2 um pulls its node below 0.1 V against a
* long load device (about 30 uA at 3.0 V) and the latch flips.
xn_set   n1   in   tail vss sg13_hv_nmos w=2.0u  l=0.45u ng=1
xn_reset n2   in_b tail vss sg13_hv_nmos w=2.0u  l=0.45u ng=1
xp_set   n1   n2   vdd  vdd sg13_hv_pmos w=0.3u  l=1.0u  ng=1
xp_reset n2   n1   vdd  vdd sg13_hv_pmos w=0.3u  l=1.0u  ng=1

* The input devices share one tail switch, which is off while the detector
* holds. A forced state then never fights an input device, whose gate may sit
* anywhere below the release level. Wide so that its drop raises the flip level
* by 8 mV at most and the delay by about 0.1 ns.
xn_tail  tail enable vss vss sg13_hv_nmos w=8.0u  l=0.45u ng=1

* ------------------------------------------------------------------------------
*  Default with vdd_core absent
* ------------------------------------------------------------------------------
* Both input devices are off when vdd_core is absent, so the latch alone would
* keep any state. The off p-device on n1 leaks at least seven times more than
* xn_set and xn_force_high together at every corner, which leaves n1 high as
* the only operating point, and xn_hold then holds n2 low. Only leakage flows
* through them, and xn_hold is minimum size because it has only leakage to
* beat. The detector overrides this default once vdd has passed 1.6 to 2.5 V,
* depending on the speed of its ramp.
xp_tilt  n1   vdd  vdd vdd sg13_hv_pmos w=20u   l=0.4u  ng=4
xn_hold  n2   n1   vss vss sg13_hv_nmos w=0.3u  l=0.45u ng=1

* ------------------------------------------------------------------------------
*  Forced state
* ------------------------------------------------------------------------------
* Full vdd gate drive against a load device of 0.3/1.0 um, at least four times
* stronger at every corner, so minimum size keeps the latch nodes light.
xn_force_high n1 force_high vss vss sg13_hv_nmos w=0.3u  l=0.45u ng=1
xn_force_low  n2 force_low  vss vss sg13_hv_nmos w=0.3u  l=0.45u ng=1

* ------------------------------------------------------------------------------
*  Output drivers
* ------------------------------------------------------------------------------
* Sized for 150 fF (eight switch gates and wire) within a few ns at slow_cold.
xn_out   out   n1  vss vss sg13_hv_nmos w=1.0u  l=0.45u ng=1
xp_out   out   n1  vdd vdd sg13_hv_pmos w=2.0u  l=0.4u  ng=1
xn_outb  out_b n2  vss vss sg13_hv_nmos w=1.0u  l=0.45u ng=1
xp_outb  out_b n2  vdd vdd sg13_hv_pmos w=2.0u  l=0.4u  ng=1

.ends level_up
