* test cell: the output is held at 1.65 V whatever the input does
.subckt clqc vdd vss inp inn out ibias
vout out vss 1.65
vbias ibias vss 0
.ends clqc
