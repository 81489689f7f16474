* bpf, in the form Magic extracts it: renumbered devices, one line per finger, internal nets in
* lower case, dummies on the rails and wiring capacitors. M3_2 is drawn here as two fingers.
.subckt bpf IN OUT IB1 IB2
+ VD VDD VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=2.2984p pd=14.2u as=0 ps=0 w=6.76u l=0.13u pre_layout=0
X1 x1 g1 s1 VDD sg13_lv_pmos ad=0.2907p pd=1.91u as=0.5202p ps=3.74u w=1.53u l=0.255u pre_layout=0 rfmode=1
X2 s1 g1 x1 VDD sg13_lv_pmos ad=0.2907p pd=1.91u as=0.2907p ps=1.91u w=1.53u l=0.255u pre_layout=0 rfmode=1
X3 x1 g1 s1 VDD sg13_lv_pmos ad=0.2907p pd=1.91u as=0.2907p ps=1.91u w=1.53u l=0.255u pre_layout=0 rfmode=1
X4 s1 g1 x1 VDD sg13_lv_pmos ad=0.2907p pd=1.91u as=0.2907p ps=1.91u w=1.53u l=0.255u pre_layout=0 rfmode=1
X5 x1 g1 s1 VDD sg13_lv_pmos ad=0.5202p pd=3.74u as=0.2907p ps=1.91u w=1.53u l=0.255u pre_layout=0 rfmode=1
X6 VSS xg1 p1 VSS sg13_lv_nmos ad=2.2984p pd=14.2u as=2.2984p ps=14.2u w=6.76u l=0.13u pre_layout=0 rfmode=1
X7 x1 VD p1 VSS sg13_lv_nmos ad=2.7064p pd=16.6u as=2.7064p ps=16.6u w=7.96u l=0.56u pre_layout=0 rfmode=1
X8 x1 p1 VSS VSS sg13_lv_nmos ad=0.1012p pd=1.34u as=0.1012p ps=1.34u w=0.16u l=1.18u pre_layout=0 rfmode=1
X9 xg1 x1 VSS rppd l=6.925u w=0.5u b=0
X10 p1 VSS cap_cmim l=1.4u w=1.4u
X11 p2 xg2 VSS VSS sg13_lv_nmos ad=2.2984p pd=14.2u as=2.2984p ps=14.2u w=6.76u l=0.13u pre_layout=0 rfmode=1
X12 x2 VD p2 VSS sg13_lv_nmos ad=1.3532p pd=8.3u as=1.3532p ps=8.3u w=3.98u l=0.56u pre_layout=0 rfmode=1
X13 p2 VD x2 VSS sg13_lv_nmos ad=1.3532p pd=8.3u as=1.3532p ps=8.3u
+ w=3.98u l=0.56u pre_layout=0 rfmode=1
X14 x2 p2 VSS VSS sg13_lv_nmos ad=0.1012p pd=1.34u as=0.1012p ps=1.34u w=0.16u l=1.18u pre_layout=0 rfmode=1
X15 xg2 x2 VSS rppd l=6.925u w=0.5u b=0
X16 p2 VSS cap_cmim l=1.4u w=1.4u
X17 VSS VSS VSS VSS sg13_lv_nmos ad=2.7064p pd=16.6u as=0 ps=0 w=7.96u l=0.56u pre_layout=0
X18 VDD VDD VDD VDD sg13_lv_pmos ad=0.5202p pd=3.74u as=0 ps=0 w=1.53u l=0.255u pre_layout=0
X19 x1 IN VSS VSS sg13_lv_nmos ad=0.8738p pd=5.82u as=0.8738p ps=5.82u w=2.57u l=0.13u pre_layout=0 rfmode=1
X20 OUT x2 VSS VSS sg13_lv_nmos ad=1.173p pd=7.58u as=1.173p ps=7.58u w=3.45u l=0.13u pre_layout=0 rfmode=1
X21 p1 t1 cap_cmim l=4.05u w=4.05u
X22 p2 t2 cap_cmim l=4.05u w=4.05u
Cw0 p1 VSS 6.94582e-15
Cw1 p1 x1 1.61014e-15
Cw2 VD x1 1.9799e-16
Cw3 p2 VSS 6.9121e-15
Cw4 p2 x2 1.60277e-15
Cw5 VD x2 1.9611e-16
Cw6 x1 xg1 6e-18
Cw7 t1 t2 4.417e-17
Rfloat0 net_15_285_0_61 0 1e15
.ends bpf
