* NMOS mirror 1:4, 2.5/0.515 um fingers, centroid, in a ptap ring
.subckt nmirror14_l515 REF OUT VSS
XMREF REF REF VSS VSS sg13_lv_nmos w=5u l=0.515u ng=2
XMOUT OUT REF VSS VSS sg13_lv_nmos w=20u l=0.515u ng=8
.ends nmirror14_l515
