# test case: the width of the pair is a word
kit = "ihp-sg13g2"

[clqc_pair]
w = "sixty"
l = 1.0
nf = 6
guard = 1
