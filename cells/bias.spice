* ------------------------------------------------------------------------------
*  bias.spice    start-up, cascode, op-amp and Q3 bias
* ------------------------------------------------------------------------------

.subckt bias vgp vcp vcn ib1 ib2 vbe3 vdd vss

* ------------------------------------------------------------------------------
*  Q3 bias, sixteen units of 2.3 uA
* ------------------------------------------------------------------------------
* Each unit is 2.3 times the P unit in width on the same VGP, so Q3 carries a
* PTAT current and VBE3 sits near 0.684 V at 27 C.
xq3m0   q3c0   vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c0   vbe3   vcp  q3c0   vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m1   q3c1   vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c1   vbe3   vcp  q3c1   vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m2   q3c2   vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c2   vbe3   vcp  q3c2   vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m3   q3c3   vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c3   vbe3   vcp  q3c3   vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m4   q3c4   vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c4   vbe3   vcp  q3c4   vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m5   q3c5   vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c5   vbe3   vcp  q3c5   vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m6   q3c6   vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c6   vbe3   vcp  q3c6   vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m7   q3c7   vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c7   vbe3   vcp  q3c7   vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m8   q3c8   vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c8   vbe3   vcp  q3c8   vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m9   q3c9   vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c9   vbe3   vcp  q3c9   vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m10  q3c10  vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c10  vbe3   vcp  q3c10  vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m11  q3c11  vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c11  vbe3   vcp  q3c11  vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m12  q3c12  vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c12  vbe3   vcp  q3c12  vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m13  q3c13  vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c13  vbe3   vcp  q3c13  vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m14  q3c14  vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c14  vbe3   vcp  q3c14  vdd sg13_hv_pmos w=8u l=1u   $ cascode
xq3m15  q3c15  vgp  vdd vdd  sg13_hv_pmos w=23u l=5u
xq3c15  vbe3   vcp  q3c15  vdd sg13_hv_pmos w=8u l=1u   $ cascode

* ------------------------------------------------------------------------------
*  Op-amp bias, 1 uA for OP1 and 0.25 uA for OP2
* ------------------------------------------------------------------------------
xo1m    o1c  vgp vdd vdd    sg13_hv_pmos w=10u l=5u   $ P unit copy
xo1c    ib1  vcp o1c vdd    sg13_hv_pmos w=4u l=1u
xo2m    o2c  vgp vdd vdd    sg13_hv_pmos w=2.5u l=5u  $ 0.25 uA: OP2 runs slower, below the R_BE pole
xo2c    ib2  vcp o2c vdd    sg13_hv_pmos w=4u l=1u

* ------------------------------------------------------------------------------
*  Cascode bias
* ------------------------------------------------------------------------------
* These legs have no cascode of their own, so they conduct as soon as VGP
* falls and the cascodes elsewhere then turn on.
xcnm    vcn  vgp vdd vdd    sg13_hv_pmos w=5u l=5u    $ 0.5 uA, half a P unit for the current budget
xcnd    vcn  vcn vss vss    sg13_hv_nmos w=0.5u l=8u  $ VCN about 1.0 V, 0.37 V across the N unit
xcpm    nb   vgp vdd vdd    sg13_hv_pmos w=5u l=5u    $ 0.5 uA
xcpn    nb   nb  vss vss    sg13_hv_nmos w=10u l=5u
xcps    vcp  nb  vss vss    sg13_hv_nmos w=10u l=5u   $ mirror, 0.5 uA
xcpd    vcp  vcp vdd vdd    sg13_hv_pmos w=0.5u l=5u  $ VCP about vdd - 1.24 V

* ------------------------------------------------------------------------------
*  Start-up
* ------------------------------------------------------------------------------
* The PTAT loop also holds with no current at all. While the sensed copy of
* I_P is absent, kick stays high and a long NMOS pulls VGP down by a few uA
* until the loop has current; then kick falls and the pull-down lets go. The
* long devices are stacks of 10 um segments, the longest the models cover.
xsum    sus  vgp vdd vdd    sg13_hv_pmos w=10u l=5u   $ senses I_P
xsud    sus  sus vss vss    sg13_hv_nmos w=1u l=4u
xsun    kick sus vss vss    sg13_hv_nmos w=1u l=2u    $ twice xsud, releases kick near 0.15 uA

* weak pull-up, 100 um in all, about 0.3 uA
xsup0   sup1 vss vdd  vdd   sg13_hv_pmos w=0.3u l=10u
xsup1   sup2 vss sup1 vdd   sg13_hv_pmos w=0.3u l=10u
xsup2   sup3 vss sup2 vdd   sg13_hv_pmos w=0.3u l=10u
xsup3   sup4 vss sup3 vdd   sg13_hv_pmos w=0.3u l=10u
xsup4   sup5 vss sup4 vdd   sg13_hv_pmos w=0.3u l=10u
xsup5   sup6 vss sup5 vdd   sg13_hv_pmos w=0.3u l=10u
xsup6   sup7 vss sup6 vdd   sg13_hv_pmos w=0.3u l=10u
xsup7   sup8 vss sup7 vdd   sg13_hv_pmos w=0.3u l=10u
xsup8   sup9 vss sup8 vdd   sg13_hv_pmos w=0.3u l=10u
xsup9   kick vss sup9 vdd   sg13_hv_pmos w=0.3u l=10u

* current-limited kick, 20 um in all
xsuk0   vgp  kick suk1 vss  sg13_hv_nmos w=0.3u l=10u
xsuk1   suk1 kick vss  vss  sg13_hv_nmos w=0.3u l=10u

.ends bias
