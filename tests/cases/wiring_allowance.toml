kit = "ihp-sg13g2"

[size.wiring]
v2 = 30
v3 = 20
f1 = 15
f2 = 15
b = 15
out = 50
