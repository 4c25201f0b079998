* clqc operating point of the unity-gain buffer at vdd/2, with the nodes that the bias solve predicts
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../cells/clqc_pair.spice
.include ../../cells/clqc_cm.spice
.include ../../cells/clqc.spice

.option rshunt=1e12
.param vdd=3.3 ibias_tol=0

vdd vdd 0 {vdd}
ifeed vdd ibias {1u*(1+ibias_tol)}
vin inp 0 {vdd/2}
xdut vdd 0 inp out out ibias clqc
cload out 0 10p

.control
op
let vgs_pair_a = v(xdut.tail) - v(inp)
let vgs_mc2 = v(xdut.vcn) - v(xdut.f2)
let vgs_mnl = v(xdut.v2)
let id_mnl = @n.xdut.xmnl.nsg13_hv_nmos[ids]
let iq = -i(vdd)
let csb_mc2 = @n.xdut.xmc2.nsg13_hv_nmos[cjs]
let csb_mg2 = @n.xdut.xmg2.nsg13_hv_nmos[cjs]
let csb_mb4 = @n.xdut.xmb4.nsg13_hv_nmos[cjs]
print csb_mc2 csb_mg2 csb_mb4
let dgo = v(xdut.dgo)
let v2 = v(xdut.v2)
print dgo v2
print vgs_pair_a vgs_mc2 vgs_mnl id_mnl iq
.endc
.end
