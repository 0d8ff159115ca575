resistors_alpha: alpha = R_BE/R_PTAT of the resistors block at trim code 32
* ------------------------------------------------------------------------------
*  resistors_alpha.sp    alpha at mid code against the schematic's segments
* ------------------------------------------------------------------------------
* The block is biased as in the sensor at 27 C: R_PTAT carries I_P = 1 uA with
* line B near VBE of a core unit, and R_BE has VBE3 across it. At code 32 the
* trim switches short bits 4..0, so tap5..tap1 are tied to vss here and only
* the bit-5 segment is in series with the 31 units.
*
* The design value is not typed in. Each rppd segment has two heads of fixed
* resistance whose corner spread and temperature coefficient differ from the
* sheet's, so alpha moves a little with corner and temperature. One kit rppd
* of each of the three lengths, at its string's current, gives the design
* value at the corner being run from the segment counts of cells/resistors.spice
* (R_PTAT four units and a head, R_BE 31 units and the bit-5 segment).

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
*  Reference segments
* ------------------------------------------------------------------------------
iru   0 ref_unit {i_ptat}
xru   ref_unit 0 0 rppd w=3u l=148u
irh   0 ref_head {i_ptat}
xrh   ref_head 0 0 rppd w=3u l=1.33u
irb   0 ref_be {v_rbe/409.9k}
xrb   ref_be 0 0 rppd w=3u l=148u
irt   0 ref_bit5 {v_rbe/409.9k}
xrt   ref_bit5 0 0 rppd w=3u l=151.6u

.control
set num_threads=1
set numdgt=8
op
let r_ptat = (v(node_bp) - v(line_b)) / @ip[dc]
let r_be = v(rbe_top) / -i(vrbe)
let alpha = r_be / r_ptat
let r_ptat_ref = 4*v(ref_unit)/@iru[dc] + v(ref_head)/@irh[dc]
let r_be_ref = 31*v(ref_be)/@irb[dc] + v(ref_bit5)/@irt[dc]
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
