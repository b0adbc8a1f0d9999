# ==============================================================================
# readme_tia.toml  TIA configuration of the README test case
# ==============================================================================

kind = "analog"
kit  = "ihp-sg13g2"
name = "tia"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.14
temp    = 85

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.26
temp    = -20

[[bench]]
name = "tia"

[[spec]]
name   = "bandwidth"
figure = "tia.bandwidth_ghz"
min    = 1.0
unit   = "GHz"
about  = "TIA bandwidth"
