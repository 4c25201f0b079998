* clqc, hand-written and hand-sized
* needs the subcircuits clqc_pair and clqc_cm, and the kit's sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd
.subckt clqc vdd vss inp inn out ibias

* bias, 1 uA into ibias; nmos unit 4u/8u and pmos unit 4u/4u carry 0.5 uA each
xmb0 ibias ibias vss vss sg13_hv_nmos w=8u l=8u ng=2
xmb1 vbp ibias vss vss sg13_hv_nmos w=8u l=8u ng=2
xmb2 vbp vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2
xmb3 vcn vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2

* cascode bias: mb4 runs near the current density of mc2, so the folded nodes sit at the drop
* across rb (about 0.28 v) at every temperature. a plain diode gave a drop that rose with
* temperature and pushed mc2 out of saturation at 125 c.
xmb4 vcn vcn rb vss sg13_hv_nmos w=10u l=1u ng=1
* rb in eight straight segments of 62.5 um, as it is drawn
xrb1 rb rb_1 vss rppd w=0.5u l=62.5u
xrb2 rb_1 rb_2 vss rppd w=0.5u l=62.5u
xrb3 rb_2 rb_3 vss rppd w=0.5u l=62.5u
xrb4 rb_3 rb_4 vss rppd w=0.5u l=62.5u
xrb5 rb_4 rb_5 vss rppd w=0.5u l=62.5u
xrb6 rb_5 rb_6 vss rppd w=0.5u l=62.5u
xrb7 rb_6 rb_7 vss rppd w=0.5u l=62.5u
xrb8 rb_7 vss vss rppd w=0.5u l=62.5u

* first stage: pmos pair folded into nmos cascodes, pmos mirror load
xmt tail vbp vdd vdd sg13_hv_pmos w=32u l=4u ng=8
xpair inp inn f2 f1 tail clqc_pair
xms1 f1 ibias vss vss sg13_hv_nmos w=36u l=8u ng=9
xms2 f2 ibias vss vss sg13_hv_nmos w=36u l=8u ng=9
xmc1 m vcn f1 vss sg13_hv_nmos w=40u l=1u ng=4
xmc2 v2 vcn f2 vss sg13_hv_nmos w=40u l=1u ng=4
xmp1a m m vdd vdd sg13_hv_pmos w=18u l=3u ng=2
xmp1b v2 m vdd vdd sg13_hv_pmos w=18u l=3u ng=2

* cm1 into the output-side cascode source (gma1)
xcm1 f2 out clqc_cm

* -gma2: cm2 into the common-gate mg2, whose damping current is mirrored into v2 and
* taken out again by the matched sink mr. the mirror is kept small and cascoded because
* the 10 pF loop needs its pole far above the crossing, and the cascodes hold both of its
* devices at the same drain voltage so that no systematic current reaches v2.
xcm2 b v3 cap_cmim w=12.5u l=12.5u
xmd b ibias vss vss sg13_hv_nmos w=16u l=8u ng=4
xmg2 dgc vcn b vss sg13_hv_nmos w=16u l=1u ng=2
xmpgc dgc vbp dgs vdd sg13_hv_pmos w=8u l=0.5u ng=1
xmpg dgs dgc vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xmpg2 dgo dgc vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xmpoc v2 vbp dgo vdd sg13_hv_pmos w=8u l=0.5u ng=1
xmr v2 ibias vss vss sg13_hv_nmos w=16u l=8u ng=4

* second stage, non-inverting: mn2 into the mirror mp2a, mp2b, with the sink mn3 at v3
xmn2 a v2 vss vss sg13_hv_nmos w=2u l=0.7u ng=1
xmp2a a a vdd vdd sg13_hv_pmos w=4u l=1u ng=1
xmp2b v3 a vdd vdd sg13_hv_pmos w=4u l=1u ng=1
xmn3 v3 ibias vss vss sg13_hv_nmos w=6u l=8u ng=1

* push-pull output; mnl is twenty fingers of mn2, so it carries twenty times mn3's current
xmpl out v3 vdd vdd sg13_hv_pmos w=60u l=0.5u ng=6
xmnl out v2 vss vss sg13_hv_nmos w=40u l=0.7u ng=20
.ends clqc
