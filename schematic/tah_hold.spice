* Hold capacitor
* 2.0 pF of cap_mim_m3_1 as four 15.8 um square units.
* Top plate on vout, bottom plate on vss.

.subckt tah_hold vout vss
XC1 vout vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2 vout vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3 vout vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC4 vout vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends tah_hold
