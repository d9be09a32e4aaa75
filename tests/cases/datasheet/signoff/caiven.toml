include = "signoff/caiven.limits.toml"

[[bench]]
name = "dco"
command = "python3 benches/run.py dco"

[[bench]]
name = "power"
command = "python3 benches/run.py power"

[[bench]]
name = "model"
command = "python3 benches/run.py model"
