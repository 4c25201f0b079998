# test case: a parameter that no generator knows
kit = "ihp-sg13g2"

[clqc_pair]
w = 60.0
l = 1.0
nf = 6
guard = 1
width = 3.0
