* single PMOS, the mirror output MP that feeds X of the active inductor, four fingers of 1.03/0.3 um, in an ntap ring
.subckt pmos_mp D G S B
XM1 D G S B sg13_lv_pmos w=4.12u l=0.3u ng=4
.ends pmos_mp
