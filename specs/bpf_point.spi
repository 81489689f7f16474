* typical calibrated point of the filter, tt on the schematic (centre 2.4375 GHz, gain 12.83 dB)
* written by namlay bench point; do not edit by hand
.param vd_typ=0.725 ib1_typ=2.1125e-05 ib2_typ=1.22525e-05
