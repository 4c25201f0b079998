* test cell: two real poles, plus a band-pass path that lifts the gain above 0 dB after the
* phase of the main path has passed -180 deg
.param twopi=6.283185307179586
.param dc_gain=1e4 pole1_hz=1k pole2_hz=20meg
.param bump_gain=3 bump_hz=200meg bump_q=10

.subckt clqc vdd vss inp inn out ibias
gfirst vss n1 inp inn 1m
rfirst n1 vss 1k
cfirst n1 vss {1/(twopi*pole1_hz*1k)}

gsecond vss n2 n1 vss 1m
rsecond n2 vss 1k
csecond n2 vss {1/(twopi*pole2_hz*1k)}

* series rlc with 1 kohm characteristic impedance, read across the resistor
ebump b1 vss inp inn {bump_gain}
lbump b1 b2 {1k/(twopi*bump_hz)}
cbump b2 b3 {1/(twopi*bump_hz*1k)}
rbump b3 vss {1k/bump_q}

emain main vss n2 vss {dc_gain}
eout out main b3 vss 1
vbias ibias vss 0
.ends clqc
