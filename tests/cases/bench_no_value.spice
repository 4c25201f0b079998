* test cell: the load resistor lacks its value, which ngspice drops with a warning only
.subckt clqc vdd vss inp inn out ibias
rload out vss
eout out vss inp vss 1
vbias ibias vss 0
.ends clqc
