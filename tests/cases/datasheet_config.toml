# ==============================================================================
# datasheet_config.toml  configuration of the datasheet test case
# ==============================================================================

include = "tests/cases/datasheet_limits.toml"
name    = "case"

[library]
cells     = ["tia", "ctle"]
schematic = "spice/{cell}.sp"

[[cell]]
name       = "tia"
layout     = "build/layout/tia.gds"
parasitics = "c"
extracted  = "build/layout/tia_lane.spice"

[[bench]]
name    = "lane"
cell    = ["tia", "ctle"]
command = "tclsh bench/lane.tcl"

[[bench]]
name    = "model"
cell    = ["tia", "ctle"]
command = "tclsh bench/lane.tcl -stop model"

[[bench]]
name    = "xtalk"
cell    = ["ctle"]
command = "tclsh bench/xtalk.tcl"

[[bench]]
name    = "offset"
cell    = ["tia", "ctle"]
command = "tclsh bench/offset.tcl"

[[spec]]
name   = "headroom"
figure = "oppoint.least_headroom_mv"
min    = 50
unit   = "mV"
about  = "least saturation margin"
