* test cell: the inputs swapped behind one pole, so the closed loop runs away from its operating point
.subckt clqc vdd vss inp inn out ibias
gswap vss n1 inn inp 1m
rswap n1 vss 1meg
cswap n1 vss 1p
eout out vss n1 vss 1
vbias ibias vss 0
.ends clqc
