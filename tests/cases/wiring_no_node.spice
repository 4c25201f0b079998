* no net b
.subckt clqc vdd vss inp inn out ibias
C1 v2 vss 25f
C2 v3 vss 10f
C6 f1 vss 10f
C7 f2 vss 10f
C9 out vss 10f
.ends clqc
