* ------------------------------------------------------------------------------
*  held_sensor.inc    sensor held in one phase, with starting points
* ------------------------------------------------------------------------------
* The DC testbenches hold C_T and the park node at the window centre and set
* every line from the phase parameter. A period s charges with st_r = s and
* st_f = s - 1 and discharges with both at s.

.include $ROOT/benches/held_lines.inc
vsup    vdd 0 {vdd}

* ------------------------------------------------------------------------------
*  Starting point of each phase
* ------------------------------------------------------------------------------
* Newton from zero or from the previous phase fails in every phase, and gmin
* stepping then takes about 4 s a phase. The values below are the typical
* solution, taken for each unit by its position in the phase (counted from the
* state, as in the source array), so that every phase converges directly.
.func position(k, s)     {k - s - 8*floor((k - s)/8)}
.func position_r(k)      {position(k, state_r)}
.func position_f(k)      {position(k, state_f)}
.func collector(j)       {j == 0 ? 0.638 : 0.61}
.func base(j)            {j == 0 ? 0.666 : 0.614}
.func p_drain(j)         {j == 0 ? 0.668 : j == 1 ? 0.668 : j == 2 ? 0.653 : 0.00502}
.func p_dump_a(j)        {j == 0 ? 0 : j == 1 ? 0.668 : j == 2 ? 0.653 : 0.00335}
.func p_dump_b(j)        {j == 0 ? 0 : j == 1 ? 0 : j == 2 ? 0.653 : 0.00167}
.func n_drain(j)         {j == 0 ? 0.649 : j == 1 ? 1.638 : 2.201}
.func n_cascode(j)       {j == 0 ? 0.294 : 0.304}
.func n_dump(j)          {j == 0 ? 0.649 : j == 1 ? 2.613 : 2.252}
.func c_drain(j)         {j == 0 ? 1.467 : j == 1 ? 1.704 : 1.544}
.func c_dump(j)          {j == 0 ? 0.127 : j == 1 ? 1.704 : 1.46}

.nodeset
+ v(xs.core_c0)={collector(position_r(0))}     v(xs.core_c1)={collector(position_r(1))}
+ v(xs.core_c2)={collector(position_r(2))}     v(xs.core_c3)={collector(position_r(3))}
+ v(xs.core_c4)={collector(position_r(4))}     v(xs.core_c5)={collector(position_r(5))}
+ v(xs.core_c6)={collector(position_r(6))}     v(xs.core_c7)={collector(position_r(7))}
+ v(xs.core_b0)={base(position_r(0))}          v(xs.core_b1)={base(position_r(1))}
+ v(xs.core_b2)={base(position_r(2))}          v(xs.core_b3)={base(position_r(3))}
+ v(xs.core_b4)={base(position_r(4))}          v(xs.core_b5)={base(position_r(5))}
+ v(xs.core_b6)={base(position_r(6))}          v(xs.core_b7)={base(position_r(7))}
+ v(xs.xsa.p0)={p_drain(position_r(0))}        v(xs.xsa.p1)={p_drain(position_r(1))}
+ v(xs.xsa.p2)={p_drain(position_r(2))}        v(xs.xsa.p3)={p_drain(position_r(3))}
+ v(xs.xsa.p4)={p_drain(position_r(4))}        v(xs.xsa.p5)={p_drain(position_r(5))}
+ v(xs.xsa.p6)={p_drain(position_r(6))}        v(xs.xsa.p7)={p_drain(position_r(7))}
+ v(xs.xsa.pd0a)={p_dump_a(position_r(0))}     v(xs.xsa.pd1a)={p_dump_a(position_r(1))}
+ v(xs.xsa.pd2a)={p_dump_a(position_r(2))}     v(xs.xsa.pd3a)={p_dump_a(position_r(3))}
+ v(xs.xsa.pd4a)={p_dump_a(position_r(4))}     v(xs.xsa.pd5a)={p_dump_a(position_r(5))}
+ v(xs.xsa.pd6a)={p_dump_a(position_r(6))}     v(xs.xsa.pd7a)={p_dump_a(position_r(7))}
+ v(xs.xsa.pd0b)={p_dump_b(position_r(0))}     v(xs.xsa.pd1b)={p_dump_b(position_r(1))}
+ v(xs.xsa.pd2b)={p_dump_b(position_r(2))}     v(xs.xsa.pd3b)={p_dump_b(position_r(3))}
+ v(xs.xsa.pd4b)={p_dump_b(position_r(4))}     v(xs.xsa.pd5b)={p_dump_b(position_r(5))}
+ v(xs.xsa.pd6b)={p_dump_b(position_r(6))}     v(xs.xsa.pd7b)={p_dump_b(position_r(7))}
+ v(xs.xsa.n0)={n_drain(position_r(0))}        v(xs.xsa.n1)={n_drain(position_r(1))}
+ v(xs.xsa.n2)={n_drain(position_r(2))}        v(xs.xsa.n3)={n_drain(position_r(3))}
+ v(xs.xsa.n4)={n_drain(position_r(4))}        v(xs.xsa.n5)={n_drain(position_r(5))}
+ v(xs.xsa.n6)={n_drain(position_r(6))}        v(xs.xsa.n7)={n_drain(position_r(7))}
+ v(xs.xsa.nc0)={n_cascode(position_r(0))}     v(xs.xsa.nc1)={n_cascode(position_r(1))}
+ v(xs.xsa.nc2)={n_cascode(position_r(2))}     v(xs.xsa.nc3)={n_cascode(position_r(3))}
+ v(xs.xsa.nc4)={n_cascode(position_r(4))}     v(xs.xsa.nc5)={n_cascode(position_r(5))}
+ v(xs.xsa.nc6)={n_cascode(position_r(6))}     v(xs.xsa.nc7)={n_cascode(position_r(7))}
+ v(xs.xsa.nv0)={n_dump(position_r(0))}        v(xs.xsa.nv1)={n_dump(position_r(1))}
+ v(xs.xsa.nv2)={n_dump(position_r(2))}        v(xs.xsa.nv3)={n_dump(position_r(3))}
+ v(xs.xsa.nv4)={n_dump(position_r(4))}        v(xs.xsa.nv5)={n_dump(position_r(5))}
+ v(xs.xsa.nv6)={n_dump(position_r(6))}        v(xs.xsa.nv7)={n_dump(position_r(7))}
+ v(xs.xsa.c0)={c_drain(position_f(0))}        v(xs.xsa.c1)={c_drain(position_f(1))}
+ v(xs.xsa.c2)={c_drain(position_f(2))}        v(xs.xsa.c3)={c_drain(position_f(3))}
+ v(xs.xsa.c4)={c_drain(position_f(4))}        v(xs.xsa.c5)={c_drain(position_f(5))}
+ v(xs.xsa.c6)={c_drain(position_f(6))}        v(xs.xsa.c7)={c_drain(position_f(7))}
+ v(xs.xsa.cd0)={c_dump(position_f(0))}        v(xs.xsa.cd1)={c_dump(position_f(1))}
+ v(xs.xsa.cd2)={c_dump(position_f(2))}        v(xs.xsa.cd3)={c_dump(position_f(3))}
+ v(xs.xsa.cd4)={c_dump(position_f(4))}        v(xs.xsa.cd5)={c_dump(position_f(5))}
+ v(xs.xsa.cd6)={c_dump(position_f(6))}        v(xs.xsa.cd7)={c_dump(position_f(7))}

* loops
.nodeset
+ v(vgp)=2.469      v(vgc)=2.329      v(xs.vcp)=2.045      v(xs.vcn)=1.025
+ v(xs.vgn)=0.651      v(xs.line_a)=0.666   v(xs.line_b)=0.614   v(xs.node_bp)=0.666
+ v(xs.vbe3)=0.688     v(xs.rbe_top)=0.688  v(xs.ib1)=0.908      v(xs.ib2)=0.728

* op-amps and bias
.nodeset
+ v(xs.xbias.kick)=0.0175  v(xs.xbias.nb)=0.651     v(xs.xbias.o1c)=2.944    v(xs.xbias.o2c)=2.882
+ v(xs.xbias.q3c0)=2.953   v(xs.xbias.q3c1)=2.953   v(xs.xbias.q3c10)=2.953  v(xs.xbias.q3c11)=2.953
+ v(xs.xbias.q3c2)=2.953   v(xs.xbias.q3c3)=2.953   v(xs.xbias.q3c4)=2.953   v(xs.xbias.q3c5)=2.953
+ v(xs.xbias.q3c6)=2.953   v(xs.xbias.q3c7)=2.953   v(xs.xbias.q3c8)=2.953   v(xs.xbias.q3c9)=2.953
+ v(xs.xbias.q3c12)=2.953  v(xs.xbias.q3c13)=2.953  v(xs.xbias.q3c14)=2.953  v(xs.xbias.q3c15)=2.953
+ v(xs.xbias.suk1)=0.00286 v(xs.xbias.sup1)=3.202   v(xs.xbias.sup2)=3.098   v(xs.xbias.sup3)=2.988
+ v(xs.xbias.sup4)=2.869   v(xs.xbias.sup5)=2.74    v(xs.xbias.sup6)=2.597   v(xs.xbias.sup7)=2.435
+ v(xs.xbias.sup8)=2.243   v(xs.xbias.sup9)=1.991   v(xs.xbias.sus)=0.888    v(xs.xop1.g1)=0.666
+ v(xs.xop1.g2)=0.666      v(xs.xop1.mir)=2.383     v(xs.xop1.nb1)=0.177     v(xs.xop1.nb2)=0.0746
+ v(xs.xop1.np1)=0.138     v(xs.xop1.np2)=0.078     v(xs.xop1.np3)=0.0349    v(xs.xop1.nr1)=0.138
+ v(xs.xop1.nr2)=0.0777    v(xs.xop1.nr3)=0.0348    v(xs.xop1.ns1a)=0.137    v(xs.xop1.ns1b)=0.0774
+ v(xs.xop1.ns1c)=0.0347   v(xs.xop1.ns2a)=0.137    v(xs.xop1.ns2b)=0.0774   v(xs.xop1.ns2c)=0.0347
+ v(xs.xop1.nt1)=0.138     v(xs.xop1.nt2)=0.0781    v(xs.xop1.nt3)=0.0349    v(xs.xop1.tail)=1.282
+ v(xs.xop1.vbnc)=1.14     v(xs.xop1.vbp)=2.378     v(xs.xop1.vbpc)=2.128    v(xs.xop1.x1)=0.414
+ v(xs.xop1.x2)=0.414      v(xs.xop1.yl)=0.415      v(xs.xop1.yr)=0.415      v(xs.xop1.zl)=3.02
+ v(xs.xop1.ml1)=3.242     v(xs.xop1.zr)=3.02       v(xs.xop1.mr1)=3.242     v(xs.xop2.g1)=0.688
+ v(xs.xop2.g2)=0.688      v(xs.xop2.mir)=2.535     v(xs.xop2.nb1)=0.103     v(xs.xop2.nb2)=0.0428
+ v(xs.xop2.np1)=0.0848    v(xs.xop2.np2)=0.0471    v(xs.xop2.np3)=0.0209    v(xs.xop2.nr1)=0.0842
+ v(xs.xop2.nr2)=0.0469    v(xs.xop2.nr3)=0.0208    v(xs.xop2.ns1a)=0.0836   v(xs.xop2.ns1b)=0.0467
+ v(xs.xop2.ns1c)=0.0207   v(xs.xop2.ns2a)=0.0836   v(xs.xop2.ns2b)=0.0467   v(xs.xop2.ns2c)=0.0207
+ v(xs.xop2.nt1)=0.085     v(xs.xop2.nt2)=0.0472    v(xs.xop2.nt3)=0.021     v(xs.xop2.tail)=1.245
+ v(xs.xop2.vbnc)=0.867    v(xs.xop2.vbp)=2.531     v(xs.xop2.vbpc)=2.396    v(xs.xop2.x1)=0.253
+ v(xs.xop2.x2)=0.253      v(xs.xop2.yl)=0.254      v(xs.xop2.yr)=0.253      v(xs.xop2.zl)=3.141
+ v(xs.xop2.ml1)=3.266     v(xs.xop2.zr)=3.141      v(xs.xop2.mr1)=3.266
+ v(xs.xop1.ml)=3.02       v(xs.xop1.mr)=3.02       v(xs.xop2.ml)=3.141      v(xs.xop2.mr)=3.141
