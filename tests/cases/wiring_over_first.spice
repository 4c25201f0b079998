* v2 and out both above their allowances, v2 written first
.subckt clqc vdd vss inp inn out ibias
C1 v2 vss 25f
C2 v2 v3 6f
C3 out vss 45f
C4 out vdd 5.5f
C5 v3 vss 10f
C6 f1 vss 10f
C7 f2 vss 10f
C8 b vss 10f
.ends clqc
