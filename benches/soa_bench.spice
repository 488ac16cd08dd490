* Body of the soa and start-up benches
* The including deck, which python -m simtah.benches.soa or
* python -m simtah.benches.startup writes, gives the kit header, the netlist
* of tah, the model tah_clock, the supply, the input, the pins rst_a and
* run_a, and the control section.
* The clock puts every fall of trk 0.2 ns before a whole multiple of 100 ns,
* as in the fft bench, once reset is released 9 ns past a whole multiple.

* Block under test
xdut vin vout trk hld ben vdd 0 tah

* Master clock, 160 MHz, rising edges 0.2 ns before whole multiples of 6.25 ns
vclock_control clock_control 0 dc 0
amclk clock_control mclk master_clock
.model master_clock d_osc(cntl_array=[-1 1] freq_array=[160e6 160e6] duty_cycle=0.5 init_phase=191.52 rise_delay=1p fall_delay=1p)

* Clock model, its outputs swinging to the bench's vdd
aclock_in [rst_a run_a] [rst_n run] clock_in
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aclock [mclk rst_n run] [trk_d hld_d ben_d c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] tah_clock
aclock_out [trk_d hld_d ben_d] [trk hld ben] clock_out
.model clock_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

* Transient settings of the fft bench, with gmin lowered from 1e-12 to
* 1e-15 S. ngspice puts gmin across every junction, and at -40 C those
* conductances, not the junctions, set the level of a net that only leakage
* holds, such as the floors of pg and pgb (doc/soa.md).
.options method=gear reltol=1e-6 abstol=1e-8 chgtol=1e-12 gmin=1e-15
