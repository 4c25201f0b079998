* clqc_pair
.subckt clqc_pair inp inn d1 d2 s
.ends
