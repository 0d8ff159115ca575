* ------------------------------------------------------------------------------
*  level_down.spice    vdd to vdd_core shifter for trig
* ------------------------------------------------------------------------------

.subckt level_down in out vdd_core vdd vss

* ------------------------------------------------------------------------------
*  Input buffer on vdd
* ------------------------------------------------------------------------------
* The first stage switches near vdd/2, so the skew between edges does not
* depend on the slope of trig. Small, to load the Schmitt trigger output lightly.
xn_in    in_b  in    vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_in    in_b  in    vdd vdd sg13_hv_pmos w=1.5u l=0.4u  ng=1
xn_buf   in_d  in_b  vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1
xp_buf   in_d  in_b  vdd vdd sg13_hv_pmos w=3.0u l=0.4u  ng=1

* ------------------------------------------------------------------------------
*  Output stage on vdd_core
* ------------------------------------------------------------------------------
* Both devices are n-type with a full vdd gate drive. A p-device would see only
* vdd_core and give a slow rising edge at slow_cold. The pull-up ends in the
* linear region at vdd_core, so the high level reaches the rail and no current
* flows.
xn_up    vdd_core in_d out vss sg13_hv_nmos w=2.0u l=0.45u ng=1
xn_down  out      in_b vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1

.ends level_down
