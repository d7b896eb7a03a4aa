# ------------------------------------------------------------------
# datasheet_config.toml
# Project part of the table generator's case
# ------------------------------------------------------------------

include = "tests/cases/datasheet_limits.toml"

[[bench]]
name    = "ac"
command = "true"

[[bench]]
name    = "offset"
command = "true"

[[bench]]
name    = "power"
command = "true"

[[bench]]
name = "classab_hd3"
deck = "benches/classab_hd3.sp"

[[spec]]
name   = "classab_hd3"
figure = "classab_hd3.hd3_db"
max    = -32
unit   = "dB"
about  = "open-loop HD3 of one output stage"

[[spec]]
name    = "classab_iq"
figure  = "offset.iq_min_ua"
min     = 6
unit    = "uA"
samples = 2
corners = ["tt", "ss_cold", "ff_hot"]
reason  = "Held at every corner in this case."
about   = "smallest output-device Iq"
