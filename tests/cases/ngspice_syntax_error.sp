* test case: the resistor's value has an unbalanced parenthesis
vin in 0 dc 0 pulse(0 1 0 1p 1p 1 2)
r1 in out {1k*(2}
c1 out 0 1n
.tran 1n 5u
.meas tran tau when v(out)=0.632120559
.end
