* test cell: drives the output with at most 1 mA rising and 0.5 mA falling
* 1 A/V holds the output within 1 mV of the input outside the limits
.subckt clqc vdd vss inp inn out ibias
bout vss out i=max(min(v(inp)-v(inn), 1m), -0.5m)
vbias ibias vss 0
.ends clqc
