* Hold feedthrough of tah by small-signal analysis
* Cross-check of the feedthrough bench. The clock pins sit at the levels of
* each off state, vin carries 1 V of AC at 5 MHz on 1.65 V, and a 1 Gohm
* resistor to 1.65 V gives the hold node a DC path, so the operating point
* needs no start. The resistor shunts the hold capacitance, 17.7 kohm at
* 5 MHz for 1.8 pF, by 1.8e-5 of its admittance.

.param tone_hz = 5meg
.csparam tone_hz = {tone_hz}

* Block under test
xdut vin vout trk hld ben vdd 0 tah
vdd vdd 0 {vdd}

* Input, 1 V of AC on the common mode
vtone vin 0 dc 1.65 ac 1

* DC path of the hold node
vbias bias 0 dc 1.65
rbias bias vout 1g

* Clock pins at 0 or 1 times vdd, set for each state by the control section
.param trk_stop = 0
.param hld_stop = 0
.param ben_stop = 0
vtrk trk 0 dc {trk_stop * vdd}
vhld hld 0 dc {hld_stop * vdd}
vben ben 0 dc {ben_stop * vdd}

.control
set num_threads=1

* Stop in hld high, trk low, ben high
alterparam trk_stop = 0
alterparam hld_stop = 1
alterparam ben_stop = 1
reset
ac lin 1 $&tone_hz $&tone_hz
let ratio_db = db(v(vout) / v(vin))
echo "ac_db = $&ratio_db"

* Stop in both phases low, ben high
alterparam trk_stop = 0
alterparam hld_stop = 0
alterparam ben_stop = 1
reset
ac lin 1 $&tone_hz $&tone_hz
let ratio_db = db(v(vout) / v(vin))
echo "ac_db = $&ratio_db"

* Stop in ben low with trk high
alterparam trk_stop = 1
alterparam hld_stop = 0
alterparam ben_stop = 0
reset
ac lin 1 $&tone_hz $&tone_hz
let ratio_db = db(v(vout) / v(vin))
echo "ac_db = $&ratio_db"

* Stop in all three low, as in reset
alterparam trk_stop = 0
alterparam hld_stop = 0
alterparam ben_stop = 0
reset
ac lin 1 $&tone_hz $&tone_hz
let ratio_db = db(v(vout) / v(vin))
echo "ac_db = $&ratio_db"
.endc
.end
