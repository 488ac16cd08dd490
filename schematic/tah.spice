* Bootstrapped track-and-hold
* Switch and 2 pF hold capacitor. vss is the only substrate tie.

.subckt tah vin vout trk hld ben vdd vss
xswitch vin vout trk hld ben vdd vss tah_switch
xhold vout vss tah_hold
.ends tah
