* typical calibrated point of the filter, tt on the schematic (centre 2.4381 GHz, gain 13.24 dB)
* written by namlay bench point; do not edit by hand
.param vd_typ=0.7125 ib1_typ=2.125e-05 ib2_typ=1.4e-05
