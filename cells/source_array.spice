* ------------------------------------------------------------------------------
*  source_array.spice    unit current sources, role and phase switches
* ------------------------------------------------------------------------------

.subckt source_array vgp vgc vgn vcp vcn line_a node_bp rbe_top ct park
+ trig trig_b
+ st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7
+ st_r_b0 st_r_b1 st_r_b2 st_r_b3 st_r_b4 st_r_b5 st_r_b6 st_r_b7
+ st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7
+ st_f_b0 st_f_b1 st_f_b2 st_f_b3 st_f_b4 st_f_b5 st_f_b6 st_f_b7 vdd vss

* ------------------------------------------------------------------------------
*  P group, I_P on VGP, steps on st_r
* ------------------------------------------------------------------------------
* Position 0 feeds line A, 1 feeds B' through R_PTAT, 2 feeds the N reference,
* 3 to 7 dump to vss. NMOS role switches, because every P destination sits
* below 1.1 V where a 3.3 V gate gives a low and steady on-resistance.
* unit 0
xpm0   pc0 vgp vdd vdd       sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xpc0   p0 vcp pc0 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xpa0   p0 st_r0 line_a vss  sg13_hv_nmos w=1u l=0.5u
xpb0   p0 st_r7 node_bp vss sg13_hv_nmos w=1u l=0.5u
xpn0   p0 st_r6 vgn vss     sg13_hv_nmos w=1u l=0.5u
xpd0a  p0 st_r_b0 pd0a vss sg13_hv_nmos w=1u l=0.5u $ dump when none of the three
xpd0b  pd0a st_r_b7 pd0b vss sg13_hv_nmos w=1u l=0.5u
xpd0c  pd0b st_r_b6 vss vss sg13_hv_nmos w=1u l=0.5u
* unit 1
xpm1   pc1 vgp vdd vdd       sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xpc1   p1 vcp pc1 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xpa1   p1 st_r1 line_a vss  sg13_hv_nmos w=1u l=0.5u
xpb1   p1 st_r0 node_bp vss sg13_hv_nmos w=1u l=0.5u
xpn1   p1 st_r7 vgn vss     sg13_hv_nmos w=1u l=0.5u
xpd1a  p1 st_r_b1 pd1a vss sg13_hv_nmos w=1u l=0.5u $ dump when none of the three
xpd1b  pd1a st_r_b0 pd1b vss sg13_hv_nmos w=1u l=0.5u
xpd1c  pd1b st_r_b7 vss vss sg13_hv_nmos w=1u l=0.5u
* unit 2
xpm2   pc2 vgp vdd vdd       sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xpc2   p2 vcp pc2 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xpa2   p2 st_r2 line_a vss  sg13_hv_nmos w=1u l=0.5u
xpb2   p2 st_r1 node_bp vss sg13_hv_nmos w=1u l=0.5u
xpn2   p2 st_r0 vgn vss     sg13_hv_nmos w=1u l=0.5u
xpd2a  p2 st_r_b2 pd2a vss sg13_hv_nmos w=1u l=0.5u $ dump when none of the three
xpd2b  pd2a st_r_b1 pd2b vss sg13_hv_nmos w=1u l=0.5u
xpd2c  pd2b st_r_b0 vss vss sg13_hv_nmos w=1u l=0.5u
* unit 3
xpm3   pc3 vgp vdd vdd       sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xpc3   p3 vcp pc3 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xpa3   p3 st_r3 line_a vss  sg13_hv_nmos w=1u l=0.5u
xpb3   p3 st_r2 node_bp vss sg13_hv_nmos w=1u l=0.5u
xpn3   p3 st_r1 vgn vss     sg13_hv_nmos w=1u l=0.5u
xpd3a  p3 st_r_b3 pd3a vss sg13_hv_nmos w=1u l=0.5u $ dump when none of the three
xpd3b  pd3a st_r_b2 pd3b vss sg13_hv_nmos w=1u l=0.5u
xpd3c  pd3b st_r_b1 vss vss sg13_hv_nmos w=1u l=0.5u
* unit 4
xpm4   pc4 vgp vdd vdd       sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xpc4   p4 vcp pc4 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xpa4   p4 st_r4 line_a vss  sg13_hv_nmos w=1u l=0.5u
xpb4   p4 st_r3 node_bp vss sg13_hv_nmos w=1u l=0.5u
xpn4   p4 st_r2 vgn vss     sg13_hv_nmos w=1u l=0.5u
xpd4a  p4 st_r_b4 pd4a vss sg13_hv_nmos w=1u l=0.5u $ dump when none of the three
xpd4b  pd4a st_r_b3 pd4b vss sg13_hv_nmos w=1u l=0.5u
xpd4c  pd4b st_r_b2 vss vss sg13_hv_nmos w=1u l=0.5u
* unit 5
xpm5   pc5 vgp vdd vdd       sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xpc5   p5 vcp pc5 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xpa5   p5 st_r5 line_a vss  sg13_hv_nmos w=1u l=0.5u
xpb5   p5 st_r4 node_bp vss sg13_hv_nmos w=1u l=0.5u
xpn5   p5 st_r3 vgn vss     sg13_hv_nmos w=1u l=0.5u
xpd5a  p5 st_r_b5 pd5a vss sg13_hv_nmos w=1u l=0.5u $ dump when none of the three
xpd5b  pd5a st_r_b4 pd5b vss sg13_hv_nmos w=1u l=0.5u
xpd5c  pd5b st_r_b3 vss vss sg13_hv_nmos w=1u l=0.5u
* unit 6
xpm6   pc6 vgp vdd vdd       sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xpc6   p6 vcp pc6 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xpa6   p6 st_r6 line_a vss  sg13_hv_nmos w=1u l=0.5u
xpb6   p6 st_r5 node_bp vss sg13_hv_nmos w=1u l=0.5u
xpn6   p6 st_r4 vgn vss     sg13_hv_nmos w=1u l=0.5u
xpd6a  p6 st_r_b6 pd6a vss sg13_hv_nmos w=1u l=0.5u $ dump when none of the three
xpd6b  pd6a st_r_b5 pd6b vss sg13_hv_nmos w=1u l=0.5u
xpd6c  pd6b st_r_b4 vss vss sg13_hv_nmos w=1u l=0.5u
* unit 7
xpm7   pc7 vgp vdd vdd       sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xpc7   p7 vcp pc7 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xpa7   p7 st_r7 line_a vss  sg13_hv_nmos w=1u l=0.5u
xpb7   p7 st_r6 node_bp vss sg13_hv_nmos w=1u l=0.5u
xpn7   p7 st_r5 vgn vss     sg13_hv_nmos w=1u l=0.5u
xpd7a  p7 st_r_b7 pd7a vss sg13_hv_nmos w=1u l=0.5u $ dump when none of the three
xpd7b  pd7a st_r_b6 pd7b vss sg13_hv_nmos w=1u l=0.5u
xpd7c  pd7b st_r_b5 vss vss sg13_hv_nmos w=1u l=0.5u

* ------------------------------------------------------------------------------
*  N group, I_P mirrored on VGN, steps on st_r
* ------------------------------------------------------------------------------
* Position 0 is the reference diode (its drain is VGN), 1 sinks the discharge
* bus, 2 to 7 dump to vdd. The NMOS switches also act as cascodes, so the
* discharge bus may sit anywhere in the trigger window.
* unit 0
xnm0   nc0 vgn vss vss       sg13_hv_nmos w=10u l=5u  $ 50 um2, Vds,sat 0.23 V
xnc0   n0 vcn nc0 vss      sg13_hv_nmos w=4u l=1u   $ cascode
xnr0   vgn st_r0 n0 vss     sg13_hv_nmos w=1u l=0.5u
xnd0   dis st_r7 n0 vss     sg13_hv_nmos w=1u l=0.5u
xnv0a  vdd st_r_b0 nv0 vss  sg13_hv_nmos w=1u l=0.5u $ dump when neither
xnv0b  nv0 st_r_b7 n0 vss sg13_hv_nmos w=1u l=0.5u
* unit 1
xnm1   nc1 vgn vss vss       sg13_hv_nmos w=10u l=5u  $ 50 um2, Vds,sat 0.23 V
xnc1   n1 vcn nc1 vss      sg13_hv_nmos w=4u l=1u   $ cascode
xnr1   vgn st_r1 n1 vss     sg13_hv_nmos w=1u l=0.5u
xnd1   dis st_r0 n1 vss     sg13_hv_nmos w=1u l=0.5u
xnv1a  vdd st_r_b1 nv1 vss  sg13_hv_nmos w=1u l=0.5u $ dump when neither
xnv1b  nv1 st_r_b0 n1 vss sg13_hv_nmos w=1u l=0.5u
* unit 2
xnm2   nc2 vgn vss vss       sg13_hv_nmos w=10u l=5u  $ 50 um2, Vds,sat 0.23 V
xnc2   n2 vcn nc2 vss      sg13_hv_nmos w=4u l=1u   $ cascode
xnr2   vgn st_r2 n2 vss     sg13_hv_nmos w=1u l=0.5u
xnd2   dis st_r1 n2 vss     sg13_hv_nmos w=1u l=0.5u
xnv2a  vdd st_r_b2 nv2 vss  sg13_hv_nmos w=1u l=0.5u $ dump when neither
xnv2b  nv2 st_r_b1 n2 vss sg13_hv_nmos w=1u l=0.5u
* unit 3
xnm3   nc3 vgn vss vss       sg13_hv_nmos w=10u l=5u  $ 50 um2, Vds,sat 0.23 V
xnc3   n3 vcn nc3 vss      sg13_hv_nmos w=4u l=1u   $ cascode
xnr3   vgn st_r3 n3 vss     sg13_hv_nmos w=1u l=0.5u
xnd3   dis st_r2 n3 vss     sg13_hv_nmos w=1u l=0.5u
xnv3a  vdd st_r_b3 nv3 vss  sg13_hv_nmos w=1u l=0.5u $ dump when neither
xnv3b  nv3 st_r_b2 n3 vss sg13_hv_nmos w=1u l=0.5u
* unit 4
xnm4   nc4 vgn vss vss       sg13_hv_nmos w=10u l=5u  $ 50 um2, Vds,sat 0.23 V
xnc4   n4 vcn nc4 vss      sg13_hv_nmos w=4u l=1u   $ cascode
xnr4   vgn st_r4 n4 vss     sg13_hv_nmos w=1u l=0.5u
xnd4   dis st_r3 n4 vss     sg13_hv_nmos w=1u l=0.5u
xnv4a  vdd st_r_b4 nv4 vss  sg13_hv_nmos w=1u l=0.5u $ dump when neither
xnv4b  nv4 st_r_b3 n4 vss sg13_hv_nmos w=1u l=0.5u
* unit 5
xnm5   nc5 vgn vss vss       sg13_hv_nmos w=10u l=5u  $ 50 um2, Vds,sat 0.23 V
xnc5   n5 vcn nc5 vss      sg13_hv_nmos w=4u l=1u   $ cascode
xnr5   vgn st_r5 n5 vss     sg13_hv_nmos w=1u l=0.5u
xnd5   dis st_r4 n5 vss     sg13_hv_nmos w=1u l=0.5u
xnv5a  vdd st_r_b5 nv5 vss  sg13_hv_nmos w=1u l=0.5u $ dump when neither
xnv5b  nv5 st_r_b4 n5 vss sg13_hv_nmos w=1u l=0.5u
* unit 6
xnm6   nc6 vgn vss vss       sg13_hv_nmos w=10u l=5u  $ 50 um2, Vds,sat 0.23 V
xnc6   n6 vcn nc6 vss      sg13_hv_nmos w=4u l=1u   $ cascode
xnr6   vgn st_r6 n6 vss     sg13_hv_nmos w=1u l=0.5u
xnd6   dis st_r5 n6 vss     sg13_hv_nmos w=1u l=0.5u
xnv6a  vdd st_r_b6 nv6 vss  sg13_hv_nmos w=1u l=0.5u $ dump when neither
xnv6b  nv6 st_r_b5 n6 vss sg13_hv_nmos w=1u l=0.5u
* unit 7
xnm7   nc7 vgn vss vss       sg13_hv_nmos w=10u l=5u  $ 50 um2, Vds,sat 0.23 V
xnc7   n7 vcn nc7 vss      sg13_hv_nmos w=4u l=1u   $ cascode
xnr7   vgn st_r7 n7 vss     sg13_hv_nmos w=1u l=0.5u
xnd7   dis st_r6 n7 vss     sg13_hv_nmos w=1u l=0.5u
xnv7a  vdd st_r_b7 nv7 vss  sg13_hv_nmos w=1u l=0.5u $ dump when neither
xnv7b  nv7 st_r_b6 n7 vss sg13_hv_nmos w=1u l=0.5u

* ------------------------------------------------------------------------------
*  C group, I_C on VGC, steps on st_f
* ------------------------------------------------------------------------------
* Position 0 feeds R_BE, 1 feeds the charge bus, 2 to 7 dump to vss. PMOS
* role switches, because the charge bus reaches the top of the window. The
* 31 kOhm in each source cuts gm_C*R_BE, the resistive gain of the CTAT loop,
* from about 14 to 5, and the unit's gm mismatch with it.
* unit 0
xcs0   vdd cs0 vss           rppd w=1u l=120u         $ 31 kOhm degeneration
xcm0   cc0 vgc cs0 vdd     sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xcc0   c0 vcp cc0 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xcr0   rbe_top st_f_b0 c0 vdd sg13_hv_pmos w=1u l=0.5u
xcg0   chg st_f_b7 c0 vdd   sg13_hv_pmos w=1u l=0.5u
xcd0a  cd0 st_f0 c0 vdd   sg13_hv_pmos w=1u l=0.5u $ dump when neither
xcd0b  vss st_f7 cd0 vdd    sg13_hv_pmos w=1u l=0.5u
* unit 1
xcs1   vdd cs1 vss           rppd w=1u l=120u         $ 31 kOhm degeneration
xcm1   cc1 vgc cs1 vdd     sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xcc1   c1 vcp cc1 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xcr1   rbe_top st_f_b1 c1 vdd sg13_hv_pmos w=1u l=0.5u
xcg1   chg st_f_b0 c1 vdd   sg13_hv_pmos w=1u l=0.5u
xcd1a  cd1 st_f1 c1 vdd   sg13_hv_pmos w=1u l=0.5u $ dump when neither
xcd1b  vss st_f0 cd1 vdd    sg13_hv_pmos w=1u l=0.5u
* unit 2
xcs2   vdd cs2 vss           rppd w=1u l=120u         $ 31 kOhm degeneration
xcm2   cc2 vgc cs2 vdd     sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xcc2   c2 vcp cc2 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xcr2   rbe_top st_f_b2 c2 vdd sg13_hv_pmos w=1u l=0.5u
xcg2   chg st_f_b1 c2 vdd   sg13_hv_pmos w=1u l=0.5u
xcd2a  cd2 st_f2 c2 vdd   sg13_hv_pmos w=1u l=0.5u $ dump when neither
xcd2b  vss st_f1 cd2 vdd    sg13_hv_pmos w=1u l=0.5u
* unit 3
xcs3   vdd cs3 vss           rppd w=1u l=120u         $ 31 kOhm degeneration
xcm3   cc3 vgc cs3 vdd     sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xcc3   c3 vcp cc3 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xcr3   rbe_top st_f_b3 c3 vdd sg13_hv_pmos w=1u l=0.5u
xcg3   chg st_f_b2 c3 vdd   sg13_hv_pmos w=1u l=0.5u
xcd3a  cd3 st_f3 c3 vdd   sg13_hv_pmos w=1u l=0.5u $ dump when neither
xcd3b  vss st_f2 cd3 vdd    sg13_hv_pmos w=1u l=0.5u
* unit 4
xcs4   vdd cs4 vss           rppd w=1u l=120u         $ 31 kOhm degeneration
xcm4   cc4 vgc cs4 vdd     sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xcc4   c4 vcp cc4 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xcr4   rbe_top st_f_b4 c4 vdd sg13_hv_pmos w=1u l=0.5u
xcg4   chg st_f_b3 c4 vdd   sg13_hv_pmos w=1u l=0.5u
xcd4a  cd4 st_f4 c4 vdd   sg13_hv_pmos w=1u l=0.5u $ dump when neither
xcd4b  vss st_f3 cd4 vdd    sg13_hv_pmos w=1u l=0.5u
* unit 5
xcs5   vdd cs5 vss           rppd w=1u l=120u         $ 31 kOhm degeneration
xcm5   cc5 vgc cs5 vdd     sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xcc5   c5 vcp cc5 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xcr5   rbe_top st_f_b5 c5 vdd sg13_hv_pmos w=1u l=0.5u
xcg5   chg st_f_b4 c5 vdd   sg13_hv_pmos w=1u l=0.5u
xcd5a  cd5 st_f5 c5 vdd   sg13_hv_pmos w=1u l=0.5u $ dump when neither
xcd5b  vss st_f4 cd5 vdd    sg13_hv_pmos w=1u l=0.5u
* unit 6
xcs6   vdd cs6 vss           rppd w=1u l=120u         $ 31 kOhm degeneration
xcm6   cc6 vgc cs6 vdd     sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xcc6   c6 vcp cc6 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xcr6   rbe_top st_f_b6 c6 vdd sg13_hv_pmos w=1u l=0.5u
xcg6   chg st_f_b5 c6 vdd   sg13_hv_pmos w=1u l=0.5u
xcd6a  cd6 st_f6 c6 vdd   sg13_hv_pmos w=1u l=0.5u $ dump when neither
xcd6b  vss st_f5 cd6 vdd    sg13_hv_pmos w=1u l=0.5u
* unit 7
xcs7   vdd cs7 vss           rppd w=1u l=120u         $ 31 kOhm degeneration
xcm7   cc7 vgc cs7 vdd     sg13_hv_pmos w=10u l=5u  $ 50 um2, Vsd,sat 0.19 V
xcc7   c7 vcp cc7 vdd      sg13_hv_pmos w=4u l=1u   $ cascode
xcr7   rbe_top st_f_b7 c7 vdd sg13_hv_pmos w=1u l=0.5u
xcg7   chg st_f_b6 c7 vdd   sg13_hv_pmos w=1u l=0.5u
xcd7a  cd7 st_f7 c7 vdd   sg13_hv_pmos w=1u l=0.5u $ dump when neither
xcd7b  vss st_f6 cd7 vdd    sg13_hv_pmos w=1u l=0.5u

* ------------------------------------------------------------------------------
*  Phase switches
* ------------------------------------------------------------------------------
* Transmission gates of minimum size keep each bus below 20 fF to C_T. The
* idle bus parks on the window centre, so its charge is the same in both phases.
xgc1    chg trig ct vss        sg13_hv_nmos w=0.5u l=0.5u $ charge bus to C_T
xgc2    chg trig_b ct vdd      sg13_hv_pmos w=0.5u l=0.5u
xgc3    chg trig_b park vss    sg13_hv_nmos w=0.5u l=0.5u $ charge bus parked
xgc4    chg trig park vdd      sg13_hv_pmos w=0.5u l=0.5u
xgd1    dis trig_b ct vss      sg13_hv_nmos w=0.5u l=0.5u $ discharge bus to C_T
xgd2    dis trig ct vdd        sg13_hv_pmos w=0.5u l=0.5u
xgd3    dis trig park vss      sg13_hv_nmos w=0.5u l=0.5u $ discharge bus parked
xgd4    dis trig_b park vdd    sg13_hv_pmos w=0.5u l=0.5u

.ends source_array
