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
name = "duty"
figure = "duty.error_pct"
max = 3.0
unit = "%"

[[spec]]
name = "duty_stretch"
figure = "duty.error_pct"
max = 1.5
unit = "%"
stretch = true

[[spec]]
name = "power"
figure = "power.power_mw"
max = 30
unit = "mW"
corners = ["tt"]
