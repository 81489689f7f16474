* typical calibrated point of the filter, tt on the schematic (centre 2.4401 GHz, gain 10.20 dB)
* written by namlay bench point; do not edit by hand
.param vd_typ=0.6 ib1_typ=4.7125e-05 ib2_typ=2.73325e-05
