* typical calibrated point of the filter, tt on the schematic (centre 2.4376 GHz, gain 14.74 dB)
* written by namlay bench point; do not edit by hand
.param vd_typ=0.7 ib1_typ=1.4625e-05 ib2_typ=1.3e-05
