# Fft bench

The fft bench drives the bootstrapped track-and-hold `tah` with a coherent
2 Vpp tone at 10 MS/s and judges the held samples. The block is the sampling
switch `tah_switch` with its boost capacitor and the 2 pF hold capacitor
`tah_hold`. A clock model made from the project's RTL makes trk, hld and
ben, and a noise source in series with the input adds kT/C noise, so one
record gives SFDR, SNDR, supply current and the clock gap together.

## What it runs

| Setting | Value |
|---|---|
| supply | vdd from the corner, 3.3 V at every corner of the specification |
| input | sine of 1 V amplitude about 1.65 V |
| record | 64 samples with 31 cycles, a tone of 4.84375 MHz |
| sample period | 100 ns, from a 160 MHz master clock |
| sampling instants | trk falls 0.2 ns before each whole multiple of 100 ns |
| warm-up | 8 samples, so the record starts with the sample at 1 us |
| read instant | 49 ns after each sample instant, late in the hold phase |
| noise | `trnoise` in series with vin, a new value every 100 ns, rms set to `ktc_uv` |
| transient | Gear integration, with the tolerances and maximum step set in the deck |

The deck first measures the hold capacitance at vout with `.ac` at 1 MHz in
reset, where the switch is off. It then integrates `.noise` of a resistor with
that capacitance and sets the noise source to the result. The transient writes
`fft.raw` with v(vout), v(vin), v(trk), v(hld), v(ben) and i(vdd), and
`fft_record.txt` with the record description. The post script
`simtah.benches.fft` reads both.

## Figures

| Figure | Printed by | What it is | Specification |
|---|---|---|---|
| `hold_pf` | deck | hold capacitance at vout, switch off | |
| `ktc_uv` | deck | rms kT/C noise of that capacitance from `.noise` | |
| `sfdr_db` | post script | signal over the largest other bin of the 64 held samples | at least 66 dB |
| `sndr_db` | post script | signal over every other bin except DC | at least 62 dB |
| `enob` | post script | (SNDR - 1.76) / 6.02 | |
| `idd_ua` | post script | mean current from vdd over the 63 whole periods from the first to the last sample | at most 300 uA |
| `clock_gap_ns` | post script | least time with trk and hld both below vdd/2 before either rises | at least 1 ns |

The spectral figures follow the conventions of "Measurement core", section
"Spectral figures", with harmonics 2 to 9 folded and no window.

## Running it

You run the bench at one corner on the schematic with

```
signoff sim signoff/tah.toml fft --corner tt --schematic
```

The rows of the specification ask for -40, 27 and 125 C, so this runs three
points. Each point has its own folder under
`build/signoff/tah.sim.fft/spec/fft/`, named like `tt_temp_27`, with the deck,
its log, both raw files and `post.log`. The next `signoff sim` replaces the
whole folder, so copy a point you want to keep. Add `--at temp=125` to run one
temperature.

The full-length record of 256 samples with 127 cycles (4.9609375 MHz) runs
with `-D fft_deck=fft_full`. The probe deck runs with `-D fft_deck=fft_probe`.
It writes `fft_probe.raw` beside `fft.raw` with v(vout), v(vin), v(trk),
v(hld) and the switch nets v(xdut.xswitch.gate), v(xdut.xswitch.well),
v(xdut.xswitch.top) and v(xdut.xswitch.bottom). Those nets are not labelled
in the top cell, so the probe deck runs with `--schematic` only.

To plot one turn-off edge from the probe deck, give the time of a trk fall
in ns.

```
python -m simtah.benches.edge_plot RAW PNG --edge TIME_NS [--span NS]
```

The window is 3 ns wide unless you give `--span`, and starts a fifth of it
before the edge. The command draws the switch gate, the p-well, vout, vin and
trk and prints the times below. It exits 1 with a message on a missing or
unreadable file, a missing vector, an edge outside the record, or a fall it
cannot find in the window.

| Printed | Meaning |
|---|---|
| `trk_fall_ns` | trk through half its high level, the fall nearest to `--edge` |
| `gate_fall_ns` | gate from 90 % to 10 % of its level when trk starts to fall |
| `well_low_ns` | from the gate at 10 % to the well at 10 % of its level when trk starts to fall |
| `gate_off_ns` | from the trk fall to the gate falling through vin + 1 V |

## Cross-checks

Each check below names the run and point that made its numbers. Both runs
are on the schematic, with the deck's transient at reltol 1e-5 and a maximum
step of 200 ps. The full-length deck, the ss corner and the extracted
netlists were not run for them.

### Spectrum by a direct sum

This check uses point `tt_temp_27` of `signoff sim signoff/tah.toml fft
--corner tt --schematic`, run at commit dc0189b with the bench and schematic
files not yet committed. The 64 held samples of that point, read with
`held_samples` of the post script, are in `tests/cases/fft_tt_samples.txt`.
Regenerate them from a run folder with `tests/cases/make_fft_samples.py`.
The point printed `enob` 12.6543, `idd_ua` 9.6072 and `clock_gap_ns`
6.2500. Its `hold_pf` and `ktc_uv` are in the kT/C table below, and its
`sfdr_db` and `sndr_db` in the comparison here.

`tests/test_fft_dft.py` sums x[n] exp(-2j pi k n / N) over the record for
every bin up to Nyquist, with no FFT, and holds SFDR and SNDR against
`simtah.measure.spectrum.analyze` within 0.01 dB. On these samples the two
agree to 1e-10 dB.

| Bin | Content | Direct sum (dBc) |
|---|---|---|
| 31 | signal, 0.49684 V^2, amplitude 0.9968 V | 0 |
| 2 | harmonic 2, the largest spur | -80.83 |
| 29 | harmonic 3 | -87.71 |
| 4 | harmonic 4 | -98.36 |
| 27 | harmonic 5 | -96.80 |
| 6 | harmonic 6 | -91.45 |
| 25 | harmonic 7 | -93.04 |
| 8 | harmonic 8 | -94.70 |
| 23 | harmonic 9 | -95.03 |
| 1 to 32 | every bin but DC and the signal, 7.99e-9 V^2 | -77.94 |

| Figure | Printed by the bench | `analyze` of the saved samples | Direct sum |
|---|---|---|---|
| SFDR | 80.8281 dB | 80.8281 dB | 80.8281 dB |
| SNDR | 77.9389 dB | 77.9389 dB | 77.9389 dB |

### Supply current by hand

This compares the charge that one sample period draws from vdd with `idd_ua`
of the same tt 27 C point, which is 960.7 fC a period. The hand figures
take 3.0 fF/um2 of gate area, from the 11.6 nm oxide of the kit's
`nfet_g5v0d10v5`, and 0.32 fF/um of width for the overlap at each of source
and drain. The schematic gives no drain or source areas, so the simulation
has no junction capacitance and neither has the estimate. The MIM caps take
2 fF/um2, so the boost capacitor is 1352 fF.

| Charge | How it is counted | Per period |
|---|---|---|
| logic nodes off, on, onb, ond, offd, nb | 88.5 fF of gates and drains, each node raised from 0 to 3.3 V once | 292 fC |
| node x | 8.0 fF raised from vin to 3.3 V, 1.65 V on average | 13 fC |
| gate network, recharged into the boost capacitor | 60.4 fF of switch, well-tie and bootstrap gates and drains, raised from 0 to vin + 3.16 V, 4.81 V at mid-range | 291 fC |
| node xp, recharged into the boost capacitor | 4.7 fF raised with the top plate to 4.81 V | 23 fC |
| precharge path during hld | 8.26 uA from the `.op` run below, through XPC, XPX, XPP and XPN for the 37.5 ns of hld | 310 fC |
| sum | | 929 fC, 9.29 uA |

The 3.16 V across the boost capacitor is 3.3 V shared with the gate network,
3.3 x 1352 / (1352 + 60.4). The gate network row is an upper bound, since the
switch channel forms only once the gate passes vin and a threshold. Two short
ngspice runs in `/tmp`, at tt and 27 C with the kit's models, gave what
could not be worked out by hand.

| Run in /tmp | Result |
|---|---|
| `.op` of XPC, XPX, XPP and XPN with the top plate at 3.3 V, the bottom plate at 0 V and hld high | the current of the precharge row |
| transient of the gate and top-plate nets from their hold levels (0 and 3.3 V) to vin + 3.16 V in 20 ns, with every device on them and no boost capacitor, integrating both source currents | 225, 243 and 261 fC at vin of 0.65, 1.65 and 2.65 V |

With 243 fC in place of the gate network and xp rows, the sum is 858 fC, or
8.58 uA. The bench's `idd_ua` is 1.03 times the hand sum and 1.12 times
this one, well within a factor of 2. The same point's i(vdd) splits by phase
as follows.

| Phase of the period | From the run | Counted |
|---|---|---|
| trk edges, from 0.5 ns before trk falls to hld rising, and from hld falling to the next trk fall | 304.3 fC | 305 fC of logic and x |
| hld high | 656.4 fC | 553 fC, 243 fC of recharge and 310 fC of the precharge path |

The current just before hld falls is 8.37 uA, which matches the precharge
path. The estimate leaves out three charges, which could not be counted by
hand. At the trk fall, XTG still joins the top plate to the gate while the
gate is pulled to vss, so the top plate loses charge until XBD and XBO pull
the bottom plate to vss. The tt point does not save the plates, but in the
ff 125 C probe run below the voltage across the boost capacitor drops from
3.05 V before each trk fall to 2.96 V 6 ns after it, on average over the 64
falls. That is 126 fC, from 93 fC to 195 fC with the most at the top of the
input range, the size of the 103 fC by which the hld row exceeds the count.
The short-circuit current of the logic and the leakage are not counted
either. The bottom-plate cap XCBB, the well cap XCW and the hold capacitor
draw nothing from vdd, since they are charged from vin and emptied to vss.
Nor do the gates on trk, hld and ben, which the bench's clock sources drive.

### Noise against kT/C

| Run and point | `hold_pf` | T | sqrt(k T / C) | `ktc_uv` from `.noise` | Difference |
|---|---|---|---|---|---|
| `--corner tt --schematic`, `tt_temp_27` | 2.04241 | 300.15 K | 45.044 uV | 45.0307 uV | -0.03 % |
| `--corner ff --at temp=125 --schematic -D fft_deck=fft_probe`, `ff_temp_125.0` | 1.79675 | 398.15 K | 55.311 uV | 55.2954 uV | -0.03 % |

Both runs are `signoff sim signoff/tah.toml fft` with the options shown. The
held samples of the tt point carry 44.0 uV rms outside the signal and
harmonic bins, from an SNR of 84.10 dB, close to `ktc_uv`.

### Turn-off edge

This plot uses point `ff_temp_125.0` of `signoff sim signoff/tah.toml fft
--corner ff --at temp=125 --schematic -D fft_deck=fft_probe`, run at commit
dc0189b with the bench and schematic files not yet committed. The probe
deck ran and wrote `fft_probe.raw` with all eight vectors, and the point
printed `sfdr_db` 77.9861, `sndr_db` 76.2085, `enob` 12.3669, `idd_ua`
9.9782 and `clock_gap_ns` 6.2500. Of the 64 trk falls of the record, the
one at 4799.8 ns has the highest input, vin of 2.6501 V, so the plot uses it.

```
python -m simtah.benches.edge_plot build/signoff/tah.sim.fft/spec/fft/ff_temp_125.0/fft_probe.raw \
    doc/fft_edge.png --edge 4799.8 --span 3
```

| Printed | Value |
|---|---|
| `trk_fall_ns` | 4799.8510 |
| `gate_fall_ns` | 0.2729 |
| `well_low_ns` | 1.1742 |
| `gate_off_ns` | 0.4453 |

The gate starts from 5.70 V and the well from 2.65 V.

![Switch gate, p-well, vout, vin and trk at the trk fall at 4799.851 ns, ff and 125 C](fft_edge.png)
