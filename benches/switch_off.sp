* Off-state coupling of tah_main_switch
* Gate at vss, both sides biased at the 1.65 V common mode, vin driven with
* 1 V AC and vout held at AC ground. The current into vout gives C(vin, vout)
* at 1 MHz.

xswitch vin gate vout 0 tah_main_switch
vgate gate 0 dc 0
vdrive vin 0 dc 1.65 ac 1
vsense vout 0 dc 1.65 ac 0

.control
ac lin 1 1meg 1meg
let femtofarads = abs(imag(i(vsense))) / (2 * pi * 1e6) * 1e15
echo "c_vin_vout_ff = $&femtofarads"
.endc
.end
