# Bias points of the device tables' second simulations. Each point is run afresh in
# ngspice and compared with the tables at the figures it names.

kit = "ihp-sg13g2"

# gm/ID and gm/gds against a direct operating point, off the VGS grid and with body bias
[[point]]
name = "nmos_op"
device = "sg13_hv_nmos"
corner = "ss"
temp = -40
l_um = 1.0
vgs = 0.8125
vds = 1.0
vsb = 0.6
figures = ["gm_id", "gm_gds"]

[[point]]
name = "pmos_op"
device = "sg13_hv_pmos"
corner = "ff"
temp = 120
l_um = 2.5
vgs = 0.7125
vds = 0.5
vsb = 0.6
figures = ["gm_id", "gm_gds"]

# Cgg and Cgd against the AC gate current, in saturation and in weak inversion
[[point]]
name = "nmos_saturation_cap"
device = "sg13_hv_nmos"
corner = "tt"
temp = 27
l_um = 0.45
vgs = 1.2
vds = 1.0
vsb = 0.0
figures = ["cgg_w", "cgd_w"]

[[point]]
name = "nmos_weak_cap"
device = "sg13_hv_nmos"
corner = "tt"
temp = 27
l_um = 1.5
vgs = 0.4125
vds = 1.0
vsb = 0.0
figures = ["cgg_w", "cgd_w"]

[[point]]
name = "pmos_saturation_cap"
device = "sg13_hv_pmos"
corner = "tt"
temp = 27
l_um = 0.45
vgs = 1.2
vds = 1.0
vsb = 0.0
figures = ["cgg_w", "cgd_w"]

[[point]]
name = "pmos_weak_cap"
device = "sg13_hv_pmos"
corner = "tt"
temp = 27
l_um = 1.5
vgs = 0.45
vds = 1.0
vsb = 0.0
figures = ["cgg_w", "cgd_w"]

# in triode the intrinsic Cgd is about as large as the overlap, so its sign shows
[[point]]
name = "nmos_triode_cap"
device = "sg13_hv_nmos"
corner = "tt"
temp = 27
l_um = 1.0
vgs = 1.5
vds = 0.1
vsb = 0.0
figures = ["cgd_w"]

# ft against the unity current gain with the drain at AC ground, and ft_cgg against
# gm/(2 pi Cgg) of the same row. The two differ by 5 to 10 %, because the drain's capacitive
# current (Cdg, about 0.4 Cgg in saturation) adds to the current gain.
[[point]]
name = "nmos_ft"
device = "sg13_hv_nmos"
corner = "tt"
temp = 27
l_um = 0.45
vgs = 1.2
vds = 1.0
vsb = 0.0
figures = ["ft_cgg", "ft"]

[[point]]
name = "pmos_ft"
device = "sg13_hv_pmos"
corner = "tt"
temp = 27
l_um = 0.4
vgs = 1.5
vds = 1.0
vsb = 0.0
figures = ["ft_cgg", "ft"]

[[point]]
name = "nmos_ft_long"
device = "sg13_hv_nmos"
corner = "tt"
temp = 27
l_um = 2.5
vgs = 1.2
vds = 1.0
vsb = 0.0
figures = ["ft_cgg", "ft"]

[[point]]
name = "pmos_ft_long"
device = "sg13_hv_pmos"
corner = "tt"
temp = 27
l_um = 1.5
vgs = 1.0
vds = 1.0
vsb = 0.0
figures = ["ft_cgg", "ft"]
