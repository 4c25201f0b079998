* test cell: a resistor in series with an ideal input of gain 2, the resistor the only noise source
.param rseries=10k

.subckt clqc vdd vss inp inn out ibias
rseries inp sense {rseries}
eout out vss sense vss 2
vbias ibias vss 0
.ends clqc
