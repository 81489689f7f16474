* single PMOS, the mirror output MP that feeds X of the active inductor, five fingers of 2.06/0.3 um, in an ntap ring
.subckt pmos_mp D G S B
XM1 D G S B sg13_lv_pmos w=10.3u l=0.3u ng=5
.ends pmos_mp
