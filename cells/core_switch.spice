* ------------------------------------------------------------------------------
*  core_switch.spice    collector and base switches of the core
* ------------------------------------------------------------------------------

.subckt core_switch c0 c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 b3 b4 b5 b6 b7 line_a line_b
+ st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7
+ st_r_b0 st_r_b1 st_r_b2 st_r_b3 st_r_b4 st_r_b5 st_r_b6 st_r_b7 vss

* Narrow long NMOS on a 3.3 V gate drive. The collector switch carries 1 uA at
* most (15 mV), the base switch only base current, and their off leakage into
* the other line at 125 C is the same in every state, which DEM cannot remove.

* ------------------------------------------------------------------------------
*  Unit 0
* ------------------------------------------------------------------------------
xca0   c0 st_r0   line_a vss   sg13_hv_nmos w=0.3u l=2u   $ collector to A
xba0   b0 st_r0   line_a vss   sg13_hv_nmos w=0.3u l=4u   $ base to A, base current only
xcb0   c0 st_r_b0 line_b vss   sg13_hv_nmos w=0.3u l=2u   $ collector to B
xbb0   b0 st_r_b0 line_b vss   sg13_hv_nmos w=0.3u l=4u   $ base to B

* ------------------------------------------------------------------------------
*  Unit 1
* ------------------------------------------------------------------------------
xca1   c1 st_r1   line_a vss   sg13_hv_nmos w=0.3u l=2u   $ collector to A
xba1   b1 st_r1   line_a vss   sg13_hv_nmos w=0.3u l=4u   $ base to A, base current only
xcb1   c1 st_r_b1 line_b vss   sg13_hv_nmos w=0.3u l=2u   $ collector to B
xbb1   b1 st_r_b1 line_b vss   sg13_hv_nmos w=0.3u l=4u   $ base to B

* ------------------------------------------------------------------------------
*  Unit 2
* ------------------------------------------------------------------------------
xca2   c2 st_r2   line_a vss   sg13_hv_nmos w=0.3u l=2u   $ collector to A
xba2   b2 st_r2   line_a vss   sg13_hv_nmos w=0.3u l=4u   $ base to A, base current only
xcb2   c2 st_r_b2 line_b vss   sg13_hv_nmos w=0.3u l=2u   $ collector to B
xbb2   b2 st_r_b2 line_b vss   sg13_hv_nmos w=0.3u l=4u   $ base to B

* ------------------------------------------------------------------------------
*  Unit 3
* ------------------------------------------------------------------------------
xca3   c3 st_r3   line_a vss   sg13_hv_nmos w=0.3u l=2u   $ collector to A
xba3   b3 st_r3   line_a vss   sg13_hv_nmos w=0.3u l=4u   $ base to A, base current only
xcb3   c3 st_r_b3 line_b vss   sg13_hv_nmos w=0.3u l=2u   $ collector to B
xbb3   b3 st_r_b3 line_b vss   sg13_hv_nmos w=0.3u l=4u   $ base to B

* ------------------------------------------------------------------------------
*  Unit 4
* ------------------------------------------------------------------------------
xca4   c4 st_r4   line_a vss   sg13_hv_nmos w=0.3u l=2u   $ collector to A
xba4   b4 st_r4   line_a vss   sg13_hv_nmos w=0.3u l=4u   $ base to A, base current only
xcb4   c4 st_r_b4 line_b vss   sg13_hv_nmos w=0.3u l=2u   $ collector to B
xbb4   b4 st_r_b4 line_b vss   sg13_hv_nmos w=0.3u l=4u   $ base to B

* ------------------------------------------------------------------------------
*  Unit 5
* ------------------------------------------------------------------------------
xca5   c5 st_r5   line_a vss   sg13_hv_nmos w=0.3u l=2u   $ collector to A
xba5   b5 st_r5   line_a vss   sg13_hv_nmos w=0.3u l=4u   $ base to A, base current only
xcb5   c5 st_r_b5 line_b vss   sg13_hv_nmos w=0.3u l=2u   $ collector to B
xbb5   b5 st_r_b5 line_b vss   sg13_hv_nmos w=0.3u l=4u   $ base to B

* ------------------------------------------------------------------------------
*  Unit 6
* ------------------------------------------------------------------------------
xca6   c6 st_r6   line_a vss   sg13_hv_nmos w=0.3u l=2u   $ collector to A
xba6   b6 st_r6   line_a vss   sg13_hv_nmos w=0.3u l=4u   $ base to A, base current only
xcb6   c6 st_r_b6 line_b vss   sg13_hv_nmos w=0.3u l=2u   $ collector to B
xbb6   b6 st_r_b6 line_b vss   sg13_hv_nmos w=0.3u l=4u   $ base to B

* ------------------------------------------------------------------------------
*  Unit 7
* ------------------------------------------------------------------------------
xca7   c7 st_r7   line_a vss   sg13_hv_nmos w=0.3u l=2u   $ collector to A
xba7   b7 st_r7   line_a vss   sg13_hv_nmos w=0.3u l=4u   $ base to A, base current only
xcb7   c7 st_r_b7 line_b vss   sg13_hv_nmos w=0.3u l=2u   $ collector to B
xbb7   b7 st_r_b7 line_b vss   sg13_hv_nmos w=0.3u l=4u   $ base to B

.ends core_switch
