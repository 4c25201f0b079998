* test cell: two real poles behind a series output resistance, with a resistor and a
* capacitor from the inverting input to vss
.param twopi=6.283185307179586
.param dc_gain=1e4 pole1_hz=1k pole2_hz=50meg
.param rout=1k rin=1k cin=5p

.subckt clqc vdd vss inp inn out ibias
gfirst vss n1 inp inn 1m
rfirst n1 vss 1k
cfirst n1 vss {1/(twopi*pole1_hz*1k)}

gsecond vss n2 n1 vss 1m
rsecond n2 vss 1k
csecond n2 vss {1/(twopi*pole2_hz*1k)}

eout drive vss n2 vss {dc_gain}
rout drive out {rout}

rin inn vss {rin}
cin inn vss {cin}
vbias ibias vss 0
.ends clqc
