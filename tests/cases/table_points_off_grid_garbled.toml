# Off-grid bias points in a file that is not TOML
kit = "ihp-sg13g2"
limits = "off_grid"

[[point]]
name = "n_core_tt"
device = "sg13_hv_nmos
l_um = 10
