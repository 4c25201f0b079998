* test cell: the output is the input plus vdd through a first-order high-pass at 1 MHz
.param twopi=6.283185307179586
.param corner_hz=1meg

.subckt clqc vdd vss inp inn out ibias
ccouple vdd coupled 1p
rcouple coupled vss {1/(twopi*corner_hz*1p)}
efollow follow vss inp vss 1
eout out follow coupled vss 1
vbias ibias vss 0
.ends clqc
