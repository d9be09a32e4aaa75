[[crossing]]
name = "slow_cold"
corner = "ss"
at = { temp = -40 }
about = "ss at -40 °C"
benches = ["dco", "duty"]

[[crossing]]
name = "fast_hot"
corner = "ff"
at = { temp = 125, vdd = 0.665 }
about = "ff at 0.665 V and 125 °C"
benches = ["duty"]

[unrun]
phase_counter = "judged in the loop bench"
