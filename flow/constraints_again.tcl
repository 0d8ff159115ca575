# ------------------------------------------------------------------------------
#  constraints_again.tcl    constraints read again after global routing
# ------------------------------------------------------------------------------

read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
