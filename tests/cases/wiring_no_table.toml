kit = "ihp-sg13g2"

[size]
seed = 16
