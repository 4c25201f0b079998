* test case: rc low-pass, 1 kohm and 1 nF, so tau is 1 us and the corner 159.155 kHz
vin in 0 dc 0 ac 1 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n
.control
tran 1n 5u
meas tran tau when v(out)=0.632120559
ac dec 200 1k 10meg
meas ac f3db when vdb(out)=-3.0103
quit
.endc
.end
