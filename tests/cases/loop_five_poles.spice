* test cell: a pole at 1 khz and four at 50 khz, whose gain crosses 0 dB after the phase has
* passed -360 deg
.param twopi=6.283185307179586

.subckt clqc vdd vss inp inn out ibias
gfirst vss n1 inp inn 1m
rfirst n1 vss 1k
cfirst n1 vss {1/(twopi*1k*1k)}

gsecond vss n2 n1 vss 1m
rsecond n2 vss 1k
csecond n2 vss {1/(twopi*50k*1k)}

gthird vss n3 n2 vss 1m
rthird n3 vss 1k
cthird n3 vss {1/(twopi*50k*1k)}

gfourth vss n4 n3 vss 1m
rfourth n4 vss 1k
cfourth n4 vss {1/(twopi*50k*1k)}

gfifth vss n5 n4 vss 1m
rfifth n5 vss 1k
cfifth n5 vss {1/(twopi*50k*1k)}

eout out vss n5 vss 1e4
vbias ibias vss 0
.ends clqc
