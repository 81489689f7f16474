* cells/bpf.spice with its instances renumbered, internal nets lowercased and drain and source
* of M3_1 and M3_2 swapped, as Magic may extract it; it must follow the cell
.subckt bpf IN OUT IB1 IB2 VD VDD VSS
X0 x1 g1 s1 VDD sg13_lv_pmos w=7.65u l=0.255u ng=5 rfmode=1
X1 p2 xg2 VSS VSS sg13_lv_nmos w=6.76u l=0.13u ng=1 rfmode=1
X2 p1 qg1 sq1 VDD sg13_lv_pmos w=6.12u l=0.255u ng=4 rfmode=1
X3 VDD OUT VSS rppd w=0.5u l=16.925u
X4 OUT x2 VSS VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 rfmode=1
X5 x2 g1 s2 VDD sg13_lv_pmos w=6.12u l=0.255u ng=4 rfmode=1
X6 IB1 IB1 sr1 VDD sg13_lv_pmos w=1.53u l=0.255u ng=1
X7 VDD s1 VSS rppd w=0.5u l=0.81u
X8 VDD sr1 VSS rppd w=0.5u l=4.04u
X9 x1 IN VSS VSS sg13_lv_nmos w=2.57u l=0.13u ng=1 rfmode=1
X10 bi g1 sb VDD sg13_lv_pmos w=1.53u l=0.255u ng=1
X11 g2 qg1 VSS rppd w=0.5u l=40.575u
X12 x2 xg2 VSS rppd w=0.5u l=6.925u
X13 p1 xg1 VSS VSS sg13_lv_nmos w=6.76u l=0.13u ng=1 rfmode=1
X14 VDD sr2 VSS rppd w=0.5u l=4.04u
X15 bi bi VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1
X16 IB1 g1 VSS rppd w=0.5u l=76.925u
X17 g2 VDD cap_cmim w=5u l=5u
X18 bi IN VSS rppd w=0.5u l=38.46u
X19 t1 VSS VSS rppd w=0.5u l=96u
X20 IB2 IB2 sr2 VDD sg13_lv_pmos w=1.53u l=0.255u ng=1
X21 p1 t1 cap_cmim w=4.05u l=4.05u
X22 VDD sq2 VSS rppd w=0.5u l=2.02u
X23 VDD s2 VSS rppd w=0.5u l=1.01u
X24 p2 qg2 sq2 VDD sg13_lv_pmos w=3.06u l=0.255u ng=2 rfmode=1
X25 x2 p2 VSS VSS sg13_lv_nmos w=0.16u l=1.18u ng=1 rfmode=1
X26 p1 qg2 cap_cmim w=3.15u l=3.15u
X27 g2 qg2 VSS rppd w=0.5u l=40.575u
X28 p2 t2 cap_cmim w=4.05u l=4.05u
X29 x1 p1 VSS VSS sg13_lv_nmos w=0.16u l=1.18u ng=1 rfmode=1
X30 p1 VD x1 VSS sg13_lv_nmos w=7.96u l=0.56u ng=1 rfmode=1
X31 g1 VDD cap_cmim w=5u l=5u
X32 t1 t2 ccap50f
X33 VDD sb VSS rppd w=0.5u l=4.04u
X34 VDD sq1 VSS rppd w=0.5u l=1.01u
X35 p2 VD x2 VSS sg13_lv_nmos w=7.96u l=0.56u ng=1 rfmode=1
X36 t2 VSS VSS rppd w=0.5u l=96u
X37 p1 VSS cap_cmim w=1.4u l=1.4u
X38 x1 xg1 VSS rppd w=0.5u l=6.925u
X39 p2 qg1 cap_cmim w=3.15u l=3.15u
X40 p2 VSS cap_cmim w=1.4u l=1.4u
X41 IB2 g2 VSS rppd w=0.5u l=76.925u
.ends bpf
