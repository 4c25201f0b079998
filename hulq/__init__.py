"""HULQ: sizing, layout and sign-off of multistage CMOS buffers on IHP SG13G2."""
