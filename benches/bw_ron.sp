* On-resistance and hold capacitance of tah at the pins
* This deck cross-checks the bw bench. Its schedule holds vin at each level
* with no tones. A 20 uA step into vout, 20 ns into each window, lifts vout
* by Ron times the step, read as the rise of the mean of vout from the
* 20 ns before the step to 10 to 30 ns after it. The hold capacitance comes
* from .ac at vout with hld and ben high and trk low, where the switch is
* off.
.include $ROOT/benches/bw_bench.spice

* Input with no tones
vinput level vin dc 0

* Current step into vout, 1 ns edges, off again before each stop ends
.param ron_amperes = 20u
.csparam ron_amperes = {ron_amperes}
iron 0 vout pwl(0 0
+ 795n 0 796n {ron_amperes} 825n {ron_amperes} 826n 0
+ 1015n 0 1016n {ron_amperes} 1045n {ron_amperes} 1046n 0
+ 1235n 0 1236n {ron_amperes} 1265n {ron_amperes}) ac 1

.control
* Measure Ron at each level from the transient of the bench body
meas tran before_a avg v(vout) from=775n to=795n
meas tran after_a avg v(vout) from=805n to=825n
meas tran before_b avg v(vout) from=995n to=1015n
meas tran after_b avg v(vout) from=1025n to=1045n
meas tran before_c avg v(vout) from=1215n to=1235n
meas tran after_c avg v(vout) from=1245n to=1265n
let ron_a = (after_a - before_a) / ron_amperes
let ron_b = (after_b - before_b) / ron_amperes
let ron_c = (after_c - before_c) / ron_amperes
echo "level $&level_a V"
echo "ron_ohm = $&ron_a"
echo "level $&level_b V"
echo "ron_ohm = $&ron_b"
echo "level $&level_c V"
echo "ron_ohm = $&ron_c"
set ron_a = $&ron_a
set ron_b = $&ron_b
set ron_c = $&ron_c

* Measure the hold capacitance in hold
alterparam hold_op = 1
reset
ac lin 1 1meg 1meg
let hold_pf = 1e12 / (2 * pi * 1e6 * abs(imag(v(vout))))
echo "hold_pf = $&hold_pf"

* Pole of Ron and the hold capacitance
let f_a = 1e6 / (2 * pi * $ron_a * hold_pf)
let f_b = 1e6 / (2 * pi * $ron_b * hold_pf)
let f_c = 1e6 / (2 * pi * $ron_c * hold_pf)
echo "f_rc_mhz = $&f_a"
echo "f_rc_mhz = $&f_b"
echo "f_rc_mhz = $&f_c"
.endc
.end
