# ------------------------------------------------------------------------------
#  constraint.sdc    timing constraints of the sequencer
# ------------------------------------------------------------------------------

current_design sequencer

# ------------------------------------------------------------------------------
#  Clock
# ------------------------------------------------------------------------------
# trig runs at 24 to 34 us with 37.5 % high at the sign-off corners, so its
# shortest high phase is about 9 us. The clock is set to 10 us with the same
# duty cycle, which leaves 3.75 us for the rising-to-falling transfer and at
# least a factor of 2.4 on every phase. Both edges are timed, because gray_f
# loads on the falling edge.

set clock_period 10000.0
set clock_high   3750.0

create_clock -name trig -period $clock_period -waveform [list 0.0 $clock_high] [get_ports trig]
set_clock_uncertainty -setup 0.2 [get_clocks trig]
set_clock_uncertainty -hold  0.1 [get_clocks trig]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------
# trig comes from the level_down shifter, whose n-type output stage is taken
# to give 1 ns edges, and rst_n from the controller's core logic, taken alike.

set_input_transition 1.0 [all_inputs]

# rst_n is released by the controller at any time against trig, and
# reset_sync retimes the release, so its removal check is dropped. The path
# keeps a 10 ns bound, of which 2 ns are taken for the controller's register
# and wire.
set_input_delay -clock trig 2.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
#  Outputs
# ------------------------------------------------------------------------------
# Every output drives one level_up input (two core gates and an sg13_hv_nmos
# gate) and its wire, taken as 10 fF. The shifter and the switches behind it
# get 1 us to settle before the next edge of the same bank.

set rising_outputs  [get_ports {st_r[*] chop_r}]
set falling_outputs [get_ports {st_f[*] chop_f}]

set_load 0.010 [all_outputs]

set_output_delay -clock trig -max 1000.0 $rising_outputs
set_output_delay -clock trig -min 0.0    $rising_outputs
set_output_delay -clock trig -clock_fall -max 1000.0 $falling_outputs
set_output_delay -clock trig -clock_fall -min 0.0    $falling_outputs
