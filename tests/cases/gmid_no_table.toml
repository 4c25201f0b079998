# test case: no [gmid] table
kit = "ihp-sg13g2"
limits = "signoff/clqc.limits.toml"
