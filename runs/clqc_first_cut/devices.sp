* clqc operating point of every device, unity-gain buffer at vdd/2
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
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
print @n.xdut.xmb0.nsg13_hv_nmos[ids] @n.xdut.xmb0.nsg13_hv_nmos[gm]
print @n.xdut.xmb1.nsg13_hv_nmos[ids] @n.xdut.xmb1.nsg13_hv_nmos[gm]
print @n.xdut.xmb2.nsg13_hv_pmos[ids] @n.xdut.xmb2.nsg13_hv_pmos[gm]
print @n.xdut.xmb3.nsg13_hv_pmos[ids] @n.xdut.xmb3.nsg13_hv_pmos[gm]
print @n.xdut.xmb4.nsg13_hv_nmos[ids] @n.xdut.xmb4.nsg13_hv_nmos[gm]
print @n.xdut.xmt.nsg13_hv_pmos[ids] @n.xdut.xmt.nsg13_hv_pmos[gm]
print @n.xdut.xms1.nsg13_hv_nmos[ids] @n.xdut.xms1.nsg13_hv_nmos[gm]
print @n.xdut.xms2.nsg13_hv_nmos[ids] @n.xdut.xms2.nsg13_hv_nmos[gm]
print @n.xdut.xmc1.nsg13_hv_nmos[ids] @n.xdut.xmc1.nsg13_hv_nmos[gm]
print @n.xdut.xmc2.nsg13_hv_nmos[ids] @n.xdut.xmc2.nsg13_hv_nmos[gm]
print @n.xdut.xmp1a.nsg13_hv_pmos[ids] @n.xdut.xmp1a.nsg13_hv_pmos[gm]
print @n.xdut.xmp1b.nsg13_hv_pmos[ids] @n.xdut.xmp1b.nsg13_hv_pmos[gm]
print @n.xdut.xmd.nsg13_hv_nmos[ids] @n.xdut.xmd.nsg13_hv_nmos[gm]
print @n.xdut.xmg2.nsg13_hv_nmos[ids] @n.xdut.xmg2.nsg13_hv_nmos[gm]
print @n.xdut.xmpgc.nsg13_hv_pmos[ids] @n.xdut.xmpgc.nsg13_hv_pmos[gm]
print @n.xdut.xmpg.nsg13_hv_pmos[ids] @n.xdut.xmpg.nsg13_hv_pmos[gm]
print @n.xdut.xmpg2.nsg13_hv_pmos[ids] @n.xdut.xmpg2.nsg13_hv_pmos[gm]
print @n.xdut.xmpoc.nsg13_hv_pmos[ids] @n.xdut.xmpoc.nsg13_hv_pmos[gm]
print @n.xdut.xmr.nsg13_hv_nmos[ids] @n.xdut.xmr.nsg13_hv_nmos[gm]
print @n.xdut.xmn2.nsg13_hv_nmos[ids] @n.xdut.xmn2.nsg13_hv_nmos[gm]
print @n.xdut.xmp2a.nsg13_hv_pmos[ids] @n.xdut.xmp2a.nsg13_hv_pmos[gm]
print @n.xdut.xmp2b.nsg13_hv_pmos[ids] @n.xdut.xmp2b.nsg13_hv_pmos[gm]
print @n.xdut.xmn3.nsg13_hv_nmos[ids] @n.xdut.xmn3.nsg13_hv_nmos[gm]
print @n.xdut.xmpl.nsg13_hv_pmos[ids] @n.xdut.xmpl.nsg13_hv_pmos[gm]
print @n.xdut.xmnl.nsg13_hv_nmos[ids] @n.xdut.xmnl.nsg13_hv_nmos[gm]
print @n.xdut.xpair.xa1.nsg13_hv_pmos[ids] @n.xdut.xpair.xa1.nsg13_hv_pmos[gm]
print @n.xdut.xpair.xa2.nsg13_hv_pmos[ids] @n.xdut.xpair.xa2.nsg13_hv_pmos[gm]
print @n.xdut.xpair.xb1.nsg13_hv_pmos[ids] @n.xdut.xpair.xb1.nsg13_hv_pmos[gm]
print @n.xdut.xpair.xb2.nsg13_hv_pmos[ids] @n.xdut.xpair.xb2.nsg13_hv_pmos[gm]
* gm1 of one input device (two units), and the source transconductance of the output-side cascode
let gm1 = @n.xdut.xpair.xa1.nsg13_hv_pmos[gm] + @n.xdut.xpair.xa2.nsg13_hv_pmos[gm]
let gma1 = @n.xdut.xmc2.nsg13_hv_nmos[gm] + @n.xdut.xmc2.nsg13_hv_nmos[gmb] + @n.xdut.xmc2.nsg13_hv_nmos[gds]
let gma2 = @n.xdut.xmg2.nsg13_hv_nmos[gm] + @n.xdut.xmg2.nsg13_hv_nmos[gmb] + @n.xdut.xmg2.nsg13_hv_nmos[gds]
let ratio = gma1 / gm1
print gm1 gma1 gma2 ratio
print v(xdut.v2) v(xdut.v3) v(xdut.f1) v(xdut.f2) v(xdut.vcn) v(xdut.vbp) v(xdut.tail) v(xdut.b)
.endc
.end
