* Hold capacitance of tah_hold
* Drive vout with a 1 V AC source and read C from the current at 1 MHz.

xhold vout 0 tah_hold
vdrive vout 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let farads = -imag(i(vdrive)) / (2 * pi * 1e6)
let picofarads = farads * 1e12
echo "c_pf = $&picofarads"
.endc
.end
