* fft bench of tah, full length: 256 samples with 127 cycles
.param fft_samples = 256
.param fft_cycles = 127
.model tah_clock d_cosim simulation="$ROOT/build/clock/tah_clock.so" delay=1p
.include $ROOT/benches/fft_bench.spice
.end
