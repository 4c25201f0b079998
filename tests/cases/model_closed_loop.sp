* closed-loop ac of a cell as a unity-gain buffer, written out for a fit
.lib cornerMOShv.lib mos_tt
.include ../../cells/clqc.spice

.param vdd=3.3 cload=10p start=1meg stop=10meg
.csparam start={start}
.csparam stop={stop}

vdd vdd 0 {vdd}
vin inp 0 dc {vdd/2} ac 1
xdut vdd 0 inp out out ibias clqc
cload out 0 {cload}

.control
ac dec 2000 $&start $&stop
wrdata closed.txt v(out)
let points = length(frequency)
print points
.endc
.end
