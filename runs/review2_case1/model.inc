* nodal model of the clqc amplifier at 10 pF, hand-written
* node names follow the plan: v2 first-stage output, v3 second-stage output, a1 and a2 the
* low-impedance inputs of the current buffers Gma1 and -Gma2
.param cm1=10p gm1=45u gma1=135u gm2=33u gml=290u gmf=290u c2=0.15p c3=0.15p cl=10p
.param ro2=50meg ro3=10meg rout=200k cm2=0.5p gma2=0

.subckt nodal inp inn out
g1 0 v2 inn inp {gm1}
ga1 v2 a1 0 a1 {gma1}
cm1 out a1 {cm1}
r2 v2 0 {ro2}
cc2 v2 0 {c2}
g2 0 v3 v2 0 {gm2}
r3 v3 0 {ro3}
cc3 v3 0 {c3}
cm2 v3 a2 {cm2}
ga2in a2 0 a2 0 {gma2}
ra2 a2 0 1e12
ga2 v2 0 a2 0 {gma2}
gl out 0 v3 0 {gml}
gf out 0 v2 0 {gmf}
ro out 0 {rout}
cload out 0 {cl}
.ends
