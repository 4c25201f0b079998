* test cell: nodal model of review case s1 at 10 pf, output clamped to the rails
* v2 first-stage output, v3 second-stage output, a1 and a2 the inputs of the current buffers
.param cm1=10p gm1=45u gma1=135u gm2=33u gml=290u gmf=290u c2=0.15p c3=0.15p
.param ro2=50meg ro3=10meg rout=200k cm2=0.5p gma2=0

.subckt clqc vdd vss inp inn out ibias
g1 vss v2 inn inp {gm1}
ga1 v2 a1 vss a1 {gma1}
cm1 out a1 {cm1}
r2 v2 vss {ro2}
cc2 v2 vss {c2}
g2 vss v3 v2 vss {gm2}
r3 v3 vss {ro3}
cc3 v3 vss {c3}
cm2 v3 a2 {cm2}
ga2in a2 vss a2 vss {gma2}
ra2 a2 vss 1e12
ga2 v2 vss a2 vss {gma2}
gl out vss v3 vss {gml}
gf out vss v2 vss {gmf}
ro out vss {rout}

dhigh out vdd clamp
dlow vss out clamp
.model clamp d(is=1e-15)
vbias ibias vss 0
.ends clqc
