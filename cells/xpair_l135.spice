* NMOS cross pair at a gate length of an odd multiple of 5 nm, in a ptap ring
.subckt xpair_l135 D1 D2 S B
XM1 D1 D2 S B sg13_lv_nmos w=4u l=0.135u ng=2
XM2 D2 D1 S B sg13_lv_nmos w=4u l=0.135u ng=2
.ends xpair_l135
