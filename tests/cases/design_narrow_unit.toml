kit = "ihp-sg13g2"

[pair]
cell = "ldo_pair"
device = "sg13_hv_pmos"
names = ["M2", "M3"]
units = 4
rows = 2
unit_w_um = 1.0
unit_l_um = 1.5

[fold]
cell = "ldo_fold"
device = "sg13_hv_nmos"
names = ["M4", "M5"]
units = 4
rows = 1
unit_w_um = 5.0
unit_l_um = 4.0

[mirror]
cell = "ldo_mirror"
device = "sg13_hv_pmos"
names = ["M8", "M9"]
units = 2
rows = 1
unit_w_um = 4.0
unit_l_um = 3.0
