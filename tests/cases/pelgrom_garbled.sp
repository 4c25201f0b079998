* test case: a mismatch deck whose first two figures ran together on one line
vg g 0 1
r1 g 0 1k
.control
op
echo n0_ref_id_low = 1.000000e-06n0_ref_gm_low = 1.200000e-05
.endc
.end
