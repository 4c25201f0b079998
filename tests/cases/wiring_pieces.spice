* v2 in four pieces, as a resistance extraction names them
.subckt clqc vdd vss inp inn out ibias
X0 out__label1xt0 v2__label2xt0 vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.7u
Rw0 v2 v2__label2xn3 0.79478
Rw1 v2__label2xn3 v2__label2xt0 27.217
Rw2 v2__label2xn3 v2__label2xt1 27.217
Cw0 v2 vss 4f
Cw1 v2__label2xn3 vss 6f
Cw2 v2__label2xt0 out__label1xt0 7f
Cw3 v2__label2xt1 vss 8f
Cw4 v2__label2xn3 v2__label2xt1 100f
Cw5 v2 v2__label2xt0 100f
Cw6 out__label1xt0 vss 2f
Cw7 v3 vss 10f
Cw8 f1 vss 10f
Cw9 f2 vss 10f
Cw10 b vss 10f
Cw11 v2_1 vss 100f
.ends clqc
