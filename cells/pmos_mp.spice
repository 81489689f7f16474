* single PMOS, the mirror output MP that feeds X of the active inductor, five fingers of 1.53/0.255 um, in an ntap ring
.subckt pmos_mp D G S B
XM1 D G S B sg13_lv_pmos w=7.65u l=0.255u ng=5
.ends pmos_mp
