# test case: a kit that is not on this machine
kit = "nokit"
limits = "signoff/clqc.limits.toml"

[gmid]
workers = 1
temperatures = [-40, 27, 125]
vgs_step = 0.05
vgs_max = 1.0
vds = [0.5, 1.0]
vsb = [0.0]

[gmid.sg13_hv_nmos]
lengths = [1.0]
finger_widths = [4.0]

[gmid.sg13_hv_pmos]
lengths = [1.0]
finger_widths = [4.0]

[gmid.rppd]
widths = [0.5]
lengths = [20.0, 1000.0]

[gmid.cap_cmim]
widths = [5.0, 12.5, 26.0, 50.0]
lengths = [5.0, 12.5, 26.0, 50.0]
