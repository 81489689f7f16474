* NMOS pair of unequal devices, M1 and M4 of the active inductor, each on its own diffusion, M1's gate on G1, M4 a narrow dogbone, in a ptap ring
.subckt xpair_ai D1 D2 G1 S B
XM1 D1 G1 S B sg13_lv_nmos w=6.76u l=0.13u ng=1
XM2 D2 D1 S B sg13_lv_nmos w=0.16u l=1.18u ng=1
.ends xpair_ai
