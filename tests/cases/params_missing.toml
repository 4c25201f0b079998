# test case: the length of the pair is missing
kit = "ihp-sg13g2"

[clqc_pair]
w = 60.0
nf = 6
guard = 1
