opamp open-loop gain bench
* ------------------------------------------------------------------------------
*  opamp.sp    open-loop gain of OP1 and OP2, both chopper states
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

.include $ROOT/benches/opamp_rig.inc

* probe source, swept over two points so the operating point can be measured
vprobe probe 0  0
rprobe probe 0  1meg

* ------------------------------------------------------------------------------
*  Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1

* operating point, offsets and supply current
dc vprobe 0 1 1
let offset_p0 = 1e3*(v(xp0.inp) - v(xp0.inm))
let offset_p1 = 1e3*(v(xp1.inp) - v(xp1.inm))
let offset_c0 = 1e3*(v(xc0.inp) - v(xc0.inm))
let offset_c1 = 1e3*(v(xc1.inp) - v(xc1.inm))
let idd_p0    = 1e6*i(v.xp0.vsup)
let idd_p1    = 1e6*i(v.xp1.vsup)
let idd_c0    = 1e6*i(v.xc0.vsup)
meas dc ptat_offset_mv_chop0 find offset_p0 at=0.5
meas dc ptat_offset_mv_chop1 find offset_p1 at=0.5
meas dc ctat_offset_mv_chop0 find offset_c0 at=0.5
meas dc ctat_offset_mv_chop1 find offset_c1 at=0.5
meas dc ptat_out_v           find v(outp0)  at=0.5
meas dc ctat_out_v           find v(outc0)  at=0.5
meas dc ptat_idd_ua_chop0    find idd_p0    at=0.5
meas dc ptat_idd_ua_chop1    find idd_p1    at=0.5
meas dc ctat_idd_ua_chop0    find idd_c0    at=0.5
let vdd_dc = v(vdd)[0]
set vdd_level = "$&vdd_dc"
set ptat_level = "$&ptat_out_v"
set ctat_level = "$&ctat_out_v"

* open-loop gain at the loop's output level
ac dec 10 1m 100meg
let gain_p0 = vdb(outp0) - vdb(xp0.inp, xp0.inm)
let gain_p1 = vdb(outp1) - vdb(xp1.inp, xp1.inm)
let gain_c0 = vdb(outc0) - vdb(xc0.inp, xc0.inm)
let gain_c1 = vdb(outc1) - vdb(xc1.inp, xc1.inm)
let phase_p0 = 180/pi*cph(v(outp0)/(v(xp0.inp) - v(xp0.inm)))
let phase_p1 = 180/pi*cph(v(outp1)/(v(xp1.inp) - v(xp1.inm)))
let phase_c0 = 180/pi*cph(v(outc0)/(v(xc0.inp) - v(xc0.inm)))
let phase_c1 = 180/pi*cph(v(outc1)/(v(xc1.inp) - v(xc1.inm)))
meas ac ptat_gain_db_chop0 find gain_p0 at=10m
meas ac ptat_gain_db_chop1 find gain_p1 at=10m
meas ac ctat_gain_db_chop0 find gain_c0 at=10m
meas ac ctat_gain_db_chop1 find gain_c1 at=10m
* near 0 degrees in both states when the chopper keeps the sign of the gain
meas ac ptat_phase_deg_chop0 find phase_p0 at=10m
meas ac ptat_phase_deg_chop1 find phase_p1 at=10m
meas ac ctat_phase_deg_chop0 find phase_c0 at=10m
meas ac ctat_phase_deg_chop1 find phase_c1 at=10m
meas ac ptat_ugf_hz_chop0 when gain_p0=0
meas ac ctat_ugf_hz_chop0 when gain_c0=0

let ptat_gain = min(ptat_gain_db_chop0, ptat_gain_db_chop1)
let ctat_gain = min(ctat_gain_db_chop0, ctat_gain_db_chop1)
echo "ptat_gain_db = $&ptat_gain"
echo "ctat_gain_db = $&ctat_gain"

* gain at both ends of the gate-line range, vdd - 1.4 V and vdd - 0.7 V
* Each sweep has its own stop frequency, so a sweep whose operating point
* failed is recognised by its stale frequency vector and prints nothing.
setplot const
let edge  = 0
while edge lt 2
  let level = $vdd_level - 1.4 + 0.7*edge
  let shift_p = level - $ptat_level
  let shift_c = level - $ctat_level
  let fstop = 11m + edge*1u
  alter vshp dc = $&shift_p
  alter vshc dc = $&shift_c
  ac lin 3 9m $&fstop
  let fresh  = abs(real(frequency[2]) - fstop) lt 1e-9
  let edge_p = min(vdb(outp0)[1] - vdb(xp0.inp, xp0.inm)[1], vdb(outp1)[1] - vdb(xp1.inp, xp1.inm)[1])
  let edge_c = min(vdb(outc0)[1] - vdb(xc0.inp, xc0.inm)[1], vdb(outc1)[1] - vdb(xc1.inp, xc1.inm)[1])
  if fresh
    if edge eq 0
      echo "ptat_gain_db_low = $&edge_p"
      echo "ctat_gain_db_low = $&edge_c"
    else
      echo "ptat_gain_db_high = $&edge_p"
      echo "ctat_gain_db_high = $&edge_c"
    end
  end
  setplot const
  let edge = edge + 1
end
.endc

.end
