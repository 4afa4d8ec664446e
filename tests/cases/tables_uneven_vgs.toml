# Device tables whose VGS top is not a whole number of steps
kit = "ihp-sg13g2"

# reference device
w_um = 10.0
ng = 2

corners = ["tt", "ss", "ff", "sf", "fs"]
temps = [-40, 27, 120]

vgs_step = 0.025
vgs_max = 3.31
vds = [0.1, 0.25, 0.5, 1.0, 2.0, 3.3]
vsb = [0.0, 0.6, 1.2]

[devices.sg13_hv_nmos]
l_um = [0.45, 0.6, 0.8, 1.0, 1.5, 2.5, 5.0, 10.0]

[devices.sg13_hv_pmos]
l_um = [0.4, 0.45, 0.7, 1.0, 1.5, 2.5, 5.0, 10.0]
