* test cell: the output is the input plus a fixed fraction of vdd
.param supply_fraction=1m

.subckt clqc vdd vss inp inn out ibias
efollow follow vss inp vss 1
eout out follow vdd vss {supply_fraction}
vbias ibias vss 0
.ends clqc
