# test case: a file that is not TOML
kit = "ihp-sg13g2"

[clqc_pair
w = 60.0
l = = 1.0
