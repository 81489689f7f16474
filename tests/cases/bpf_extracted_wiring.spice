* bpf, extracted by Magic (a cut-down case for the wiring reader)
.subckt bpf IN OUT IB1 IB2 VD VDD VSS
X0 p1 xg1 VSS VSS sg13_lv_nmos w=6.76u l=0.13u pre_layout=0 rfmode=1
X1 x1 VD p1 VSS sg13_lv_nmos w=7.96u l=0.56u pre_layout=0 rfmode=1
Cw0 x1 VSS 2.5e-15
Cw1 VSS x1 1.0e-15
Cw2 x1 p1 1.5e-15
Cw3 p1 VSS 3.0e-15
Cw4 P1 X1 0.5e-15
Cw5 net_3_5_1_2 VSS 2.0e-15
Cw6 x1 net_3_5_1_2 0.25e-15
Cw7 t1 t2 4e-18
.ends bpf
