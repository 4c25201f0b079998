* test cell: the first stage's transconductance has no value
.subckt clqc vdd vss inp inn out ibias
gfirst vss n1 inp inn
rfirst n1 vss 1k
eout out vss n1 vss 1e4
vbias ibias vss 0
.ends clqc
