# ------------------------------------------------------------------------------
#  tables_config.toml    configuration of a small table case
# ------------------------------------------------------------------------------

include = "tests/cases/tables_config.limits.toml"

[[spec]]
name    = "current"
figure  = "function.idd_ua"
max     = 80
unit    = "uA"
corners = ["typical"]
about   = "mean current from vdd"

[[spec]]
name   = "settling"
figure = "startup.settle_us"
max    = 100
unit   = "us"
about  = "time from the supply ramp until I_PTAT settles"
