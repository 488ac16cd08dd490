* Track-and-hold whose switch never opens
* Case of the feedthrough bench. It has the pins of tah, the four 5.5 um
* fingers of the main switch of tah_switch and the hold capacitor tah_hold,
* which the including deck supplies. The switch gate is tied to vin plus
* vdd by an ideal source and the well to vin, as while tracking, whatever
* trk, hld and ben do. The bench must read about 0 dB in every state.

.subckt tah vin vout trk hld ben vdd vss

* Main switch, as in tah_switch
XS1 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=0.5 ad=0.7975 as=1.99375 pd=5.79 ps=14.475
XS2 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=0.5 ad=0.7975 as=1.99375 pd=5.79 ps=14.475
XS3 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=0.5 ad=0.7975 as=1.99375 pd=5.79 ps=14.475
XS4 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=0.5 ad=0.7975 as=1.99375 pd=5.79 ps=14.475

* Gate held high above the input, well on the input
vgate gate vin dc {vdd}
vwell well vin dc 0

* Hold capacitor
xhold vout vss tah_hold

.ends tah
