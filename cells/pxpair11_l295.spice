* PMOS cross pair of single-finger devices, 1.11/0.295 um, two dummies a side, in an ntap ring
.subckt pxpair11_l295 D1 D2 S B
XM1 D1 D2 S B sg13_lv_pmos w=1.11u l=0.295u ng=1
XM2 D2 D1 S B sg13_lv_pmos w=1.11u l=0.295u ng=1
.ends pxpair11_l295
