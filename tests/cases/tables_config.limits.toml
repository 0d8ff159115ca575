# ------------------------------------------------------------------------------
#  tables_config.limits.toml    rows of a small table case
# ------------------------------------------------------------------------------

[[corner]]
name = "typical"

[[corner]]
name = "slow_cold"

[[spec]]
name   = "gain"
figure = "opamp.gain_db"
min    = 74
unit   = "dB"
about  = "DC gain of the op-amp at -40 and 125 C"

[[spec]]
name   = "offset"
figure = "opamp.offset_uv"
min    = -500
max    = 500
unit   = "uV"
about  = "input offset of the op-amp"
