kit = "ihp-sg13g2"
limits = "signoff/clqc.limits.toml"

[model]
