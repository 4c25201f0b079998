* clqc study variant, not the design: cells/clqc.spice with mg2 under a second nmos cascode gated at vcn2 from the diode mb5
* needs the subcircuits clqc_pair and clqc_cm, written by hulq cells from specs/cells.toml, and the
* kit's sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd
.subckt clqc vdd vss inp inn out ibias

* bias, 1 uA into ibias; the nmos sinks mirror mb0 and the pmos sources mirror mb2
xmb0 ibias ibias vss vss sg13_hv_nmos w=8u l=8u ng=2
xmb1 vbp ibias vss vss sg13_hv_nmos w=8u l=8u ng=2
xmb2 vbp vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2
xmb3 vcn2 vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2

* cascode bias, 1 uA: mb4 runs near the current density of mc2, so the folded nodes sit at the
* drop across rb at every temperature. a plain diode gave a drop that rose with temperature and
* pushed mc2 out of saturation at 125 c.
* mb5, a copy of mb4 stacked on it, sets vcn2 for the upper cascode mg2b.
xmb5 vcn2 vcn2 vcn vss sg13_hv_nmos w=10u l=1u ng=1
xmb4 vcn vcn rb vss sg13_hv_nmos w=10u l=1u ng=1
xrb rb vss vss rppd w=0.5u l=500u

* first stage, 5.5 uA tail and 5.5 uA sinks: pmos pair folded into nmos cascodes, pmos mirror load
xmt tail vbp vdd vdd sg13_hv_pmos w=44u l=4u ng=11
xpair inp inn f2 f1 tail clqc_pair
xms1 f1 ibias vss vss sg13_hv_nmos w=44u l=8u ng=11
xms2 f2 ibias vss vss sg13_hv_nmos w=44u l=8u ng=11
xmc1 m vcn f1 vss sg13_hv_nmos w=50u l=1u ng=5
xmc2 v2 vcn f2 vss sg13_hv_nmos w=50u l=1u ng=5
xmp1a m m vdd vdd sg13_hv_pmos w=9u l=3u ng=1
xmp1b v2 m vdd vdd sg13_hv_pmos w=9u l=3u ng=1

* cm1 into the output-side cascode source (gma1)
xcm1 f2 out clqc_cm

* -gma2, 1.5 uA: cm2 into the common-gate mg2, whose damping current is mirrored into v2 and
* taken out again by the matched sink mr. the mirror is kept small and cascoded because
* the 10 pF loop needs its pole far above the crossing, and the cascodes hold both of its
* devices at the same drain voltage so that no systematic current reaches v2.
xcm2 b v3 cap_cmim w=13.5u l=13.5u
xmd b ibias vss vss sg13_hv_nmos w=12u l=8u ng=3
* the drain of mg2 sat one pmos gate drop below vdd, where impact ionization made
* its drain current follow the supply. the upper cascode mg2b now takes most of that drop.
* mg2b is half as long as mg2, which keeps the pole at eg clear of the 100 pf loop.
xmg2b dgc vcn2 eg vss sg13_hv_nmos w=16u l=0.5u ng=2
xmg2 eg vcn b vss sg13_hv_nmos w=16u l=1u ng=2
xmpgc dgc vbp dgs vdd sg13_hv_pmos w=56u l=0.5u ng=7
xmpg dgs dgc vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1
xmpg2 dgo dgc vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1
xmpoc v2 vbp dgo vdd sg13_hv_pmos w=56u l=0.5u ng=7
xmr v2 ibias vss vss sg13_hv_nmos w=12u l=8u ng=3

* second stage, non-inverting, 0.75 uA a branch: mn2 into the mirror mp2a, mp2b, sink mn3 at v3
xmn2 a v2 vss vss sg13_hv_nmos w=2u l=0.7u ng=1
xmp2a a a vdd vdd sg13_hv_pmos w=4u l=1u ng=1
xmp2b v3 a vdd vdd sg13_hv_pmos w=4u l=1u ng=1
xmn3 v3 ibias vss vss sg13_hv_nmos w=6u l=8u ng=1

* push-pull output, 10.5 uA; mnl mirrors mn2, so it carries mn3's current times their width ratio
xmpl out v3 vdd vdd sg13_hv_pmos w=60u l=0.5u ng=6
xmnl out v2 vss vss sg13_hv_nmos w=28u l=0.7u ng=14
.ends clqc
