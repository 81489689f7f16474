* PMOS control-current mirror, 1:4, in an ntap ring
.subckt pmirror14 REF OUT VDD
XMREF REF REF VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XMOUT OUT REF VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8
.ends pmirror14
