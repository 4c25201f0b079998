* clqc slew rate, unity-gain buffer, 1 V step centred on vdd/2
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/clqc_pair.spice
.include ../cells/clqc_cm.spice
.include ../cells/clqc.spice

* a shunt of 1 Tohm on every node lets newton find the operating point of the high-gain
* loop at -40 C, where it otherwise falls back to an unsettled transient op
.option rshunt=1e12

* klu solves the extracted netlist in about half the time of the default sparse solver
.option klu

.param vdd=3.3 ibias_tol=0 cload=10p
.param ibias_nominal=1u

vdd vdd 0 {vdd}
ifeed vdd ibias {ibias_nominal*(1+ibias_tol)}

* rising edge at 2 us, falling edge at 22 us
vin inp 0 pulse({vdd/2-0.5} {vdd/2+0.5} 2u 1n 1n 20u 40u)
xdut vdd 0 inp out out ibias clqc
cload out 0 {cload}

.control
tran 10n 42u

* levels of the output step, each read just before an edge
meas tran low find v(out) at=1.99u
meas tran high find v(out) at=21.99u
let swing = high - low
let level10 = low + 0.1 * swing
let level90 = low + 0.9 * swing

* an output that moved less than half the step has no edge to measure
if swing < 0.5
  echo "error: the output moved $&swing V, less than half the 1 V step"
else
  meas tran rise10 when v(out)=level10 rise=1 td=2u
  meas tran rise90 when v(out)=level90 rise=1 td=2u
  meas tran fall90 when v(out)=level90 fall=1 td=22u
  meas tran fall10 when v(out)=level10 fall=1 td=22u
  let rise_v_per_us = 0.8 * swing / (rise90 - rise10) / 1e6
  let fall_v_per_us = 0.8 * swing / (fall10 - fall90) / 1e6
  let avg_v_per_us = (rise_v_per_us + fall_v_per_us) / 2
  print rise_v_per_us fall_v_per_us avg_v_per_us
end
.endc
.end
