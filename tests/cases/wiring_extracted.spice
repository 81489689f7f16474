* bpf in the form Magic extracts it, cut down to a few devices and wiring capacitors with sums
* worked by hand in tests/test_wiring_report.py
.subckt bpf IN OUT IB1 IB2
+ VD VDD VSS
X0 x1 VD p1 VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=7.96u l=0.56u rfmode=1
X1 p1 xg1 VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=6.76u l=0.13u rfmode=1
X2 x2 VD p2 VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=7.96u l=0.56u rfmode=1
X3 x1 IN VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.57u l=0.13u rfmode=1
X4 OUT x2 VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3.45u l=0.13u rfmode=1
X5 p1 t1 cap_cmim l=4.05u w=4.05u
X6 p2 t2 cap_cmim l=4.05u w=4.05u
X7 net_1_2 xg1 VSS rppd l=6.925u w=0.5u b=0
Cw0 X1 VSS 2f
Cw1 x1 p1 1.5e-15
Cw2 p1 VSS 3f
Cw3 x1 net_1_2 0.25f
cw4 X1 X2 500a
Cw5 x2 VSS 1e-15
Cw6 IN x1 0.75f
Cw7 t1 t2 4f
Cw8 t1
+ VSS 2f
Cw9 P1 x1 0.25f
.ends bpf
