* Body of the bw bench
* The including deck gives the tones from net level to vin and appends
* their amplitude and frequencies to bw_record.txt. Ideal sources drive trk,
* hld and ben from 0 V to the bench's vdd with 0.1 ns edges, on the phase
* timing of the clock model: samples of 100 ns, hld from 6.25 to 43.75 ns
* and trk from 50 to 100 ns into each. The clock stops three times with trk
* and ben high and hld low, once at each input level.

* Block under test
xdut vin vout trk hld ben vdd 0 tah
vdd vdd 0 {vdd}

* Schedule
* ben rises at 10 ns, and the first hld follows one tick later. Eight
* samples at 1.65 V charge the boost capacitor, three more than the slowest
* start-up of doc/soa.md, and the eighth track phase stays on for 70 ns.
* Two samples at each further level follow, with the input stepping 12 ns
* into the first hold phase, so each stop starts after a hold phase that
* followed a track phase at its own level. Each window of whole cycles
* starts 15 ns into its stop. stop_a to stop_c repeat the rises of trk that
* start the stops, and the sources below give every time as a number.
.param window_length = 50n
.param settle_time = 15n
.param level_a = 1.65
.param level_b = 0.65
.param level_c = 2.65
.param stop_a = 760n
.param stop_b = 980n
.param stop_c = 1200n
.param stop_time = {stop_c + settle_time + window_length + 1n}
.csparam stop_time = {stop_time}
.csparam window_length = {window_length}
.csparam window_a = {stop_a + settle_time}
.csparam window_b = {stop_b + settle_time}
.csparam window_c = {stop_c + settle_time}
.csparam level_a = {level_a}
.csparam level_b = {level_b}
.csparam level_c = {level_c}

* Operating point in hold, for the .ac of the cross-check deck only. At 1
* it puts hld and ben high at t = 0.
.param hold_op = 0

* Input level, stepped in 5 ns inside hold phases
vlevel level 0 pwl(0 {level_a} 842n {level_a} 847n {level_b} 1062n {level_b} 1067n {level_c})

* Bootstrap enable, high from 10 ns on
vben ben 0 pwl(0 {hold_op * vdd} 10n {hold_op * vdd} 10.1n {vdd})

* Hold phases, eight at level a and two at each further level
vhld hld 0 pwl(0 {hold_op * vdd}
+ 16.25n 0 16.35n {vdd} 53.75n {vdd} 53.85n 0
+ 116.25n 0 116.35n {vdd} 153.75n {vdd} 153.85n 0
+ 216.25n 0 216.35n {vdd} 253.75n {vdd} 253.85n 0
+ 316.25n 0 316.35n {vdd} 353.75n {vdd} 353.85n 0
+ 416.25n 0 416.35n {vdd} 453.75n {vdd} 453.85n 0
+ 516.25n 0 516.35n {vdd} 553.75n {vdd} 553.85n 0
+ 616.25n 0 616.35n {vdd} 653.75n {vdd} 653.85n 0
+ 716.25n 0 716.35n {vdd} 753.75n {vdd} 753.85n 0
+ 836.25n 0 836.35n {vdd} 873.75n {vdd} 873.85n 0
+ 936.25n 0 936.35n {vdd} 973.75n {vdd} 973.85n 0
+ 1056.25n 0 1056.35n {vdd} 1093.75n {vdd} 1093.85n 0
+ 1156.25n 0 1156.35n {vdd} 1193.75n {vdd} 1193.85n 0)

* Track phases, stopped on at 760, 980 and 1200 ns
vtrk trk 0 pwl(0 0
+ 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0
+ 160n 0 160.1n {vdd} 210n {vdd} 210.1n 0
+ 260n 0 260.1n {vdd} 310n {vdd} 310.1n 0
+ 360n 0 360.1n {vdd} 410n {vdd} 410.1n 0
+ 460n 0 460.1n {vdd} 510n {vdd} 510.1n 0
+ 560n 0 560.1n {vdd} 610n {vdd} 610.1n 0
+ 660n 0 660.1n {vdd} 710n {vdd} 710.1n 0
+ 760n 0 760.1n {vdd} 830n {vdd} 830.1n 0
+ 880n 0 880.1n {vdd} 930n {vdd} 930.1n 0
+ 980n 0 980.1n {vdd} 1050n {vdd} 1050.1n 0
+ 1100n 0 1100.1n {vdd} 1150n {vdd} 1150.1n 0
+ 1200n 0 1200.1n {vdd})

* Transient settings
* The tolerances are those of the fft bench. Trapezoidal integration with a
* 40 ps maximum step gives f3db within 0.1 % of Gear with 10 ps, where Gear
* with 40 ps reads 0.4 % low and takes as long (doc/bw.md). Its ringing at
* the clock edges does not reach the windows, which start 15 ns after the
* last edge.
.options method=trap reltol=1e-6 abstol=1e-8 chgtol=1e-12
.param max_step = 40p
.csparam max_step = {max_step}

.control
tran 10p $&stop_time 0 $&max_step
write bw.raw v(vin) v(vout) v(trk) v(hld) v(ben)
echo "levels $&level_a $&level_b $&level_c" > bw_record.txt
echo "windows $&window_a $&window_b $&window_c" >> bw_record.txt
echo "window_length $&window_length" >> bw_record.txt
.endc
