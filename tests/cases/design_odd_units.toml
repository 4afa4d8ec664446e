kit = "ihp-sg13g2"

[pair]
cell = "ldo_pair"
device = "sg13_hv_pmos"
names = ["M2", "M3"]
units = 3
rows = 2
unit_w_um = 4.0
unit_l_um = 1.5
