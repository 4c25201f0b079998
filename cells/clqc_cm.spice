* clqc_cm
.subckt clqc_cm inp inn d1 d2 s
.ends
