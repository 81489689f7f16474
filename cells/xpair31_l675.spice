* NMOS cross pair of unequal devices, three fingers against one, interleaved, in a ptap ring
.subckt xpair31_l675 D1 D2 S B
XM1 D1 D2 S B sg13_lv_nmos w=4.5u l=0.675u ng=3
XM2 D2 D1 S B sg13_lv_nmos w=1.5u l=0.675u ng=1
.ends xpair31_l675
