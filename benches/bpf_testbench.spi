* testbench of the filter, 1 kOhm source and load behind 1 pF DC blocks, both noiseless
* the source's sine is zero until the compression bench sets its amplitude
XDUT IN OUT IB1 IB2 VD VDD 0 bpf
VDD VDD 0 {vdd}
VVD VD 0 {vd_set}
IIB1 IB1 0 {ib1_set}
IIB2 IB2 0 {ib2_set}
VS SRC 0 dc 0 ac 1 sin(0 0 2.44g)
RS SRC SIN 1k noisy=0
CS SIN IN 1p
CL OUT OL 1p
RL OL 0 1k noisy=0
