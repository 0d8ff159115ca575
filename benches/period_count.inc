* ------------------------------------------------------------------------------
*  period_count.inc    rising edges of dcm_out since reset
* ------------------------------------------------------------------------------

* A 4-bit ripple counter in the testbench only, so that a transient can stop
* once the readout has its periods. It counts while enable is high.
.subckt period_count in enable count vss level=1.2
a_in    [in enable] [clock run] bridge_in
.model bridge_in adc_bridge in_low={0.45*level} in_high={0.55*level}
a_run   run stop inverter
.model inverter d_inverter

a_ff0   q0_b clock null stop q0 q0_b flop
a_ff1   q1_b q0_b  null stop q1 q1_b flop
a_ff2   q2_b q1_b  null stop q2 q2_b flop
a_ff3   q3_b q2_b  null stop q3 q3_b flop
.model flop d_dff

a_out   [q0 q1 q2 q3] [b0 b1 b2 b3] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1
bcount  count vss v = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3)
.ends period_count
