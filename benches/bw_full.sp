* bw bench of tah, full length: 25 tones from 60 to 1980 MHz
.include $ROOT/benches/bw_bench.spice

* Tones of 2 mV, 80 MHz apart from 60 MHz, so that no sum, difference or
* second harmonic of two tones falls on a third. The maximum step of 10 ps
* puts about 50 time points in each cycle of the highest tone.
vtone1 level tone1 sin(0 2m 60meg)
vtone2 tone1 tone2 sin(0 2m 140meg)
vtone3 tone2 tone3 sin(0 2m 220meg)
vtone4 tone3 tone4 sin(0 2m 300meg)
vtone5 tone4 tone5 sin(0 2m 380meg)
vtone6 tone5 tone6 sin(0 2m 460meg)
vtone7 tone6 tone7 sin(0 2m 540meg)
vtone8 tone7 tone8 sin(0 2m 620meg)
vtone9 tone8 tone9 sin(0 2m 700meg)
vtone10 tone9 tone10 sin(0 2m 780meg)
vtone11 tone10 tone11 sin(0 2m 860meg)
vtone12 tone11 tone12 sin(0 2m 940meg)
vtone13 tone12 tone13 sin(0 2m 1020meg)
vtone14 tone13 tone14 sin(0 2m 1100meg)
vtone15 tone14 tone15 sin(0 2m 1180meg)
vtone16 tone15 tone16 sin(0 2m 1260meg)
vtone17 tone16 tone17 sin(0 2m 1340meg)
vtone18 tone17 tone18 sin(0 2m 1420meg)
vtone19 tone18 tone19 sin(0 2m 1500meg)
vtone20 tone19 tone20 sin(0 2m 1580meg)
vtone21 tone20 tone21 sin(0 2m 1660meg)
vtone22 tone21 tone22 sin(0 2m 1740meg)
vtone23 tone22 tone23 sin(0 2m 1820meg)
vtone24 tone23 tone24 sin(0 2m 1900meg)
vtone25 tone24 vin sin(0 2m 1980meg)

.param max_step = 10p

.control
echo "amplitude 2e-3" >> bw_record.txt
echo "tones 60e6 140e6 220e6 300e6 380e6 460e6 540e6 620e6 700e6 780e6 860e6 940e6 1020e6 1100e6 1180e6 1260e6 1340e6 1420e6 1500e6 1580e6 1660e6 1740e6 1820e6 1900e6 1980e6" >> bw_record.txt
.endc
.end
