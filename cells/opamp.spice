* ------------------------------------------------------------------------------
*  opamp.spice    chopped folded-cascode op-amp, PMOS input
* ------------------------------------------------------------------------------

.subckt opamp inp inm out chop chop_b ib vdd vss

* ------------------------------------------------------------------------------
*  Bias from ib
* ------------------------------------------------------------------------------
* The NMOS mirror devices are four 10 um segments in series, because the kit's
* models are fitted up to L = 10 um. One 4 um wide stack is the unit. With ib
* at zero every branch below is off, and the cell has no state of its own.

* reference diode, 2 units at 1.0 uA
xnr1  ib   ib   nr1  vss   sg13_hv_nmos w=8u   l=10u  ng=2
xnr2  nr1  ib   nr2  vss   sg13_hv_nmos w=8u   l=10u  ng=2
xnr3  nr2  ib   nr3  vss   sg13_hv_nmos w=8u   l=10u  ng=2
xnr4  nr3  ib   vss  vss   sg13_hv_nmos w=8u   l=10u  ng=2

* tail reference sink, 1 unit at 0.5 uA
xnt1  vbp  ib   nt1  vss   sg13_hv_nmos w=4u   l=10u  ng=1
xnt2  nt1  ib   nt2  vss   sg13_hv_nmos w=4u   l=10u  ng=1
xnt3  nt2  ib   nt3  vss   sg13_hv_nmos w=4u   l=10u  ng=1
xnt4  nt3  ib   vss  vss   sg13_hv_nmos w=4u   l=10u  ng=1

* PMOS diode, one 5 um tail unit at 0.5 uA
xpd   vbp  vbp  vdd  vdd   sg13_hv_pmos w=5u   l=10u  ng=1

* NMOS cascode bias
* The narrow diode at 0.25 uA sits about 0.5 V above its threshold, which holds
* the folding nodes near 0.4 V, 0.13 V clear of the sinks' saturation.
xpb1  vbnc vbp  vdd  vdd   sg13_hv_pmos w=2.5u l=10u  ng=1
xnb1  vbnc vbnc nb1  vss   sg13_hv_nmos w=0.6u l=10u  ng=1
xnb2  nb1  vbnc nb2  vss   sg13_hv_nmos w=0.6u l=10u  ng=1
xnb3  nb2  vbnc vss  vss   sg13_hv_nmos w=0.6u l=10u  ng=1

* PMOS cascode bias
* The narrow diode at 0.25 uA leaves the mirror about 0.28 V of drain-source
* voltage, so the output can rise to vdd - 0.5 V.
xnp1  vbpc ib   np1  vss   sg13_hv_nmos w=2u   l=10u  ng=1
xnp2  np1  ib   np2  vss   sg13_hv_nmos w=2u   l=10u  ng=1
xnp3  np2  ib   np3  vss   sg13_hv_nmos w=2u   l=10u  ng=1
xnp4  np3  ib   vss  vss   sg13_hv_nmos w=2u   l=10u  ng=1
xpbc  vbpc vbpc vdd  vdd   sg13_hv_pmos w=0.6u l=10u  ng=1

* ------------------------------------------------------------------------------
*  Input stage
* ------------------------------------------------------------------------------

* tail, 6 units at 3.0 uA
xpt   tail vbp  vdd  vdd   sg13_hv_pmos w=30u  l=10u  ng=6

* input chopper, no DC current
xsi1  inp  chop_b g1   vss sg13_hv_nmos w=1u   l=0.45u ng=1
xsi2  inm  chop_b g2   vss sg13_hv_nmos w=1u   l=0.45u ng=1
xsi3  inp  chop   g2   vss sg13_hv_nmos w=1u   l=0.45u ng=1
xsi4  inm  chop   g1   vss sg13_hv_nmos w=1u   l=0.45u ng=1

* input pair, 360 um2 each for 0.34 mV offset sigma, weak inversion
xp1   x1   g1   tail tail  sg13_hv_pmos w=150u l=2.4u ng=15
xp2   x2   g2   tail tail  sg13_hv_pmos w=150u l=2.4u ng=15

* folding sinks, 4 units at 2.0 uA each
* Their offset referred to the input falls with length alone, hence 40 um.
xns1a x1   ib   ns1a vss   sg13_hv_nmos w=16u  l=10u  ng=4
xns1b ns1a ib   ns1b vss   sg13_hv_nmos w=16u  l=10u  ng=4
xns1c ns1b ib   ns1c vss   sg13_hv_nmos w=16u  l=10u  ng=4
xns1d ns1c ib   vss  vss   sg13_hv_nmos w=16u  l=10u  ng=4
xns2a x2   ib   ns2a vss   sg13_hv_nmos w=16u  l=10u  ng=4
xns2b ns2a ib   ns2b vss   sg13_hv_nmos w=16u  l=10u  ng=4
xns2c ns2b ib   ns2c vss   sg13_hv_nmos w=16u  l=10u  ng=4
xns2d ns2c ib   vss  vss   sg13_hv_nmos w=16u  l=10u  ng=4

* ------------------------------------------------------------------------------
*  Folded cascode
* ------------------------------------------------------------------------------
* The folding chopper swaps the two branches together with the input chopper,
* so the input pair and the sinks change the sign of their offset while the
* gain keeps its own. With chop low, inp drives xp1, whose branch feeds the
* mirror diode, and out rises with inp.

* folding chopper, under 1 mV drop at 0.5 uA
xsf1  x1   chop_b yl   vss sg13_hv_nmos w=1u   l=0.45u ng=1
xsf2  x2   chop_b yr   vss sg13_hv_nmos w=1u   l=0.45u ng=1
xsf3  x1   chop   yr   vss sg13_hv_nmos w=1u   l=0.45u ng=1
xsf4  x2   chop   yl   vss sg13_hv_nmos w=1u   l=0.45u ng=1

* NMOS cascodes, 0.5 uA each in weak inversion
xnc1  mir  vbnc yl   vss   sg13_hv_nmos w=10u  l=5u   ng=1
xnc2  out  vbnc yr   vss   sg13_hv_nmos w=10u  l=5u   ng=1

* PMOS cascodes, 0.5 uA each
xpc1  mir  vbpc zl   vdd   sg13_hv_pmos w=10u  l=5u   ng=1
xpc2  out  vbpc zr   vdd   sg13_hv_pmos w=10u  l=5u   ng=1

* Mirror chopper. It swaps the two mirror devices between the cascodes in step
* with the other choppers, so the mirror's mismatch also changes sign every
* period. Unchopped, it left about 45 uV of offset on OP1, which DEM cannot
* remove. The diode stays on the left cascode, so the gain keeps its sign.
xsm1  ml   chop   zl   vdd   sg13_hv_pmos w=2u   l=0.45u ng=1
xsm2  mr   chop   zr   vdd   sg13_hv_pmos w=2u   l=0.45u ng=1
xsm3  ml   chop_b zr   vdd   sg13_hv_pmos w=2u   l=0.45u ng=1
xsm4  mr   chop_b zl   vdd   sg13_hv_pmos w=2u   l=0.45u ng=1

* wide-swing mirror, two 10 um segments in series for its share of offset
xpm1a ml1  mir  vdd  vdd   sg13_hv_pmos w=10u  l=10u  ng=1
xpm1b ml   mir  ml1  vdd   sg13_hv_pmos w=10u  l=10u  ng=1
xpm2a mr1  mir  vdd  vdd   sg13_hv_pmos w=10u  l=10u  ng=1
xpm2b mr   mir  mr1  vdd   sg13_hv_pmos w=10u  l=10u  ng=1

.ends opamp
