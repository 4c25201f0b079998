* test cell: three real poles behind a differential gain, ideal output
.param twopi=6.283185307179586
.param dc_gain=1e4 pole1_hz=1k pole2_hz=20meg pole3_hz=50meg

.subckt clqc vdd vss inp inn out ibias
gfirst vss n1 inp inn 1m
rfirst n1 vss 1k
cfirst n1 vss {1/(twopi*pole1_hz*1k)}

gsecond vss n2 n1 vss 1m
rsecond n2 vss 1k
csecond n2 vss {1/(twopi*pole2_hz*1k)}

gthird vss n3 n2 vss 1m
rthird n3 vss 1k
cthird n3 vss {1/(twopi*pole3_hz*1k)}

eout out vss n3 vss {dc_gain}
vbias ibias vss 0
.ends clqc
