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
name = "logic_reset"
figure = "reset.unknown_outputs"
max = 0
corners = ["tt"]

[[spec]]
name = "flow_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["ss"]
