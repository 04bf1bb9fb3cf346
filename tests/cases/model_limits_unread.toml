# ----------------------------------------------------------------------------
# model_limits_unread.toml   an array over three lines, not read
# ----------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
params  = [
    "vddh",
]

[[bench]]
name    = "model"
command = "tclsh bench/model.tcl"

[[spec]]
name   = "iq"
figure = "iq.core_ua"
max    = 150            # typical corner
unit   = "uA"

[[spec]]
name   = "model"
figure = "model.err_max_lsb"
max    = 0.25
unit   = "LSB"
about  = "model delay against the channel, # of LSB"

[[spec]]
name   = "array"
figure = "model.array_failures"
min    = 0
max    = 0
