* cross-coupled NMOS pair of the active inductor (M1 and M4), in a ptap ring
* M1 drains D1 and is driven by D2; M2 drains D2 and is driven by D1
.subckt xpair D1 D2 S B
XM1 D1 D2 S B sg13_lv_nmos w=4u l=0.13u ng=2
XM2 D2 D1 S B sg13_lv_nmos w=4u l=0.13u ng=2
.ends xpair
