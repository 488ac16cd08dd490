* fft bench of tah, CI length, with the switch gate, well, plates and booster saved
.param fft_samples = 64
.param fft_cycles = 31
.model tah_clock d_cosim simulation="$ROOT/build/clock/tah_clock.so" delay=1p
.include $ROOT/benches/fft_bench.spice

* Save the inner nets of the schematic for plots. They are not labelled in
* the top cell, so this deck runs on the schematic only.
.control
write fft_probe.raw v(vout) v(vin) v(trk) v(hld) v(xdut.xswitch.gate) v(xdut.xswitch.well) v(xdut.xswitch.top) v(xdut.xswitch.bottom) v(xdut.xswitch.pg) v(xdut.xswitch.pgb)
.endc
.end
