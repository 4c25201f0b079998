* test case: a sweep of a source that is not in the circuit
vg g 0 0
r1 g 0 1k
.control
dc vnone 0 0.1 0.05
let sweeps = 2
print sweeps
.endc
.end
