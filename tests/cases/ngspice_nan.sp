* test case: the spread figure comes out as nan, beside a good current figure
vin in 0 dc 1
r1 in 0 1k
.control
op
let big = 1e308 * 10
let spread = big - big
echo "current = $&i(vin)"
echo "spread = $&spread"
quit
.endc
.end
