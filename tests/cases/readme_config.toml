# ==============================================================================
# readme_config.toml  configuration of the README test case
# ==============================================================================

include = "tests/cases/readme_limits.toml"
name    = "rufrx"

[[cell]]
name      = "tia"
layout    = "build/layout/tia.gds"
extracted = "build/layout/tia_lane.spice"

[[bench]]
name = "lane"
cell = ["tia", "ctle"]

[[bench]]
name = "model"
cell = ["tia", "ctle"]

[[bench]]
name = "oppoint"
cell = ["tia", "ctle"]

[[bench]]
name = "xtalk"
cell = ["tia", "ctle"]

[[bench]]
name = "noise"
cell = ["tia", "ctle"]

[[bench]]
name = "overload"
cell = ["tia", "ctle"]

[[bench]]
name       = "flow"
no_corners = "one run"

[[spec]]
name   = "least_headroom"
figure = "oppoint.least_headroom_mv"
min    = 50
unit   = "mV"
about  = "least saturation margin"
