* test case: a deck that runs one sweep where two are expected
vg g 0 0
r1 g 0 1k
.control
dc vg 0 0.1 0.05
let sweeps = 1
print sweeps
.endc
.end
