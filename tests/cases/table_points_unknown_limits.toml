# Bias points that name a set of limits the check does not have
kit = "ihp-sg13g2"
limits = "loose"

[[point]]
name = "nmos_op"
device = "sg13_hv_nmos"
corner = "tt"
temp = 27
l_um = 1.1
vgs = 0.8
vds = 1.2
vsb = 0.4
figures = ["gm_id"]
