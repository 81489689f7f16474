* typical calibrated point of the filter, tt on the schematic (centre 2.4406 GHz, gain 10.13 dB)
* written by namlay bench point; do not edit by hand
.param vd_typ=0.6 ib1_typ=4.75e-05 ib2_typ=2.755e-05
