* f1 lies 1 aF past its 15 fF and f2 1 aF inside it
.subckt clqc vdd vss inp inn out ibias
xmc1 m vcn f1 vss sg13_hv_nmos w=50u l=1u ng=5
xmc2 v2 vcn f2 vss sg13_hv_nmos w=50u l=1u ng=5
M1 v3 v2 vss vss sg13_hv_nmos w=2u l=0.7u
X2 out v3 vdd vdd sg13_hv_pmos
+ w=10u l=0.5u ng=10
R1 f1 f1__n1 1000
R2 b b__t0 15.49
R3 f2 m 2k
C1 f1 vss 10f
C2 f1__n1 m
+ 5.001fF
C3 f2 vss 0.014999p $ 14.999 fF
C4 v2 vss 20e-15
C5 v3 vss 12f
C6 b__t0 vss 10f
C7 out vss 40f
.ends clqc
