kit = "ihp-sg13g2"
limits = "signoff/clqc.limits.toml"

[model]
damping_floor = 0.0
