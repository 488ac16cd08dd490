* noise bench of tah, the same record with no kT/C noise
.param noise_samples = 1024
.model tah_clock d_cosim simulation="$ROOT/build/clock/tah_clock.so" delay=1p
.include $ROOT/benches/noise_bench.spice

* Set the noise to zero after the include, since the last .param of a name wins
.param ktc_scale = 0
.end
