[[corner]]
name = "tt"
params = { wire_scale = 1.0 }

[[corner]]
name = "ss"
params = { wire_scale = 1.0 }

[[corner]]
name = "ff"
params = { wire_scale = 1.0 }

[[spec]]
name = "band_low"
figure = "dco.low_ghz"
max = 1.5
unit = "GHz"

[[spec]]
name = "band_high"
figure = "dco.high_ghz"
min = 3.0
unit = "GHz"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 30
unit = "mW"
corners = ["tt"]

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 4.0
unit = "ps"
stretch = true

[[spec]]
name = "flow_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
