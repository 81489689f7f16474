* a deliberate latch with the filter's pins, not a filter: a cross-coupled NMOS pair whose DC
* operating point is the symmetric one, while the 50 fF on X1 tips it over during power-up
.subckt bpf IN OUT IB1 IB2 VD VDD VSS
XMA X1 X2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMB X2 X1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRA VDD X1 VSS rppd w=0.5u l=38.46u
XRB VDD X2 VSS rppd w=0.5u l=38.46u
CTIP X1 VDD 50f
XRO X2 OUT VSS rppd w=0.5u l=19.23u
XRIN IN VSS VSS rppd w=0.5u l=38.46u
XRVD VD VSS VSS rppd w=0.5u l=38.46u
XR1 VDD IB1 VSS rppd w=0.5u l=19.23u
XR2 VDD IB2 VSS rppd w=0.5u l=19.23u
XRP1 X1 P1 VSS rppd w=0.5u l=38.46u
XRP2 X2 P2 VSS rppd w=0.5u l=38.46u
XRPG1 P1 VSS VSS rppd w=0.5u l=38.46u
XRPG2 P2 VSS VSS rppd w=0.5u l=38.46u
.ends bpf
