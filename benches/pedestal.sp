* Pedestal bench of tah
* vin sits at mid-scale, 1.65 V DC, and carries no trnoise (DR-15).
.model tah_clock d_cosim simulation="$ROOT/build/clock/tah_clock.so" delay=1p
.include $ROOT/benches/pedestal_bench.spice
.end
