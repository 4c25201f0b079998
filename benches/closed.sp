* clqc closed-loop response, unity-gain buffer driven at its input, output over input written out
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/clqc_pair.spice
.include ../cells/clqc_cm.spice
.include ../cells/clqc.spice

* the loop bench's shunt of 1 Tohm on every node, kept so that both benches linearize the
* buffer at the same operating point
.option rshunt=1e12

.param vdd=3.3 ibias_tol=0 cload=10p
.param ibias_nominal=1u

vdd vdd 0 {vdd}
ifeed vdd ibias {ibias_nominal*(1+ibias_tol)}

vin inp 0 dc {vdd/2} ac 1
xdut vdd 0 inp out out ibias clqc
cload out 0 {cload}

.control
ac dec 200 100k 1g
let points = length(frequency)
print points
wrdata closed.txt v(out)
.endc
.end
