# test case: a finger count that is not whole
kit = "ihp-sg13g2"

[clqc_pair]
w = 60.0
l = 1.0
nf = 2.5
guard = 1
