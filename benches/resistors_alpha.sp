resistors_alpha: alpha = R_BE/R_PTAT of the resistors block at trim code 32
* ------------------------------------------------------------------------------
*  resistors_alpha.sp    alpha at mid code against the schematic's segments
* ------------------------------------------------------------------------------
* The block is biased as in the sensor at 27 C: R_PTAT carries I_P = 1 uA with
* line B near VBE of a core unit, and R_BE has VBE3 across it. At code 32 the
* trim switches short bits 4..0, so tap5..tap1 are tied to vss here and only
* the bit-5 segment is in series with the 31 units.
*
* The design value is not typed in. The kit's rppd is not linear in its length:
* each segment has two heads of fixed resistance (rz) whose corner spread and
* temperature coefficient differ from the sheet's, so the schematic's alpha
* moves a little with the corner and the temperature (run with --schematic).
* A reference copy of the schematic's segments, built here from the kit's rppd
* with the lengths of cells/resistors.spice and biased alike, gives alpha_design
* at the corner being run; on the schematic alpha_error_pct is then zero.

.options reltol=1e-7 abstol=1e-16 vntol=1e-10

.param v_line_b = 0.63
.param i_ptat   = 1u
.param v_rbe    = 0.684

* ------------------------------------------------------------------------------
*  Block
* ------------------------------------------------------------------------------
xdut  node_bp line_b rbe_top tap6 tap5 tap4 tap3 tap2 tap1 vss  resistors
vvss  vss 0 0
vlb   line_b 0 {v_line_b}
ip    0 node_bp {i_ptat}
vrbe  rbe_top 0 {v_rbe}
vt5   tap5 vss 0
vt4   tap4 vss 0
vt3   tap3 vss 0
vt2   tap2 vss 0
vt1   tap1 vss 0

* ------------------------------------------------------------------------------
*  Reference: the schematic's segments at code 32, from the kit's rppd
* ------------------------------------------------------------------------------
vlbr  ref_lb 0 {v_line_b}
ipr   0 ref_bp {i_ptat}
vrber ref_rbe 0 {v_rbe}
xref_p0  ref_bp ref_p1 0 rppd w=3u l=148u
xref_p1  ref_p1 ref_p2 0 rppd w=3u l=148u
xref_p2  ref_p2 ref_p3 0 rppd w=3u l=148u
xref_p3  ref_p3 ref_p4 0 rppd w=3u l=148u
xref_p4  ref_p4 ref_lb 0 rppd w=3u l=1.33u
xref_b0  ref_rbe ref_b1 0 rppd w=3u l=148u
xref_b1  ref_b1 ref_b2 0 rppd w=3u l=148u
xref_b2  ref_b2 ref_b3 0 rppd w=3u l=148u
xref_b3  ref_b3 ref_b4 0 rppd w=3u l=148u
xref_b4  ref_b4 ref_b5 0 rppd w=3u l=148u
xref_b5  ref_b5 ref_b6 0 rppd w=3u l=148u
xref_b6  ref_b6 ref_b7 0 rppd w=3u l=148u
xref_b7  ref_b7 ref_b8 0 rppd w=3u l=148u
xref_b8  ref_b8 ref_b9 0 rppd w=3u l=148u
xref_b9  ref_b9 ref_b10 0 rppd w=3u l=148u
xref_b10  ref_b10 ref_b11 0 rppd w=3u l=148u
xref_b11  ref_b11 ref_b12 0 rppd w=3u l=148u
xref_b12  ref_b12 ref_b13 0 rppd w=3u l=148u
xref_b13  ref_b13 ref_b14 0 rppd w=3u l=148u
xref_b14  ref_b14 ref_b15 0 rppd w=3u l=148u
xref_b15  ref_b15 ref_b16 0 rppd w=3u l=148u
xref_b16  ref_b16 ref_b17 0 rppd w=3u l=148u
xref_b17  ref_b17 ref_b18 0 rppd w=3u l=148u
xref_b18  ref_b18 ref_b19 0 rppd w=3u l=148u
xref_b19  ref_b19 ref_b20 0 rppd w=3u l=148u
xref_b20  ref_b20 ref_b21 0 rppd w=3u l=148u
xref_b21  ref_b21 ref_b22 0 rppd w=3u l=148u
xref_b22  ref_b22 ref_b23 0 rppd w=3u l=148u
xref_b23  ref_b23 ref_b24 0 rppd w=3u l=148u
xref_b24  ref_b24 ref_b25 0 rppd w=3u l=148u
xref_b25  ref_b25 ref_b26 0 rppd w=3u l=148u
xref_b26  ref_b26 ref_b27 0 rppd w=3u l=148u
xref_b27  ref_b27 ref_b28 0 rppd w=3u l=148u
xref_b28  ref_b28 ref_b29 0 rppd w=3u l=148u
xref_b29  ref_b29 ref_b30 0 rppd w=3u l=148u
xref_b30  ref_b30 ref_t6 0 rppd w=3u l=148u
xref_t5  ref_t6 0 0 rppd w=3u l=151.6u

.control
set num_threads=1
set numdgt=8
op
let r_ptat = (v(node_bp) - v(line_b)) / @ip[dc]
let r_be = v(rbe_top) / -i(vrbe)
let alpha = r_be / r_ptat
let r_ptat_ref = (v(ref_bp) - v(ref_lb)) / @ipr[dc]
let r_be_ref = v(ref_rbe) / -i(vrber)
let alpha_design = r_be_ref / r_ptat_ref
let alpha_error_pct = 100 * (alpha / alpha_design - 1)
let r_ptat_kohm = r_ptat / 1k
let r_be_kohm = r_be / 1k
echo "r_ptat_kohm = $&r_ptat_kohm"
echo "r_be_kohm = $&r_be_kohm"
print alpha alpha_design
echo "alpha_error_pct = $&alpha_error_pct"
.endc

.end
