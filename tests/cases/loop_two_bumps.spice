* test cell: three real poles, plus two band-pass paths above the first crossing whose gain
* and sign are set apart
.param twopi=6.283185307179586
.param dc_gain=1e4 pole1_hz=1k pole2_hz=20meg pole3_hz=40meg
.param bump_gain=-0.5 bump_hz=200meg bump2_gain=0 bump2_hz=600meg bump_q=10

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

* series rlc paths with 1 kohm characteristic impedance, read across the resistor
ebump b1 vss inp inn {bump_gain}
lbump b1 b2 {1k/(twopi*bump_hz)}
cbump b2 b3 {1/(twopi*bump_hz*1k)}
rbump b3 vss {1k/bump_q}

ebump2 c1 vss inp inn {bump2_gain}
lbump2 c1 c2 {1k/(twopi*bump2_hz)}
cbump2 c2 c3 {1/(twopi*bump2_hz*1k)}
rbump2 c3 vss {1k/bump_q}

emain main vss n3 vss {dc_gain}
ebumps bumps main b3 vss 1
eout out bumps c3 vss 1
vbias ibias vss 0
.ends clqc
