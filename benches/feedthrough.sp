* Hold feedthrough bench of tah
* Each of the four states in which the switch must be off is entered from a
* track phase and held with the clock stopped. A 5 MHz tone of 2 Vpp about
* 1.65 V drives vin throughout, and the post script reads the amplitude of
* vout and vin at 5 MHz over whole cycles once the stop has settled.

* Record. The stop starts at 110 ns, and the record runs from the end of
* the third tone cycle, 600 ns, over four cycles.
.param tone_hz = 5meg
.param settle_cycles = 3
.param record_cycles = 4
.param stop_time = {(settle_cycles + record_cycles) / tone_hz}
.param max_step = 1n
.csparam tone_hz = {tone_hz}
.csparam settle_cycles = {settle_cycles}
.csparam record_cycles = {record_cycles}
.csparam stop_time = {stop_time}
.csparam max_step = {max_step}

* Block under test
xdut vin vout trk hld ben vdd 0 tah
vdd vdd 0 {vdd}

* Input tone, 2 Vpp about 1.65 V, starting at the common mode
vtone vin 0 sin(1.65 1.0 {tone_hz})

* Clock pins from reset. ben rises at 10 ns, hld is high from 20 to 60 ns
* to charge the boost capacitor, and trk from 70 ns, so the switch tracks
* until the stop at 110 ns. A gate that nothing pulls down is then left high.
* Each pin then goes to its level in the stopped state, 0 or 1 times vdd
* from the control section. hld rises 6.25 ns after the fall of trk, one
* tick of the clock. Every edge takes 0.1 ns, as the clock model's do.
.param trk_stop = 0
.param hld_stop = 0
.param ben_stop = 0
vben ben 0 pwl(0 0 10n 0 10.1n {vdd} 110n {vdd} 110.1n {ben_stop * vdd})
vhld hld 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 116.25n 0 116.35n {hld_stop * vdd})
vtrk trk 0 pwl(0 0 70n 0 70.1n {vdd} 110n {vdd} 110.1n {trk_stop * vdd})

* Start of the hold node at the common mode. ngspice holds vout there while
* it solves the operating point in reset and releases it at t = 0.
.ic v(vout)=1.65

* Transient settings of the fft bench, with a maximum step of 1 ns, 200
* points a tone cycle
.options method=gear reltol=1e-6 abstol=1e-8 chgtol=1e-12

.control
set num_threads=1

* Stop in hld high, trk low, ben high
alterparam trk_stop = 0
alterparam hld_stop = 1
alterparam ben_stop = 1
reset
tran 10p $&stop_time 0 $&max_step
write feedthrough_hold.raw v(vin) v(vout) v(trk) v(hld) v(ben)

* Stop in both phases low, ben high
alterparam trk_stop = 0
alterparam hld_stop = 0
alterparam ben_stop = 1
reset
tran 10p $&stop_time 0 $&max_step
write feedthrough_gap.raw v(vin) v(vout) v(trk) v(hld) v(ben)

* Stop in ben low with trk high
alterparam trk_stop = 1
alterparam hld_stop = 0
alterparam ben_stop = 0
reset
tran 10p $&stop_time 0 $&max_step
write feedthrough_ben_low.raw v(vin) v(vout) v(trk) v(hld) v(ben)

* Stop in all three low, as in reset
alterparam trk_stop = 0
alterparam hld_stop = 0
alterparam ben_stop = 0
reset
tran 10p $&stop_time 0 $&max_step
write feedthrough_reset.raw v(vin) v(vout) v(trk) v(hld) v(ben)

* Describe the record for the post script
echo "tone_hz $&tone_hz settle_cycles $&settle_cycles record_cycles $&record_cycles" > feedthrough_record.txt
.endc
.end
