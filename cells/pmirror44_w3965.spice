* PMOS mirror 4:4, 3.965/0.43 um fingers, interleaved with two dummies a side, in an ntap ring
.subckt pmirror44_w3965 REF OUT VDD
XMREF REF REF VDD VDD sg13_lv_pmos w=31.72u l=0.43u ng=8
XMOUT OUT REF VDD VDD sg13_lv_pmos w=31.72u l=0.43u ng=8
.ends pmirror44_w3965
