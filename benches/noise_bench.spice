* Body of the noise bench
* The including deck sets noise_samples and gives the model tah_clock, since
* signoff fills in $ROOT in the deck alone. The clock is that of the fft
* bench: every fall of trk comes 0.2 ns before a whole multiple of 100 ns,
* from 200 ns on, and trk is high for the 50 ns before it. Eight warm-up
* samples come first, and the record starts with the sample at 1 us.

* Record
.param sample_period = 100n
.param first_sample = 1u
.param read_offset = 49n
.param stop_time = {first_sample + (noise_samples - 1) * sample_period + read_offset + 1n}
.csparam noise_samples = {noise_samples}
.csparam stop_time = {stop_time}
.csparam first_sample = {first_sample}
.csparam read_offset = {read_offset}
.csparam sample_period = {sample_period}

* Block under test
xdut vin vout trk hld ben vdd 0 tah
vdd vdd 0 {vdd}

* Input at the 1.65 V common mode
vlevel level 0 dc 1.65

* kT/C noise in series with the input. It takes a new value every 100 ns, and
* its knots fall on the sampling instants, so each held sample gets one
* independent value. The control section sets ktc_rms from .noise, and
* ktc_scale scales it. A deck that sets ktc_scale to 0 after its .include
* runs with no noise and repeats exactly, since the last .param of a name wins.
.param ktc_rms = 0
.param ktc_scale = 1
vnoise vin level trnoise({ktc_rms * ktc_scale} {sample_period} 0 0)

* Current into vout, the ac probe of the hold capacitance and the step that
* measures the on-resistance. The step is +ron_amps in the track phase that
* ends at 1.2 us and -ron_amps in the next one, each from 30 ns to 5 ns before
* the trk fall, so vout has settled before each step and before each read and
* the hold phases carry no current. Only the on-resistance run sets ron_amps.
.param ron_amps = 0
.param ron_stop = 1.3u
.csparam ron_stop = {ron_stop}
.csparam rise_base_read = 1.1695u
.csparam rise_top_read = 1.1945u
.csparam fall_base_read = 1.2695u
.csparam fall_bottom_read = 1.2945u
.csparam ron_step_amps = 10u
iprobe 0 vout dc 0 ac 1 pwl(0 0 1.17u 0 1.1701u {ron_amps} 1.195u {ron_amps} 1.1951u 0
+ 1.27u 0 1.2701u {-ron_amps} 1.295u {-ron_amps} 1.2951u 0)

* Noise reference, the on-resistance and the hold capacitance measured at the
* pins
.param ktc_ohms = 1k
.param hold_farads = 2p
vktc ktc_in 0 dc 0 ac 1
rktc ktc_in ktc_out {ktc_ohms}
cktc ktc_out 0 {hold_farads}

* Master clock, 160 MHz, rising edges 0.2 ns before whole multiples of
* 6.25 ns. A digital oscillator sets no analog breakpoints.
vclock_control clock_control 0 dc 0
amclk clock_control mclk master_clock
.model master_clock d_osc(cntl_array=[-1 1] freq_array=[160e6 160e6] duty_cycle=0.5 init_phase=191.52 rise_delay=1p fall_delay=1p)

* Reset released between the first two edges, run held high
vrst rst_a 0 pwl(0 0 9n 0 9.01n {vdd})
vrun run_a 0 dc {vdd}

* Clock model. The phases swing from vss to the bench's vdd, and the reset
* and run inputs switch at half of it.
aclock_in [rst_a run_a] [rst_n run] clock_in
.model clock_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
aclock [mclk rst_n run] [trk_d hld_d ben_d c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] tah_clock
aclock_out [trk_d hld_d ben_d] [trk hld ben] clock_out
.model clock_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

* Transient settings of the fft bench (doc/budget.md)
.options method=gear reltol=1e-6 abstol=1e-8 chgtol=1e-12
.param max_step = 400p
.csparam max_step = {max_step}

.control
* Measure the hold capacitance in reset, where the switch is off
ac lin 1 1meg 1meg
let hold_pf = 1e12 / (2 * pi * 1e6 * abs(imag(v(vout))))
echo "hold_pf = $&hold_pf"
set hold_pf_text = "$&hold_pf"
let farads = hold_pf * 1e-12
set farads_text = "$&farads"

* Step the current at vout in two track phases
alterparam ron_amps = $&ron_step_amps
reset
tran 10p $&ron_stop 0 $&max_step
write ron.raw v(vout) v(vin) v(trk)

* Read vout before and at the end of each step. The output of meas goes to
* /dev/null, since signoff would judge each "name = value" line it prints.
* meas keeps 7 digits, 1 uV at vout, so the 10 uA step reads Ron to 0.1 ohm.
meas tran rise_base find v(vout) at=$&rise_base_read > /dev/null
meas tran rise_top find v(vout) at=$&rise_top_read > /dev/null
meas tran fall_base find v(vout) at=$&fall_base_read > /dev/null
meas tran fall_bottom find v(vout) at=$&fall_bottom_read > /dev/null
meas tran rise_trk min v(trk) from=$&rise_base_read to=$&rise_top_read > /dev/null
meas tran fall_trk min v(trk) from=$&fall_base_read to=$&fall_bottom_read > /dev/null
let ron_ohm = ((rise_top - rise_base) + (fall_base - fall_bottom)) / (2 * ron_step_amps)
let ron_trk_v = min(rise_trk, fall_trk)
echo "ron_ohm = $&ron_ohm"
set ron_ohm_text = "$&ron_ohm"
set ron_trk_text = "$&ron_trk_v"

* Integrate kT/C noise of that resistance and capacitance
alterparam ron_amps = 0
alterparam ktc_ohms = $ron_ohm_text
alterparam hold_farads = $farads_text
reset
noise v(ktc_out) vktc dec 20 1 1t
setplot noise2
let ktc_uv = onoise_total * 1e6
echo "ktc_uv = $&ktc_uv"
set ktc_uv_text = "$&ktc_uv"
let ktc_volts = onoise_total
alterparam ktc_rms = $&ktc_volts
reset

* Run the record, saving only the pins it reads
save v(vout) v(vin) v(trk)
tran 10p $&stop_time 0 $&max_step
write noise.raw v(vout) v(vin) v(trk)
echo "samples $&noise_samples first_sample $&first_sample period $&sample_period read_offset $&read_offset hold_pf $hold_pf_text ron_ohm $ron_ohm_text ron_trk_v $ron_trk_text ktc_uv $ktc_uv_text" > noise_record.txt
.endc
