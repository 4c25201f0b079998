* clqc operating point of every device, unity-gain buffer at vdd/2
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
let id_mb0 = @n.xdut.xmb0.nsg13_hv_nmos[ids]
let gm_mb0 = @n.xdut.xmb0.nsg13_hv_nmos[gm]
print id_mb0 gm_mb0
let id_mb1 = @n.xdut.xmb1.nsg13_hv_nmos[ids]
let gm_mb1 = @n.xdut.xmb1.nsg13_hv_nmos[gm]
print id_mb1 gm_mb1
let id_mb2 = @n.xdut.xmb2.nsg13_hv_pmos[ids]
let gm_mb2 = @n.xdut.xmb2.nsg13_hv_pmos[gm]
print id_mb2 gm_mb2
let id_mb3 = @n.xdut.xmb3.nsg13_hv_pmos[ids]
let gm_mb3 = @n.xdut.xmb3.nsg13_hv_pmos[gm]
print id_mb3 gm_mb3
let id_mb4 = @n.xdut.xmb4.nsg13_hv_nmos[ids]
let gm_mb4 = @n.xdut.xmb4.nsg13_hv_nmos[gm]
print id_mb4 gm_mb4
let id_mt = @n.xdut.xmt.nsg13_hv_pmos[ids]
let gm_mt = @n.xdut.xmt.nsg13_hv_pmos[gm]
print id_mt gm_mt
let id_ms1 = @n.xdut.xms1.nsg13_hv_nmos[ids]
let gm_ms1 = @n.xdut.xms1.nsg13_hv_nmos[gm]
print id_ms1 gm_ms1
let id_ms2 = @n.xdut.xms2.nsg13_hv_nmos[ids]
let gm_ms2 = @n.xdut.xms2.nsg13_hv_nmos[gm]
print id_ms2 gm_ms2
let id_mc1 = @n.xdut.xmc1.nsg13_hv_nmos[ids]
let gm_mc1 = @n.xdut.xmc1.nsg13_hv_nmos[gm]
print id_mc1 gm_mc1
let id_mc2 = @n.xdut.xmc2.nsg13_hv_nmos[ids]
let gm_mc2 = @n.xdut.xmc2.nsg13_hv_nmos[gm]
print id_mc2 gm_mc2
let id_mp1a = @n.xdut.xmp1a.nsg13_hv_pmos[ids]
let gm_mp1a = @n.xdut.xmp1a.nsg13_hv_pmos[gm]
print id_mp1a gm_mp1a
let id_mp1b = @n.xdut.xmp1b.nsg13_hv_pmos[ids]
let gm_mp1b = @n.xdut.xmp1b.nsg13_hv_pmos[gm]
print id_mp1b gm_mp1b
let id_md = @n.xdut.xmd.nsg13_hv_nmos[ids]
let gm_md = @n.xdut.xmd.nsg13_hv_nmos[gm]
print id_md gm_md
let id_mg2 = @n.xdut.xmg2.nsg13_hv_nmos[ids]
let gm_mg2 = @n.xdut.xmg2.nsg13_hv_nmos[gm]
print id_mg2 gm_mg2
let id_mpgc = @n.xdut.xmpgc.nsg13_hv_pmos[ids]
let gm_mpgc = @n.xdut.xmpgc.nsg13_hv_pmos[gm]
print id_mpgc gm_mpgc
let id_mpg = @n.xdut.xmpg.nsg13_hv_pmos[ids]
let gm_mpg = @n.xdut.xmpg.nsg13_hv_pmos[gm]
print id_mpg gm_mpg
let id_mpg2 = @n.xdut.xmpg2.nsg13_hv_pmos[ids]
let gm_mpg2 = @n.xdut.xmpg2.nsg13_hv_pmos[gm]
print id_mpg2 gm_mpg2
let id_mpoc = @n.xdut.xmpoc.nsg13_hv_pmos[ids]
let gm_mpoc = @n.xdut.xmpoc.nsg13_hv_pmos[gm]
print id_mpoc gm_mpoc
let id_mr = @n.xdut.xmr.nsg13_hv_nmos[ids]
let gm_mr = @n.xdut.xmr.nsg13_hv_nmos[gm]
print id_mr gm_mr
let id_mn2 = @n.xdut.xmn2.nsg13_hv_nmos[ids]
let gm_mn2 = @n.xdut.xmn2.nsg13_hv_nmos[gm]
print id_mn2 gm_mn2
let id_mp2a = @n.xdut.xmp2a.nsg13_hv_pmos[ids]
let gm_mp2a = @n.xdut.xmp2a.nsg13_hv_pmos[gm]
print id_mp2a gm_mp2a
let id_mp2b = @n.xdut.xmp2b.nsg13_hv_pmos[ids]
let gm_mp2b = @n.xdut.xmp2b.nsg13_hv_pmos[gm]
print id_mp2b gm_mp2b
let id_mn3 = @n.xdut.xmn3.nsg13_hv_nmos[ids]
let gm_mn3 = @n.xdut.xmn3.nsg13_hv_nmos[gm]
print id_mn3 gm_mn3
let id_mpl = @n.xdut.xmpl.nsg13_hv_pmos[ids]
let gm_mpl = @n.xdut.xmpl.nsg13_hv_pmos[gm]
print id_mpl gm_mpl
let id_mnl = @n.xdut.xmnl.nsg13_hv_nmos[ids]
let gm_mnl = @n.xdut.xmnl.nsg13_hv_nmos[gm]
print id_mnl gm_mnl
let id_pair_a1 = @n.xdut.xpair.xa1.nsg13_hv_pmos[ids]
let gm_pair_a1 = @n.xdut.xpair.xa1.nsg13_hv_pmos[gm]
print id_pair_a1 gm_pair_a1
let id_pair_a2 = @n.xdut.xpair.xa2.nsg13_hv_pmos[ids]
let gm_pair_a2 = @n.xdut.xpair.xa2.nsg13_hv_pmos[gm]
print id_pair_a2 gm_pair_a2
let id_pair_b1 = @n.xdut.xpair.xb1.nsg13_hv_pmos[ids]
let gm_pair_b1 = @n.xdut.xpair.xb1.nsg13_hv_pmos[gm]
print id_pair_b1 gm_pair_b1
let id_pair_b2 = @n.xdut.xpair.xb2.nsg13_hv_pmos[ids]
let gm_pair_b2 = @n.xdut.xpair.xb2.nsg13_hv_pmos[gm]
print id_pair_b2 gm_pair_b2
* gm1 of one input device (two units), and the source transconductance of the output-side cascode
let gm1 = @n.xdut.xpair.xa1.nsg13_hv_pmos[gm] + @n.xdut.xpair.xa2.nsg13_hv_pmos[gm]
let gma1 = @n.xdut.xmc2.nsg13_hv_nmos[gm] + @n.xdut.xmc2.nsg13_hv_nmos[gmb] + @n.xdut.xmc2.nsg13_hv_nmos[gds]
let gma2 = @n.xdut.xmg2.nsg13_hv_nmos[gm] + @n.xdut.xmg2.nsg13_hv_nmos[gmb] + @n.xdut.xmg2.nsg13_hv_nmos[gds]
let ratio = gma1 / gm1
print gm1 gma1 gma2 ratio
print v(xdut.v2) v(xdut.v3) v(xdut.f1) v(xdut.f2) v(xdut.vcn) v(xdut.vbp) v(xdut.tail) v(xdut.b) v(xdut.rb)
.endc
.end
