# Off-grid bias points that ask for Cgd/W, which only the grid limits hold
kit = "ihp-sg13g2"
limits = "off_grid"

[[point]]
name = "nmos_off_grid_cap"
device = "sg13_hv_nmos"
corner = "tt"
temp = 27
l_um = 1.1
vgs = 0.8
vds = 1.2
vsb = 0.4
figures = ["cgg_w", "cgd_w"]
