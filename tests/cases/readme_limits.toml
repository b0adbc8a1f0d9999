# ==============================================================================
# readme_limits.toml  locked part of the README test case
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
name   = "prbs_errors"
figure = "lane.bit_errors"
max    = 0
unit   = "bits"
about  = "PRBS7 errors"

[[spec]]
name   = "prbs_bits"
figure = "lane.bits_checked"
min    = 127
unit   = "bits"
about  = "bits compared"

[[spec]]
name   = "eye_height"
figure = "lane.eye_height_mv"
min    = 150
unit   = "mVppd"
about  = "inner eye height"

[[spec]]
name   = "eye_width"
figure = "lane.eye_width_ui"
min    = 0.6
unit   = "UI"
about  = "eye width"

[[spec]]
name   = "xtalk_closure"
figure = "xtalk.closure_pct"
max    = 25
unit   = "%"
about  = "eye height lost to the aggressors"

[[spec]]
name   = "input_noise"
figure = "noise.input_noise_na"
max    = 450
unit   = "nArms"
about  = "input-referred noise"

[[spec]]
name    = "energy"
figure  = "lane.energy_pj"
max     = 16
unit    = "pJ/bit"
corners = ["tt"]
reason  = "typical only"
about   = "every lane supply"

[[spec]]
name   = "model_eye_height"
figure = "model.eye_height_mv"
min    = 150
unit   = "mVppd"
about  = "long-run eye height"

[[spec]]
name    = "overload"
figure  = "overload.bit_errors"
max     = 0
unit    = "bits"
stretch = true
corners = ["ss"]
reason  = "slow corner only"
about   = "PRBS7 at 1.6 mApp"

[[spec]]
name    = "margin_1e12"
figure  = "model.margin_1e12_mv"
min     = 0
unit    = "mV"
stretch = true
about   = "margin at 1e-12"

[[spec]]
name    = "route_violations"
figure  = "flow.route_violations"
max     = 0
unit    = "markers"
corners = ["tt"]
reason  = "one flow run"
about   = "route violations"

[[spec]]
name    = "setup_slack_slow"
figure  = "flow.setup_slack_slow_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "one flow run"
about   = "setup slack at slow"

[[spec]]
name    = "hold_slack_slow"
figure  = "flow.hold_slack_slow_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "one flow run"
about   = "hold slack at slow"

[[spec]]
name    = "setup_slack_fast"
figure  = "flow.setup_slack_fast_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "one flow run"
about   = "setup slack at fast"

[[spec]]
name    = "hold_slack_fast"
figure  = "flow.hold_slack_fast_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "one flow run"
about   = "hold slack at fast"
