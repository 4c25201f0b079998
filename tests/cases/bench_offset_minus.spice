* test cell: the output is the input minus 3 mV
.subckt clqc vdd vss inp inn out ibias
efollow follow vss inp vss 1
voffset out follow -3m
vbias ibias vss 0
.ends clqc
