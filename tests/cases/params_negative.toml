# test case: the length of the pair is negative
kit = "ihp-sg13g2"

[clqc_pair]
w = 60.0
l = -1.0
nf = 6
guard = 1
