* ldo_fold: written by amatchsizer.netlist from sizing.json
.subckt ldo_fold s da db ga gb
XM4_1 da ga s s sg13_hv_nmos w=9.5u l=10u ng=1 m=1
XM4_2 da ga s s sg13_hv_nmos w=9.5u l=10u ng=1 m=1
XM4_3 da ga s s sg13_hv_nmos w=9.5u l=10u ng=1 m=1
XM4_4 da ga s s sg13_hv_nmos w=9.5u l=10u ng=1 m=1
XM5_1 db gb s s sg13_hv_nmos w=9.5u l=10u ng=1 m=1
XM5_2 db gb s s sg13_hv_nmos w=9.5u l=10u ng=1 m=1
XM5_3 db gb s s sg13_hv_nmos w=9.5u l=10u ng=1 m=1
XM5_4 db gb s s sg13_hv_nmos w=9.5u l=10u ng=1 m=1
.ends ldo_fold
