* fft bench of tah, CI length, no kT/C noise, with the booster saved
.param fft_samples = 64
.param fft_cycles = 31
.model tah_clock d_cosim simulation="$ROOT/build/clock/tah_clock.so" delay=1p
.include $ROOT/benches/fft_bench.spice

* Set the noise to zero after the include, since the last .param of a name wins
.param ktc_scale = 0

* Save the inner nets of the schematic for the start-up count. They are not
* labelled in the top cell, so this deck runs on the schematic only.
.control
write fft_probe.raw v(vout) v(vin) v(trk) v(hld) v(ben) v(vdd) v(xdut.xswitch.gate) v(xdut.xswitch.top) v(xdut.xswitch.bottom) v(xdut.xswitch.pg) v(xdut.xswitch.pgb) v(xdut.xswitch.well)
.endc
.end
