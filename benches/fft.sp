* fft bench of tah, CI length: 64 samples with 31 cycles
.param fft_samples = 64
.param fft_cycles = 31
.model tah_clock d_cosim simulation="$ROOT/build/clock/tah_clock.so" delay=1p
.include $ROOT/benches/fft_bench.spice
.end
