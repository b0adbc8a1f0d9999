# ==============================================================================
# datasheet_limits.toml  locked part of the datasheet test case
# ==============================================================================

kind = "models"
kit  = "ihp-sg13g2"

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

[[spec]]
name   = "eye_height"
figure = "lane.eye_height_mv"
min    = 150
unit   = "mVppd"
about  = "inner eye height at the slicer input"

[[spec]]
name   = "closure"
figure = "xtalk.closure_pct"
max    = 25
unit   = "%"
about  = "eye height lost to the aggressors"

[[spec]]
name    = "offset"
figure  = "offset.residual_mv"
max     = 12
unit    = "mV"
samples = 3
about   = "offset after trim"

[[spec]]
name    = "energy"
figure  = "lane.energy_pj"
max     = 16
unit    = "pJ/bit"
corners = ["tt"]
reason  = "typical only"
about   = "every lane supply"

[[spec]]
name    = "margin"
figure  = "model.margin_mv"
min     = 0
unit    = "mV"
stretch = true
about   = "model margin at 1e-12"

[[spec]]
name    = "slack"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "the flow reports its own corners"
about   = "worst setup slack"
