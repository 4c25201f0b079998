second review case 1: loop gain of the nodal model, outer loop broken at inn
.include model.inc
vt inn 0 dc 0 ac 1
vp inp 0 dc 0
x1 inp inn out nodal
.control
ac dec 50 1 1e10
let t = -v(out)/v(inn)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac crossing_hz find frequency when mag=0 cross=1
meas ac phase_deg find ph when mag=0 cross=1
meas ac peak_db max mag from=2e6 to=1e10
let pm_first_deg = 180 + phase_deg
print pm_first_deg
.endc
.end
