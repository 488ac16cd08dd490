* bw bench of tah, CI length: nine tones from 140 to 1420 MHz
.include $ROOT/benches/bw_bench.spice

* Tones of 5 mV, 160 MHz apart from 140 MHz. Each makes whole cycles in the
* 50 ns window, and no sum or difference of two of them, nor a second
* harmonic, falls on a third.
vtone1 level tone1 sin(0 5m 140meg)
vtone2 tone1 tone2 sin(0 5m 300meg)
vtone3 tone2 tone3 sin(0 5m 460meg)
vtone4 tone3 tone4 sin(0 5m 620meg)
vtone5 tone4 tone5 sin(0 5m 780meg)
vtone6 tone5 tone6 sin(0 5m 940meg)
vtone7 tone6 tone7 sin(0 5m 1100meg)
vtone8 tone7 tone8 sin(0 5m 1260meg)
vtone9 tone8 vin sin(0 5m 1420meg)

.control
echo "amplitude 5e-3" >> bw_record.txt
echo "tones 140e6 300e6 460e6 620e6 780e6 940e6 1100e6 1260e6 1420e6" >> bw_record.txt
.endc
.end
