* ldo_mirror: written by amatchsizer.netlist from sizing.json
.subckt ldo_mirror s da db ga gb
XM8_1 da ga s s sg13_hv_pmos w=6u l=10u ng=1 m=1
XM8_2 da ga s s sg13_hv_pmos w=6u l=10u ng=1 m=1
XM9_1 db gb s s sg13_hv_pmos w=6u l=10u ng=1 m=1
XM9_2 db gb s s sg13_hv_pmos w=6u l=10u ng=1 m=1
.ends ldo_mirror
