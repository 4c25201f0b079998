* clqc low-frequency gain of each stage, outer loop open for ac
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../cells/clqc_pair.spice
.include ../../cells/clqc_cm.spice
.include ../../cells/clqc.spice

.option rshunt=1e12

.param vdd=3.3 ibias_tol=0 cload=10p

vdd vdd 0 {vdd}
ifeed vdd ibias {1u*(1+ibias_tol)}
vin inp 0 {vdd/2}
xdut vdd 0 inp inn out ibias clqc
cload out 0 {cload}

* the inductor closes the loop at dc only, and the ac drive reaches inn through the capacitor
lfeed out inn 1e9
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1

.control
ac lin 1 1m 1m
let differential = v(inp) - v(inn)
let first = real(v(xdut.v2) / differential)
let second = real(v(xdut.v3) / v(xdut.v2))
let output_from_v2 = real(v(out) / v(xdut.v2))
let output_from_v3 = real(v(out) / v(xdut.v3))
let overall = real(v(out) / differential)
print first second output_from_v2 output_from_v3 overall
.endc
.end
