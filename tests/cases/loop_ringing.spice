* test cell: a one-pole loop, plus a pair driven from the input alone, so that the probed loop
* gain never shows it. the pair's path is a ring_gain (s/w0) / (1 + 2 ring_damping s/w0 + (s/w0)^2)
* two-integrator loop, and a negative ring_damping makes it grow.
.param twopi=6.283185307179586
.param dc_gain=1e6 gbw_hz=1meg offset=0
.param ring_gain=0 ring_hz=10meg ring_damping=0.01
.param wring={twopi*ring_hz} cring=1p

.subckt clqc vdd vss inp inn out ibias
voffset inp shifted {offset}
gmain vss n1 shifted inn 1m
rmain n1 vss {dc_gain*1k}
cmain n1 vss {1/(twopi*gbw_hz*1k)}
emain main vss n1 vss 1

* c da/dt = w0 c (ring_gain inp - 2 ring_damping a - b), c db/dt = w0 c a
gdrive vss a inp vss {ring_gain*wring*cring}
gdamp a vss a vss {2*ring_damping*wring*cring}
gback a vss b vss {wring*cring}
ca a vss {cring}
gforward vss b a vss {wring*cring}
cb b vss {cring}

eout out main a vss 1
vbias ibias vss 0
.ends clqc
