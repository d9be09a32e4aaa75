include = "signoff/caiven.limits.toml"

[[bench]]
name = "dco"
command = "python3 benches/run.py dco"

[[bench]]
name = "duty"
command = "python3 benches/run.py duty"
