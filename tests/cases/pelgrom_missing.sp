* test case: a mismatch deck that stops after the first reference device
vg g 0 1
r1 g 0 1k
.control
op
let n0_ref_id_low = 1e-6
let n0_ref_gm_low = 1.2e-5
print n0_ref_id_low n0_ref_gm_low
.endc
.end
