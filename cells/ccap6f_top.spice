* 5.72 fF cmim at P of an active inductor, one 1.9 um cap_cmim unit with PLUS and MINUS landed on Metal3
.subckt ccap6f_top PLUS MINUS
XC1 PLUS MINUS cap_cmim w=1.9u l=1.9u
.ends ccap6f_top
