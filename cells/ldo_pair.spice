* ldo_pair: written by amatchsizer.netlist from designs/ldo.toml
.subckt ldo_pair s da db ga gb
XM2 da ga s s sg13_hv_pmos w=4u l=1.5u ng=1 m=4
XM3 db gb s s sg13_hv_pmos w=4u l=1.5u ng=1 m=4
.ends ldo_pair
