* single NMOS, M3 of the active inductor, one finger of 8.61/0.365 um, in a ptap ring
.subckt nmos_m3 D G S B
XM1 D G S B sg13_lv_nmos w=8.61u l=0.365u ng=1
.ends nmos_m3
