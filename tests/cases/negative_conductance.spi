* one resonator at 2.44 GHz whose node conductance is 0.6 mS less GNEG's gain, fed through 10 kOhm
VS IN 0 dc 0 ac 1
RIN IN N 10k
R1 N 0 2k
L1 N 0 2n
C1 N 0 2.128p
GNEG N 0 N 0 0
