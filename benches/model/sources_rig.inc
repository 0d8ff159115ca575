* ------------------------------------------------------------------------------
*  sources_rig.inc    source array and bias on replica gates
* ------------------------------------------------------------------------------

xbias  vgp vcp vcn ib1 ib2 vbe3 vdd 0  bias
xsa    vgp vgc vgn vcp vcn line_a node_bp rbe_top ct park trig trig_b
+      hr0 hr1 hr2 hr3 hr4 hr5 hr6 hr7 hr_b0 hr_b1 hr_b2 hr_b3 hr_b4 hr_b5 hr_b6 hr_b7
+      hf0 hf1 hf2 hf3 hf4 hf5 hf6 hf7 hf_b0 hf_b1 hf_b2 hf_b3 hf_b4 hf_b5 hf_b6 hf_b7
+      vdd 0  source_array

.include $ROOT/benches/held_lines.inc

* gate replicas, one unit each without its cascode
bgp    gate_p 0 i = 1.0e-6*(temper + 273.15)/300.15
xgp    gate_p gate_p vdd vdd  sg13_hv_pmos w=10u l=5u ng=1
vgps   vgp gate_p 0
bgc    gate_c 0 i = 1.67e-6*(1 - 0.003*(temper - 27))
xgc    gate_c gate_c vdd vdd  sg13_hv_pmos w=10u l=5u ng=1
vgcs   vgc gate_c 0

* sensed nodes and op-amp bias inputs
bla    la 0 v = 0.666 - 1.8e-3*(temper - 27)
vla    line_a la 0
vbp    node_bp la 0
bq3    q3 0 v = 0.688 - 1.9e-3*(temper - 27)
vq3    vbe3 q3 0
vrbe   rbe_top q3 0
vib1   ib1 0 0.91
vib2   ib2 0 0.73
