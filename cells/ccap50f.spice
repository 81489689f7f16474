* 50 fF coupling capacitor, four 2.835 um cap_cmim units (12.51 fF each at 1.5 fF/um2 and 0.04 fF/um of edge)
.subckt ccap50f PLUS MINUS
XC1 PLUS MINUS cap_cmim w=2.835u l=2.835u
XC2 PLUS MINUS cap_cmim w=2.835u l=2.835u
XC3 PLUS MINUS cap_cmim w=2.835u l=2.835u
XC4 PLUS MINUS cap_cmim w=2.835u l=2.835u
.ends ccap50f
