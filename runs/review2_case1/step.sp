second review case 1: closed-loop 1 mV step of the nodal model as a unity-gain buffer
.include model.inc
vp inp 0 dc 0 pulse(0 1m 10n 1n 1n 1 2)
x1 inp out out nodal
.control
tran 1n 3u
meas tran late_max_v max v(out) from=2.5u to=3u
meas tran late_min_v min v(out) from=2.5u to=3u
.endc
.end
