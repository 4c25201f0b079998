* clqc operating point, unity-gain buffer with the input at vdd/2
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/clqc_pair.spice
.include ../cells/clqc_cm.spice
.include ../cells/clqc.spice

* a shunt of 1 Tohm on every node lets newton find the operating point of the high-gain
* loop at -40 C, where it otherwise falls back to an unsettled transient op
.option rshunt=1e12

* klu solves the extracted netlist in about half the time of the default sparse solver
.option klu

.param vdd=3.3 ibias_tol=0 cload=10p
.param ibias_nominal=1u

* supply, and the bias feed from a source of its own so that its current can be read
vdd vdd 0 {vdd}
vfeed feed 0 {vdd}
ifeed feed ibias {ibias_nominal*(1+ibias_tol)}

vin inp 0 {vdd/2}
xdut vdd 0 inp out out ibias clqc
cload out 0 {cload}

.control
op
let iq_ua = -(i(vdd) + i(vfeed)) * 1e6
let vos_mv = (v(out) - v(inp)) * 1e3
print iq_ua vos_mv
.endc
.end
