* study variant area of cells/clqc_pair.spice, written by runs/clqc_noise/run.sh; not the design
.subckt clqc_pair inp inn d1 d2 s
XD1 s s s s sg13_hv_pmos w=65u l=4.333u ng=13
XA1 d1 inp s s sg13_hv_pmos w=65u l=4.333u ng=13
XB1 d2 inn s s sg13_hv_pmos w=65u l=4.333u ng=13
XB2 d2 inn s s sg13_hv_pmos w=65u l=4.333u ng=13
XA2 d1 inp s s sg13_hv_pmos w=65u l=4.333u ng=13
XD2 s s s s sg13_hv_pmos w=65u l=4.333u ng=13
.ends
