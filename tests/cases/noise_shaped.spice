* test cell: a follower plus the noise of a resistor shunted by a capacitor, a pole at 1 kHz
.param twopi=6.283185307179586
.param rshaped=10k corner_hz=1k

.subckt clqc vdd vss inp inn out ibias
rshaped shaped vss {rshaped}
cshaped shaped vss {1/(twopi*corner_hz*rshaped)}
efollow follow vss inp vss 1
eout out follow shaped vss 1
vbias ibias vss 0
.ends clqc
