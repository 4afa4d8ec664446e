# written by studies/offgrid_points/choose_points.py: VGS of each point from a direct
# ngspice sweep at its own bias (10 um in two fingers), aimed at the gm/ID in its comment.
# L, VDS and VSB lie between the tables' grid values, except L at the pass device's
# 0.45 um (PMOS) and the bias core's 10 um (NMOS).

kit = "ihp-sg13g2"
limits = "off_grid"

# gm/ID 16.00, peak 28.53 at this corner, temperature and bias
[[point]]
name = "n_core_tt"
device = "sg13_hv_nmos"
corner = "tt"
temp = 27
l_um = 10
vgs = 0.6341
vds = 0.83
vsb = 0.075
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 31.67, peak 37.26 at this corner, temperature and bias
[[point]]
name = "n_core_ss_cold"
device = "sg13_hv_nmos"
corner = "ss"
temp = -40
l_um = 10
vgs = 0.6374
vds = 0.71
vsb = 0.07
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 10.00, peak 21.04 at this corner, temperature and bias
[[point]]
name = "n_core_ff_hot"
device = "sg13_hv_nmos"
corner = "ff"
temp = 120
l_um = 10
vgs = 0.5783
vds = 0.95
vsb = 0.08
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 12.00, peak 29.58 at this corner, temperature and bias
[[point]]
name = "n_short_tt"
device = "sg13_hv_nmos"
corner = "tt"
temp = 27
l_um = 0.55
vgs = 0.8026
vds = 0.37
vsb = 0.15
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 19.58, peak 23.03 at this corner, temperature and bias
[[point]]
name = "n_ss_hot_peak"
device = "sg13_hv_nmos"
corner = "ss"
temp = 120
l_um = 0.7
vgs = 0.6888
vds = 1.37
vsb = 0.45
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 5.00, peak 39.76 at this corner, temperature and bias
[[point]]
name = "n_ff_cold_strong"
device = "sg13_hv_nmos"
corner = "ff"
temp = -40
l_um = 0.9
vgs = 1.114
vds = 0.78
vsb = 0.3
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 8.00, peak 31.18 at this corner, temperature and bias
[[point]]
name = "n_sf_high_vsb"
device = "sg13_hv_nmos"
corner = "sf"
temp = 27
l_um = 1.3
vgs = 1.0626
vds = 2.6
vsb = 0.85
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 14.00, peak 22.23 at this corner, temperature and bias
[[point]]
name = "n_fs_hot"
device = "sg13_hv_nmos"
corner = "fs"
temp = 120
l_um = 1.8
vgs = 0.6306
vds = 0.62
vsb = 0.33
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 32.65, peak 38.41 at this corner, temperature and bias
[[point]]
name = "n_tt_cold_peak"
device = "sg13_hv_nmos"
corner = "tt"
temp = -40
l_um = 3
vgs = 0.6534
vds = 1.7
vsb = 0.22
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 10.00, peak 30.86 at this corner, temperature and bias
[[point]]
name = "n_ss_room"
device = "sg13_hv_nmos"
corner = "ss"
temp = 27
l_um = 4.2
vgs = 1.039
vds = 0.78
vsb = 0.95
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 25.75, peak 30.29 at this corner, temperature and bias
[[point]]
name = "n_ff_room_peak"
device = "sg13_hv_nmos"
corner = "ff"
temp = 27
l_um = 6.5
vgs = 0.623
vds = 2.9
vsb = 0.52
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 6.00, peak 40.41 at this corner, temperature and bias
[[point]]
name = "n_sf_cold_strong"
device = "sg13_hv_nmos"
corner = "sf"
temp = -40
l_um = 0.52
vgs = 1.2325
vds = 1.15
vsb = 1.1
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 18.00, peak 37.86 at this corner, temperature and bias
[[point]]
name = "n_fs_cold_low_vds"
device = "sg13_hv_nmos"
corner = "fs"
temp = -40
l_um = 2.2
vgs = 0.6849
vds = 0.31
vsb = 0.05
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 12.00, peak 22.51 at this corner, temperature and bias
[[point]]
name = "n_tt_hot"
device = "sg13_hv_nmos"
corner = "tt"
temp = 120
l_um = 1.15
vgs = 0.7306
vds = 0.57
vsb = 0.38
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 12.00, peak 21.55 at this corner, temperature and bias
[[point]]
name = "n_ss_hot_long"
device = "sg13_hv_nmos"
corner = "ss"
temp = 120
l_um = 8
vgs = 0.6778
vds = 0.46
vsb = 0.26
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 7.00, peak 23.74 at this corner, temperature and bias
[[point]]
name = "n_ff_hot_short"
device = "sg13_hv_nmos"
corner = "ff"
temp = 120
l_um = 0.62
vgs = 0.9175
vds = 1.85
vsb = 0.68
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 8.00, peak 26.14 at this corner, temperature and bias
[[point]]
name = "p_pass_tt"
device = "sg13_hv_pmos"
corner = "tt"
temp = 27
l_um = 0.45
vgs = 0.8497
vds = 0.63
vsb = 0.07
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 16.46, peak 19.37 at this corner, temperature and bias
[[point]]
name = "p_pass_ff_hot"
device = "sg13_hv_pmos"
corner = "ff"
temp = 120
l_um = 0.45
vgs = 0.4379
vds = 1.45
vsb = 0.09
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 5.00, peak 34.09 at this corner, temperature and bias
[[point]]
name = "p_pass_ss_cold"
device = "sg13_hv_pmos"
corner = "ss"
temp = -40
l_um = 0.45
vgs = 1.1414
vds = 0.58
vsb = 0.06
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 15.00, peak 26.09 at this corner, temperature and bias
[[point]]
name = "p_tt_pair"
device = "sg13_hv_pmos"
corner = "tt"
temp = 27
l_um = 0.9
vgs = 0.788
vds = 0.43
vsb = 0.2
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 10.00, peak 19.99 at this corner, temperature and bias
[[point]]
name = "p_ss_hot"
device = "sg13_hv_pmos"
corner = "ss"
temp = 120
l_um = 1.8
vgs = 0.9611
vds = 0.77
vsb = 0.55
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 29.88, peak 35.15 at this corner, temperature and bias
[[point]]
name = "p_ff_cold_peak"
device = "sg13_hv_pmos"
corner = "ff"
temp = -40
l_um = 3
vgs = 0.789
vds = 1.6
vsb = 0.35
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 7.00, peak 21.08 at this corner, temperature and bias
[[point]]
name = "p_sf_hot_strong"
device = "sg13_hv_pmos"
corner = "sf"
temp = 120
l_um = 0.55
vgs = 1.0468
vds = 2.3
vsb = 0.8
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 12.00, peak 28.19 at this corner, temperature and bias
[[point]]
name = "p_fs_room"
device = "sg13_hv_pmos"
corner = "fs"
temp = 27
l_um = 1.3
vgs = 1.213
vds = 0.33
vsb = 1.05
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 20.00, peak 33.97 at this corner, temperature and bias
[[point]]
name = "p_tt_cold_long"
device = "sg13_hv_pmos"
corner = "tt"
temp = -40
l_um = 6.5
vgs = 0.833
vds = 0.88
vsb = 0.15
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 22.58, peak 26.56 at this corner, temperature and bias
[[point]]
name = "p_ss_room_peak"
device = "sg13_hv_pmos"
corner = "ss"
temp = 27
l_um = 2.2
vgs = 0.8561
vds = 2.75
vsb = 0.42
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 20.00, peak 26.80 at this corner, temperature and bias
[[point]]
name = "p_ff_room_low_vds"
device = "sg13_hv_pmos"
corner = "ff"
temp = 27
l_um = 0.6
vgs = 0.6793
vds = 0.17
vsb = 0.27
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 5.00, peak 35.99 at this corner, temperature and bias
[[point]]
name = "p_sf_cold_strong"
device = "sg13_hv_pmos"
corner = "sf"
temp = -40
l_um = 4.2
vgs = 1.3541
vds = 1.22
vsb = 0.65
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 15.00, peak 18.62 at this corner, temperature and bias
[[point]]
name = "p_fs_hot_long"
device = "sg13_hv_pmos"
corner = "fs"
temp = 120
l_um = 8
vgs = 0.6057
vds = 0.56
vsb = 0.12
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]

# gm/ID 17.83, peak 20.98 at this corner, temperature and bias
[[point]]
name = "p_tt_hot_peak"
device = "sg13_hv_pmos"
corner = "tt"
temp = 120
l_um = 1.15
vgs = 0.8931
vds = 1.9
vsb = 0.95
figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]
