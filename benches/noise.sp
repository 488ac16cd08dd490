* noise bench of tah, 1024 held samples at a DC input with kT/C noise
.param noise_samples = 1024
.model tah_clock d_cosim simulation="$ROOT/build/clock/tah_clock.so" delay=1p
.include $ROOT/benches/noise_bench.spice
.end
