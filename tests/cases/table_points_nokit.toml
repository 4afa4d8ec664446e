# Bias points for a kit that is not on this machine
kit = "nokit"

[[point]]
name = "nmos_op"
device = "sg13_hv_nmos"
corner = "tt"
temp = 27
l_um = 1.0
vgs = 0.8
vds = 1.0
vsb = 0.0
figures = ["gm_id"]
