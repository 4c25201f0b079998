* test cell: settles at vdd/2 plus 0.55 times the input's distance from vdd/2
* slews at 1 mA rising and 0.5 mA falling
.subckt clqc vdd vss inp inn out ibias
btarget target vss v=0.5*v(vdd) + 0.55*(v(inp) - 0.5*v(vdd))
bout vss out i=max(min(v(target)-v(inn), 1m), -0.5m)
vbias ibias vss 0
.ends clqc
