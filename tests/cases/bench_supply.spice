* test cell: 1 Mohm across the supply, the bias current straight to vss, the output a copy of the input
.subckt clqc vdd vss inp inn out ibias
rsupply vdd vss 1meg
vbias ibias vss 0
eout out vss inp vss 1
.ends clqc
