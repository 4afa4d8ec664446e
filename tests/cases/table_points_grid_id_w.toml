# Grid bias points, by default, that ask for ID/W, which only the off-grid limits hold
kit = "ihp-sg13g2"

[[point]]
name = "nmos_op"
device = "sg13_hv_nmos"
corner = "tt"
temp = 27
l_um = 1.0
vgs = 0.8
vds = 1.0
vsb = 0.0
figures = ["gm_id", "id_w"]
