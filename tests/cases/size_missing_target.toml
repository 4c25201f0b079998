# the sizing settings without a target for gbw_1n
kit = "ihp-sg13g2"
limits = "signoff/clqc.limits.toml"

[bias]
# a device is near the edge of saturation where its VDS is less than its saturation voltage
# plus this margin (V)
saturation_margin = 0.05

[model]
# a closed-loop pair damped under this ratio is reported as underdamped. the floor only guards
# pairs near the axis, since a lightly damped pair far above the crossing can be harmless, and the
# closed-loop gain above five times the crossing is the figure that bounds the rest.
damping_floor = 0.1

# sizing. the targets are design choices inside the specification's limits, because the model's
# error and the layout's parasitics both eat margin
[size]
signoff = "signoff/clqc.toml"
seed = 16
rounds = 1
trials = 100
# model processes; each keeps the tables of its own corners and temperatures
workers = 3
# points a decade of the model's sweep while scoring; crossings and the closed-loop peak are
# placed between them
per_decade = 100

[size.targets]
# dB, where the loop bench reads far more on every design so far
dc_gain = 95
# MHz, a tenth above the limit for the model's error and the wiring
# deg, five above the limits
pm_10p = 45
pm_1n = 45
# V/us; the model takes the tail current into Cm1, which read 5 % above the bench on the first cut
slew_1n = 0.17
# uA, without mismatch and with its 3 sigma
iq = 36
iq_mismatch = 39
# mV, the systematic offset plus 3 sigma
offset = 7
# dB, half a decibel under the row's bound
cl_peak = -0.5

# wiring capacitance (fF) that each internal node carries while a trial is scored. v2 decides
# the 100 pF closed-loop peak, so it gets the most.
[size.wiring]
v2 = 30
v3 = 20
f1 = 15
f2 = 15
b = 15
out = 50

# the sigma of 40 fixed seeds over the sigma that the Pelgrom coefficients give, measured on the
# first cut at the row's worst condition
[size.sample_ratio]
iq_mismatch = 1.0
offset = 1.0
