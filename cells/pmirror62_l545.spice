* PMOS mirror 6:2, 3.31/0.545 um fingers, centroid with two dummies a side, in an ntap ring
.subckt pmirror62_l545 REF OUT VDD
XMREF REF REF VDD VDD sg13_lv_pmos w=39.72u l=0.545u ng=12
XMOUT OUT REF VDD VDD sg13_lv_pmos w=13.24u l=0.545u ng=4
.ends pmirror62_l545
