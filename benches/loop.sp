loop gain of the PTAT and CTAT loops, double injection at each op-amp output
* ------------------------------------------------------------------------------
*  loop.sp    phase margin of both loops in four phases
* ------------------------------------------------------------------------------

.include $ROOT/cells/sensor.spice
.include $ROOT/benches/held_sensor.inc

* ------------------------------------------------------------------------------
*  Sensor with a probe at each op-amp output
* ------------------------------------------------------------------------------
* Each probe is a series voltage source and a shunt current source at the
* gate line, both at 0 V and 0 A for the operating point, so the loops stay
* closed at DC. One AC run injects voltage and a second injects current, and
* the two give the loop gain whatever the impedances on either side.
xs      vdd 0 ct park trig trig_b
+       hr0 hr1 hr2 hr3 hr4 hr5 hr6 hr7 hr_b0 hr_b1 hr_b2 hr_b3 hr_b4 hr_b5 hr_b6 hr_b7
+       chr chr_b
+       hf0 hf1 hf2 hf3 hf4 hf5 hf6 hf7 hf_b0 hf_b1 hf_b2 hf_b3 hf_b4 hf_b5 hf_b6 hf_b7
+       chf chf_b
+       tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5
+       op1_out vgp op2_out vgc  sensor

vinj1   vgp op1_out  dc 0 ac 0
iinj1   0   vgp      dc 0 ac 0
vinj2   vgc op2_out  dc 0 ac 0
iinj2   0   vgc      dc 0 ac 0

.control
set num_threads=1
optran 1 1 1 0 10u 0

* Phase 0 chops OP1 low and OP2 high, phase 2 the other way, so the two hold
* both chopper states of each op-amp. Each loop's worse margin is printed.
let ptat_worst = 360
let ctat_worst = 360
let phase = 0
while phase lt 4
  alterparam phase = $&phase
  reset
  op
  let found = 0
  let found = length(vct#branch)
  if found ne 1
    echo "error: no operating point in phase $&phase"
    quit 1
  end
  setplot const

  foreach loop 1 2
    * voltage injection: T_v = -v(driver side)/v(load side)
    alter @vinj{$loop}[acmag] = 1
    alter @iinj{$loop}[acmag] = 0
    ac dec 20 10 100meg
    if $loop eq 1
      let tv = -v(op1_out)/v(vgp)
    else
      let tv = -v(op2_out)/v(vgc)
    end
    set voltage_plot = $curplot

    * current injection: T_i = i(into driver)/i(into load)
    alter @vinj{$loop}[acmag] = 0
    alter @iinj{$loop}[acmag] = 1
    ac dec 20 10 100meg
    let returned = i(vinj{$loop})
    let ti = returned/(1 - returned)
    let tv = {$voltage_plot}.tv
    let gain = (tv*ti - 1)/(tv + ti + 2)
    alter @iinj{$loop}[acmag] = 0

    let gain_db = db(gain)
    let gain_deg = 180/pi*cph(gain)
    * curves for the datasheet
    wrdata loop_gain_{$loop}_phase{$&phase}.txt gain_db gain_deg
    meas ac crossover_hz when gain_db=0 fall=1
    meas ac crossover_deg find gain_deg at=crossover_hz
    let margin = 180 + crossover_deg
    let dc_db = gain_db[0]
    echo "loop $loop phase $&phase: dc gain $&dc_db dB, crossover $&crossover_hz Hz, margin $&margin deg"
    if $loop eq 1
      if margin lt ptat_worst
        let const.ptat_worst = margin
      end
    else
      if margin lt ctat_worst
        let const.ctat_worst = margin
      end
    end
    setplot const
  end
  let phase = phase + 2
end
echo "ptat_margin_deg = $&ptat_worst"
echo "ctat_margin_deg = $&ctat_worst"
.endc
