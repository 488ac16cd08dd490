* Body of the pedestal bench
* The including deck gives the model tah_clock, since signoff fills in $ROOT
* in the deck alone. The clock is the fft bench's. ben first rises at about
* 106 ns, and trk falls 0.2 ns before each whole multiple of 100 ns from
* 200 ns on. The booster reaches full swing within 5 samples of the
* first ben rise at the slowest point, so the three steps read here follow
* 8 warm-up samples, as the fft record does.

* Record
.param sample_period = 100n
.param first_sample = 1u
.param steps = 3
.param read_offset = 48n
.param stop_time = {first_sample + (steps - 1) * sample_period + read_offset + 1n}
.csparam steps = {steps}
.csparam stop_time = {stop_time}
.csparam first_sample = {first_sample}
.csparam read_offset = {read_offset}
.csparam sample_period = {sample_period}

* Block under test
xdut vin vout trk hld ben vdd 0 tah
vdd vdd 0 {vdd}

* Input at mid-scale
vin vin 0 dc 1.65

* Master clock, 160 MHz, rising edges 0.2 ns before whole multiples of
* 6.25 ns. A digital oscillator sets no analog breakpoints.
vclock_control clock_control 0 dc 0
amclk clock_control mclk master_clock
.model master_clock d_osc(cntl_array=[-1 1] freq_array=[160e6 160e6] duty_cycle=0.5 init_phase=191.52 rise_delay=1p fall_delay=1p)

* Reset released between the first two edges, run held high
vrst rst_a 0 pwl(0 0 9n 0 9.01n {vdd})
vrun run_a 0 dc {vdd}

* Clock model. The phases swing from vss to the bench's vdd (DR-34), and the
* reset and run inputs switch at half of it.
aclock_in [rst_a run_a] [rst_n run] clock_in
.model clock_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
aclock [mclk rst_n run] [trk_d hld_d ben_d c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] tah_clock
aclock_out [trk_d hld_d ben_d] [trk hld ben] clock_out
.model clock_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

* Transient settings of the fft bench
.options method=gear reltol=1e-6 abstol=1e-8 chgtol=1e-12
.param max_step = 400p
.csparam max_step = {max_step}

.control
set num_threads=1

* Run through start-up and three track-to-hold transitions
tran 10p $&stop_time 0 $&max_step
write pedestal.raw v(vout) v(vin) v(trk) v(hld) v(ben)
echo "steps $&steps first_sample $&first_sample period $&sample_period read_offset $&read_offset" > pedestal_record.txt
.endc
