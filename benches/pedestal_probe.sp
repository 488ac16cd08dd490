* Pedestal bench of tah with the switch's inner nets saved
* vin sits at mid-scale, 1.65 V DC, and carries no trnoise (DR-15).
.model tah_clock d_cosim simulation="$ROOT/build/clock/tah_clock.so" delay=1p
.include $ROOT/benches/pedestal_bench.spice

* Save the switch gate, well and boost capacitor plates for the hand check
* of the step. They are not labelled in the top cell, so this deck runs on
* the schematic only.
.control
write pedestal_probe.raw v(vout) v(vin) v(trk) v(hld) v(ben) v(xdut.xswitch.gate) v(xdut.xswitch.well) v(xdut.xswitch.top) v(xdut.xswitch.bottom) v(xdut.xswitch.offd)
.endc
.end
