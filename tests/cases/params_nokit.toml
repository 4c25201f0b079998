# test case: a kit that is not on this machine
kit = "nokit"

[clqc_pair]
w = 60.0
l = 1.0
nf = 6
guard = 1
