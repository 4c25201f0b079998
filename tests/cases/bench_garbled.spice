* test cell: the output source's gain has an unbalanced parenthesis
.subckt clqc vdd vss inp inn out ibias
eout out vss inp vss {1*(2}
vbias ibias vss 0
.ends clqc
