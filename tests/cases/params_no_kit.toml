# test case: no kit is named

[clqc_pair]
w = 60.0
l = 1.0
nf = 6
guard = 1
