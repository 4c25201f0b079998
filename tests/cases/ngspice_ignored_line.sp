* test case: the resistor line lacks its value, which ngspice drops with a warning only
vin in 0 dc 0 pulse(0 1 0 1p 1p 1 2)
r1 in out
r2 in out 1k
c1 out 0 1n
.tran 1n 5u
.meas tran tau when v(out)=0.632120559
.end
