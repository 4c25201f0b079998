* test cell: a one-pole loop whose output follows only within swing of vdd/2 and clips beyond it,
* so that a step reaches its level only where it stays inside that window
.param twopi=6.283185307179586
.param dc_gain=1e6 gbw_hz=1meg swing=0.6

.subckt clqc vdd vss inp inn out ibias
gmain vss n1 inp inn 1m
rmain n1 vss {dc_gain*1k}
cmain n1 vss {1/(twopi*gbw_hz*1k)}
bout out vss v = max(v(vdd, vss) / 2 - swing, min(v(vdd, vss) / 2 + swing, v(n1, vss)))
vbias ibias vss 0
.ends clqc
