* ldo_pair: written by amatchsizer.netlist from sizing.json
.subckt ldo_pair s da db ga gb
XM2_1 da ga s s sg13_hv_pmos w=7.25u l=0.8u ng=1 m=1
XM2_2 da ga s s sg13_hv_pmos w=7.25u l=0.8u ng=1 m=1
XM2_3 da ga s s sg13_hv_pmos w=7.25u l=0.8u ng=1 m=1
XM2_4 da ga s s sg13_hv_pmos w=7.25u l=0.8u ng=1 m=1
XM3_1 db gb s s sg13_hv_pmos w=7.25u l=0.8u ng=1 m=1
XM3_2 db gb s s sg13_hv_pmos w=7.25u l=0.8u ng=1 m=1
XM3_3 db gb s s sg13_hv_pmos w=7.25u l=0.8u ng=1 m=1
XM3_4 db gb s s sg13_hv_pmos w=7.25u l=0.8u ng=1 m=1
.ends ldo_pair
