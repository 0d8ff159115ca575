* ------------------------------------------------------------------------------
*  trim_switch.spice    static switches across the R_BE trim segments
* ------------------------------------------------------------------------------

.subckt trim_switch tap6 tap5 tap4 tap3 tap2 tap1 short5 short4 short3 short2 short1 short0 vss

* A switch that is on shorts its segment (trim bit 0). All six sit within 25 mV
* of vss with a full vdd gate drive. Each is 35 Ohm at 27 C, so five on at mid
* code add 0.04 % to R_BE, and their drift over temperature and supply stays
* near the 0.02 % allowed.
xs5    tap6  short5 tap5  vss  sg13_hv_nmos w=40u l=0.45u ng=8
xs4    tap5  short4 tap4  vss  sg13_hv_nmos w=40u l=0.45u ng=8
xs3    tap4  short3 tap3  vss  sg13_hv_nmos w=40u l=0.45u ng=8
xs2    tap3  short2 tap2  vss  sg13_hv_nmos w=40u l=0.45u ng=8
xs1    tap2  short1 tap1  vss  sg13_hv_nmos w=40u l=0.45u ng=8
xs0    tap1  short0 vss   vss  sg13_hv_nmos w=40u l=0.45u ng=8

.ends trim_switch
