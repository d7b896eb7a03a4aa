# ------------------------------------------------------------------
# datasheet_limits.toml
# Specification part of the table generator's case
# ------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 85

[[spec]]
name   = "transimpedance"
figure = "ac.tz_10k_dbohm"
min    = 95
max    = 100
unit   = "dBohm"
about  = "differential transimpedance at 10 kHz"

[[spec]]
name   = "bandwidth"
figure = "ac.bw_hz"
min    = 250e3
unit   = "Hz"
about  = "-3 dB bandwidth"

[[spec]]
name      = "offset_3sigma"
figure    = "offset.vod_mv"
min       = -10
max       = 10
unit      = "mV"
samples   = 2
statistic = "3sigma"
stretch   = true
corners   = ["tt", "ss_cold", "ff_hot"]
reason    = "Held at every corner in this case."
about     = "output offset"

[[spec]]
name    = "active_power"
figure  = "power.active_uw"
max     = 250
unit    = "uW"
corners = ["tt"]
reason  = "Held at the typical corner only."

[[spec]]
name   = "model_bandwidth"
figure = "model.bw_error_pct"
max    = 10
unit   = "%"
about  = "a row whose bench is not configured"
