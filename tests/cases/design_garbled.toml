kit = "ihp-sg13g2"
[pair
cell = "ldo_pair"
