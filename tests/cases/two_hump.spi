* two lossy, over-coupled tanks between 1 kOhm terminations, so S21 has two humps
VS SRC 0 dc 0 ac 1
RS SRC N1 1k
L1 N1 0 2n
C1 N1 0 2.128p
CC N1 N2 0.13p
L2 N2 0 2n
C2 N2 0 2.128p
RL N2 0 1k
R1P N1 0 2k
