* test cell: two ideal sources hold the output at different voltages, so no operating point exists
.subckt clqc vdd vss inp inn out ibias
vhigh out vss 2
vlow out vss 1
vbias ibias vss 0
.ends clqc
