* single NMOS, M3 of the active inductor, one finger of 7.96/0.56 um, in a ptap ring
.subckt nmos_m3 D G S B
XM1 D G S B sg13_lv_nmos w=7.96u l=0.56u ng=1
.ends nmos_m3
