* typical calibrated point of the filter, tt on the extracted netlist (build/extracted/bpf.spice) (centre 2.4388 GHz, gain 9.26 dB)
* written by namlay bench point; do not edit by hand
.param vd_typ=0.75 ib1_typ=2.4625e-05 ib2_typ=1.4e-05
