# Fft bench

The fft bench drives the bootstrapped track-and-hold `tah` with a coherent
2 Vpp tone at 10 MS/s and judges the held samples. The block is the sampling
switch `tah_switch` with its 0.65 pF boost capacitor and the 2 pF hold
capacitor `tah_hold`. A clock model made from the project's RTL makes trk,
hld and ben, and a noise source in series with the input adds kT/C noise, so
one record gives SFDR, SNDR, supply current and the clock gap together.

## What it runs

| Setting | Value |
|---|---|
| supply | vdd from the corner, 3.3 V at every corner of the specification |
| clock levels | trk, hld and ben swing from 0 V to vdd, and the clock model reads reset and run at vdd/2 |
| input | sine of 1 V amplitude about 1.65 V |
| record | 64 samples with 31 cycles, a tone of 4.84375 MHz |
| sample period | 100 ns, from a 160 MHz master clock |
| sampling instants | trk falls 0.2 ns before each whole multiple of 100 ns |
| hold phase | hld high for 37.5 ns, from 6.25 ns after the trk fall |
| warm-up | 8 samples, so the record starts with the sample at 1 us |
| read instant | 49 ns after each sample instant, late in the hold phase |
| noise | `trnoise` in series with vin, a new value every 100 ns, rms set to `ktc_uv` |
| transient | Gear integration, reltol 1e-6, abstol 1e-8, chgtol 1e-12, maximum step 400 ps |

The transient settings are those of `benches/fft_bench.spice`. The deck
first measures the hold capacitance at vout with `.ac` at 1 MHz in reset,
where the switch is off. It then integrates `.noise` of a resistor with that
capacitance and sets the noise source to the result. The transient writes
`fft.raw` with v(vout), v(vin), v(trk), v(hld), v(ben) and i(vdd), and
`fft_record.txt` with the record description. The post script
`simtah.benches.fft` reads both.
It fails when ben is at or below half of vdd at any point from one sample
period before the first sample to the last read instant, since such a
record holds no sample.

Of eleven runs of the fft decks at tt and 27 C in the work tree between
19:31 and 19:47 UTC, while another clone ran `.ci/run` on two other cores,
five left ben at 0 V through the whole transient, with trk and hld still
switching, sfdr near 30 dB and `idd_ua` 0.0044. Four of the five ran under
`signoff sim`, three with the CI deck and one with `fft_full_quiet`, and
one ran the same CI deck by hand. The same CI deck gave a running clock in
nine later runs, by `signoff sim` and by hand, and every `.ci/run` of the
day met sfdr at all points. The cause is not found (SD-16 of the design
review). The check above makes such a run fail instead of printing its
figures.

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

The overlapping_phases fault guards `clock_gap_ns`. Its patch,
`tests/faults/overlapping_phases.patch`, keeps hld high through the first
track tick in `rtl/tah_clock.v`, so trk and hld overlap for one tick of
6.25 ns in every sample. The fft bench loads the clock library and not the
RTL, so the fault's entry in `signoff/tah.toml` remakes the library in the
fault copy with `make -B clock`. signoff copies the build folder into the
fault copy, so the copy builds its own library and leaves the project's
alone. In the run of `signoff run signoff/tah.toml --only faults -j 1` on
the work tree of issue 22, based on commit 77ebb7c, the fault copy printed
`clock_gap_ns` of -6.2500 at all twelve points, and the clean run 6.2500.
The Icarus bench fails on the patched RTL too, as `tests/test_clock_faults.py`
checks.

The spectral figures follow the conventions of "Measurement core", section
"Spectral figures", with harmonics 2 to 9 folded and no window.

`trnoise` draws new values in every run, so `sfdr_db`, `sndr_db` and `enob`
change between runs of the same files. An earlier run of the command of
run C below printed `sfdr_db` 86.8007, 2.1 dB above run C. The other figures
repeat.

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
temperature, and `-j 2` to run at most two points at once.

The full-length record of 256 samples with 127 cycles (4.9609375 MHz) runs
with `-D fft_deck=fft_full`. The same record with the noise source at zero
runs with `-D fft_deck=fft_full_quiet`, and its figures repeat from run to
run. The probe deck runs with `-D fft_deck=fft_probe`.
It writes `fft_probe.raw` beside `fft.raw` with v(vout), v(vin), v(trk),
v(hld) and the switch nets v(xdut.xswitch.gate), v(xdut.xswitch.well),
v(xdut.xswitch.top) and v(xdut.xswitch.bottom). Those nets are not labelled
in the top cell, so the probe deck runs with `--schematic` only.

The clock follows the supply of the run. With `--at temp=27 --at vdd=3.0`
added to the first command of this section, on commit 3c596ee, trk, hld and
ben went from 0 V to 3.000 V in `fft.raw`.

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

## Results on the schematic

The full-length deck with the noise source at zero gives figures that
repeat exactly, so it shows what a change of the circuit does. The table
gives the twelve points of
`signoff sim signoff/tah.toml fft --schematic -j 8 -D fft_deck=fft_full_quiet`
on a scratch copy of the work tree of commit 3d7821c, whose schematic is the
same netlist, with the NMOS precharge and a 0.65 pF boost capacitor. Beside
it are the nine points of the same command on commit 3b5fe53, with the
floating-well precharge and a 1.2 pF boost capacitor.

| Point | sfdr_db | sndr_db | idd_ua | sfdr_db, 3b5fe53 | idd_ua, 3b5fe53 |
|---|---|---|---|---|---|
| tt, -40 C | 84.190 | 83.987 | 14.539 | 82.340 | 12.051 |
| tt, 27 C | 83.018 | 82.854 | 15.040 | 81.170 | 11.837 |
| tt, 125 C | 81.203 | 81.017 | 15.817 | 79.588 | 11.945 |
| ss, -40 C | 84.338 | 84.209 | 14.984 | 82.308 | 11.747 |
| ss, 27 C | 83.087 | 82.961 | 15.493 | 81.047 | 11.600 |
| ss, 125 C | 81.171 | 81.017 | 16.278 | 79.375 | 11.761 |
| ff, -40 C | 83.904 | 83.649 | 14.109 | 82.123 | 12.414 |
| ff, 27 C | 82.840 | 82.632 | 14.603 | 81.049 | 12.126 |
| ff, 125 C | 81.030 | 80.793 | 15.373 | 79.543 | 12.179 |
| ss_rc_low, -40 C | 82.574 | 82.406 | 13.761 | | |
| ss_rc_low, 27 C | 81.457 | 81.294 | 14.235 | | |
| ss_rc_low, 125 C | 79.787 | 79.628 | 14.970 | | |

clock_gap_ns was 6.25 at every point. The worst point is ss_rc_low and
125 C, 13.8 dB over the sfdr row, and 78.166 dB with the stand-ins of
doc/attempts.md. The NMOS precharge has no well that follows the top plate,
so sfdr gains 1.6 to 2.0 dB at the points both designs ran. The booster
adds 2.5 to 4.5 uA of supply current, mostly the charge that its kicks and
clamps move each sample.

### Warm-up

Every fft deck starts from the operating point with reset held, where the
booster's nodes pg and pgb sit on their floors, and the record starts only
after a warm-up of 8 samples that is longer than the booster's start. The
decks therefore keep the warm-up and set no `.ic`. You check a run with

```
python -m simtah.benches.warmup FOLDER
```

on the folder of one point of the `fft_probe` or `fft_probe_quiet` deck. It
reads the boost capacitor's top plate 1 ns before the end of each hold
phase up to the record's last sample and finds the first hold phase from
which the top plate stays within 10 mV of its level before the last sample.
It fails when that hold phase comes after the one before the record's
first sample, and it prints these figures.

| Figure | What it is |
|---|---|
| `warmup_settled_hold` | first hold phase, counted from 0, from which the top plate stays within 10 mV |
| `record_first_hold` | hold phase before the record's first sample |
| `record_first_top_v`, `record_last_top_v` | top plate before the record's first and last samples |
| `record_drift_mv` | the difference of the two |

The slowest start is at ss_rc_low and -40 C (doc/soa.md). There
`signoff sim signoff/tah.toml fft --schematic -D fft_deck=fft_probe_quiet
--corner ss_rc_low --at temp=-40` gave these, with and without
`-D schematics=build/stand_ins`, in the work tree of issue 31.

| Schematics | warmup_settled_hold | record_first_hold | record_first_top_v | record_last_top_v | record_drift_mv |
|---|---|---|---|---|---|
| committed | 3 | 8 | 3.2789 | 3.2832 | 4.281 |
| stand-ins | 5 | 8 | 3.2619 | 3.2697 | 7.782 |

The record starts three hold phases after full swing with the stand-ins.
From one hold phase to the next the top plate alternates by 4 to 8 mV with
the tone, which sits near half the sample rate, and that alternation is
the whole of the drift.

Commit 3c596ee was itself the first with junction areas on every MOS. On
its schematic the areas cost 4.5 to 5.7 dB of sfdr and added 1.2 to 1.7 uA
of supply current against commit 7549b3e, which had none, since every
diffusion then loads its node. At ff and 125 C the deck of commit 7549b3e
stalled at 21.4998 us, as the next section but one tells.

### Draws at the worst point

One CI-length run carries one draw of the noise source. Six runs of
`signoff sim signoff/tah.toml fft --schematic --corner ss_rc_low --at temp=125`
on the scratch copy of commit 3d7821c gave the figures below.

| Figure | Least | Greatest | Mean | Standard deviation | Least less the row |
|---|---|---|---|---|---|
| sfdr_db | 77.895 | 79.995 | 79.32 | 0.77 | 11.90 dB |
| sndr_db | 76.638 | 77.901 | 77.45 | 0.51 | 14.64 dB |
| idd_ua | 14.923 | 14.923 | 14.923 | 0 | 285.1 uA |

Four standard deviations are 3.1 dB of sfdr and 2.0 dB of sndr, so every
draw keeps the margin of DR-37 on the schematic. clock_gap_ns does not
depend on the noise and was 6.25 in every draw. The extracted netlist,
which DR-37 holds to 76 dB of sfdr and 66 dB of sndr, waits for the layout.

The fault copy of `tests/faults/boost_cap_tenth.patch` cuts the 0.65 pF
boost capacitor to a tenth of its area. It gave sfdr from 7.0 to 37.7 dB
with the CI deck at the twelve points, and 37.843 dB with the noise at zero
at ff and 125 C, its closest point, so it misses the row by 28 dB
(doc/attempts.md).

### Turn-off instant against the input

The fft probe deck saves the switch gate, so
`python -m simtah.benches.turnoff` times every trk fall of its raw file,
from trk through half its level to the gate through vin + 1 V, and fits
the delay against vin at the trk fall.

```
signoff sim signoff/tah.toml fft --schematic --corner ss --at temp=125 -D fft_deck=fft_probe -j 1
python -m simtah.benches.turnoff build/signoff/tah.sim.fft/spec/fft/ss_temp_125.0/fft_probe.raw --after 1000
```

| Printed | Meaning |
|---|---|
| `edges` | trk falls measured, those whose 3 ns window fits the record |
| `low_vin_v`, `low_delay_ps` | vin and delay of the fall with the least vin |
| `high_vin_v`, `high_delay_ps` | the same for the greatest vin |
| `end_slope_ps_per_v` | the delay difference of those two falls over their vin difference |
| `fit_slope_ps_per_v`, `fit_delay_ps` | the least-squares line over every fall, and its delay at 1.65 V |

A negative slope means the switch turns off earlier at a higher input. The
command exits 1 with a message on a missing or garbled file, a missing
vector, fewer than two falls, a spread of vin under 0.1 V, or a fall whose
gate does not pass vin + 1 V within its window.

The probe runs below used the schematic of commit 3b5fe53. Each is one
draw of the noise source, which moves vin by about 50 uV rms and the delay
by far less than the figures' last digit.

| Point | Delay at 0.650 V | Delay at 2.650 V | End slope | Fitted slope over 63 falls |
|---|---|---|---|---|
| ss, 125 C, the worst point | 307.28 ps | 298.42 ps | -4.43 ps/V | -4.13 ps/V |
| ff, 125 C | 257.25 ps | 249.20 ps | -4.03 ps/V | -3.70 ps/V |

The turn-off instant moves by at most 4.4 ps/V, a quarter of the 16 ps/V
budget of the architecture for the whole signal-dependent delay. The other
part of that budget, Ch times the slope of Ron with vin, waits for the
bandwidth bench. The top-plate switch XTG still conducts while the gate is
pulled down, and this measurement shows that its current moves the
sampling instant by this much and no more (DR-38).

The soa bench holds vin at exactly 0.65 and 2.65 V at its trk falls, so
the same command on its raw file is a second simulation with a static
input and no noise. On the same schematic it gave 307.37 and 298.70 ps at
ss and 125 C, -4.33 ps/V, and 257.39 and 249.27 ps at ff and 125 C,
-4.06 ps/V, within 0.3 ps of the probe.

### The stall of the full-length deck

Without junction areas the full-length deck stopped at ff and 125 C with
"Timestep too small" at xdut.xswitch.gate, at the trk fall at 21.4998 us,
the same way twice, in the command of the table above with `--corner ff
--at temp=125`. The time point before that edge was the end of an
ordinary 400 ps step that stopped 3.3 fs short of the dac_bridge's
breakpoint, while at the other 213 trk falls of that run it was at least
0.67 ps away. The solver then cut its first step after the edge to 0.1 fs
and never grew it again. At such steps the switch gate, the nodes on and na
and the model's internal body nodes ran away together with a time constant
of 0.7 fs, because nodes with no junction area have no junction capacitance
to hold them. Gear integration damps that mode at ordinary steps.

A bench source with a corner a chosen gap before chosen edges forced the
same clash in scratch copies of the CI-length decks with the noise at zero,
which the repository does not keep. Without junction
areas a 3.3 fs gap before a trk fall stalled at all nine points. With the
junction areas, twelve gaps in each run, of 1, 3.3, 10 and 30 fs before
every kind of edge and at inputs from 0.65 to 2.63 V, completed at all nine
points. Neither itl4 of 100, reltol of 1e-5 nor trapezoidal integration
helped without the areas, so the deck keeps its settings. A maximum step of
401 ps let the same deck finish, which only moves the grid, since any noise
draw moves it too.

## Cross-checks

Every check below uses the runs in this table. They ran on the schematic at
commit da113c1, with no changes in `benches/` or `schematic/` of the work
tree, and with the transient settings above. The `-j` option only limits how
many points run at once. The full-length deck, the ff corner and the
extracted netlists were not run for these checks.

| Run | Command | Point used |
|---|---|---|
| A | `signoff sim signoff/tah.toml fft --corner tt --schematic -j 2` | `tt_temp_27` |
| B | `signoff sim signoff/tah.toml fft --corner tt --at temp=27 --schematic -D fft_deck=fft_probe -j 1` | `tt_temp_27.0` |
| C | `signoff sim signoff/tah.toml fft --corner ss --at temp=125 --schematic -D fft_deck=fft_probe -j 1` | `ss_temp_125.0` |

| Point | `hold_pf` | `ktc_uv` | `sfdr_db` | `sndr_db` | `enob` | `idd_ua` | `clock_gap_ns` |
|---|---|---|---|---|---|---|---|
| A, tt and 27 C | 2.04241 | 45.0307 | 88.9398 | 82.2393 | 13.3687 | 10.8401 | 6.2500 |
| B, tt and 27 C | 2.04241 | 45.0307 | 89.3387 | 83.1366 | 13.5177 | 10.8401 | 6.2500 |
| C, ss and 125 C | 2.30309 | 48.8405 | 84.6632 | 81.1777 | 13.1923 | 10.4853 | 6.2500 |

### Spectrum by a direct sum

The 64 held samples of run A, read with `held_samples` of the post script,
are in `tests/cases/fft_tt_samples.txt`. You regenerate them from a copy of
the run folder with

```
python tests/cases/make_fft_samples.py FOLDER --command "COMMAND"
```

which writes the command, the commit and the printed `sfdr_db` and `sndr_db`
into the header.

`tests/test_fft_dft.py` sums x[n] exp(-2j pi k n / N) over the record for
every bin up to Nyquist, with no FFT, and holds SFDR and SNDR against
`simtah.measure.spectrum.analyze` within 0.01 dB. On these samples the two
agree to 2e-10 dB.

| Bin | Content | Direct sum (dBc) |
|---|---|---|
| 31 | signal, 0.49693 V^2, amplitude 0.9969 V | 0 |
| 2 | harmonic 2, the largest spur | -88.94 |
| 29 | harmonic 3 | -93.36 |
| 4 | harmonic 4 | -95.69 |
| 27 | harmonic 5 | -106.20 |
| 6 | harmonic 6 | -97.37 |
| 25 | harmonic 7 | -103.45 |
| 8 | harmonic 8 | -104.87 |
| 23 | harmonic 9 | -98.31 |
| 1 to 32 | every bin but DC and the signal, 2.97e-9 V^2 | -82.24 |

| Figure | Printed by the bench | `analyze` of the saved samples | Direct sum |
|---|---|---|---|
| SFDR | 88.9398 dB | 88.9398 dB | 88.9398 dB |
| SNDR | 82.2393 dB | 82.2393 dB | 82.2393 dB |

### Supply current by hand

This compares the charge that one sample period draws from vdd with
`idd_ua` of run A, which is 1084.0 fC a period. Run A is of an earlier
schematic, whose PMOS precharge had its n-well on the top plate and a
1.6 pF boost capacitor, so the count names its devices.

The NMOS precharge of commit 3d7821c adds the booster. Each kick driver
swings its kick MIM, in series with the node behind it, through 3.3 V once
a sample. At tt that is about 46 fF for pg (XCKA 83.2 fF against XCGA
75.6 fF and about 24 fF of transistor load) and 40 fF for pgb, so the two
draw about 86 fF x 3.3 V x 10 MHz = 2.8 uA. The full-length runs of
"Results on the schematic" give 2.5 to 4.5 uA more than the design before
it at the same points, which also differs in its precharge path.

The hand figures take the gate oxide of the kit's models, 2.98 fF/um2 for
`nfet_g5v0d10v5` (11.6 nm) and 2.94 fF/um2 for `pfet_g5v0d10v5` (11.75 nm),
over the drawn width and the drawn length less twice the model's dlc of
66 nm and 45 nm. Overlap is 0.32 fF/um of width for the NMOS and 0.20 fF/um
for the PMOS at each of source and drain, cgso and cgsl together. The
schematic gives no drain or source areas, so the simulation has no junction
capacitance and neither has the estimate. These runs came before the
junction areas, which add 1.2 to 1.7 uA (see "Results on the schematic"). A MIM cap takes 2.0 fF/um2 with
0.15 um added to each side, so XCB is 1584.8 fF and XCX 34.4 fF.

| Charge | How it is counted | Per period |
|---|---|---|
| logic nodes | gates and drains on off (33.0 fF), on (17.3 fF), onb (10.3 fF), ond (6.4 fF), offd (11.5 fF) and nb (0.8 fF), each raised from 0 to 3.3 V once | 262 fC |
| node x | 40.7 fF, 34.4 fF of it XCX, raised from vin to 3.3 V, 1.65 V on average, and 1.3 fF on xn raised from vin to about 2.4 V | 68 fC |
| gate network, recharged into the boost capacitor | 28.5 fF of channel in XS1 to XS4, XBT, XBL and XXB raised by 3.16 V, and 24.7 fF of overlaps, the drains of XTG and XGP and node xp raised from 0 to vin + 3.16 V, 4.81 V at mid-range | 209 fC |
| precharge path during hld | 8.08 uA from the `.op` run below, through XPC, XPX, XPP and XPN for the 37.5 ns of hld | 303 fC |
| sum | | 842 fC, 8.42 uA |

The 3.16 V across the boost capacitor in track is the 3.27 V that the
`.op` run gives the top plate, shared with the 53.2 fF of the gate network,
3.27 x 1584.8 / (1584.8 + 53.2). The bench's `idd_ua` is 1.29 times the hand
sum, well within a factor of 2.

Two ngspice runs in `/tmp` at tt and 27 C with the kit's models measured
what the hand count cannot split.

| Run in /tmp | Result |
|---|---|
| `.op` of XPC, XPX, XPP, XPN and XTG with the bottom plate and the switch gate at 0 V, hld and x at 3.3 V and the top plate free | 8.08 uA from vdd, top plate at 3.2707 V |
| run A's `run.sp` and `cells.spice` with a 0 V source between vdd and each group of devices below, integrating each source's current | the measured column below, 1084.0 fC in all, as the bench |

| Devices on vdd | Node they charge | Counted | Measured |
|---|---|---|---|
| XLP1, XLP2 | off | 109.0 fC | 125.8 fC |
| XLP3 | on | 57.2 fC | 61.5 fC |
| XDP1 | onb | 33.9 fC | 38.8 fC |
| XDP2 | ond | 21.2 fC | 48.6 fC |
| XLP4 body, XLP5 | offd, nb | 40.5 fC | 54.1 fC |
| XXV, gate of XXP | x, xn | 68.1 fC | 85.7 fC |
| gate of XGP | | 0 | -0.2 fC |
| XPC, gate of XPP | top plate, through the precharge path | 512.1 fC | 669.6 fC |

The gate of XGP takes 53.1 fC at the trk fall and gives 53.3 fC back at the
trk rise, as the switch gate couples into it. XDP2 draws 57.6 fC at the trk
rise, more than twice the count for ond, while the weak XDN1 pulls onb down
slowly and both devices of the second delay stage conduct.

Run B saved the plates of the boost capacitor. Averaged over the 64 samples,
the voltage across it reads as follows.

| Instant | Across the boost capacitor | Charge |
|---|---|---|
| 0.2 ns before trk rises | 3.2656 V | |
| 20 ns after trk rises | 3.1080 V | 249.8 fC to the gate network |
| 0.5 ns before trk falls | 3.1076 V | |
| 6 ns after trk falls | 3.0386 V | 109.4 fC lost, not counted |
| 0.2 ns before hld falls | 3.2680 V | 363.6 fC recharged from vdd |

The recharge and the 303 fC of the precharge path make 667 fC, which
matches the 669.6 fC of XPC. The loss at the trk fall is a charge the hand
count leaves out. XTG still joins the top plate to the gate while XGD pulls
the gate to vss, and the top plate loses charge until XBD and XBO pull the
bottom plate to vss. The loss grows with the input, from 77.2 fC at vin of
0.65 V to 171.3 fC at 2.65 V. With the measured 249.8 fC and 109.4 fC in
place of the gate network row, the sum is 992 fC, and the bench is 1.09
times it. The remaining 92 fC, 67 fC in the logic, 18 fC in the x branch and
7 fC in the precharge branch, were not split further. They include the
short-circuit current of the logic, which the hand count leaves out.

The bottom-plate cap XCBB, the well cap XCW and the hold capacitor draw
nothing from vdd, since they are charged from vin and emptied to vss. Nor do
the gates on trk, hld and ben, which the bench's clock sources drive.
Leakage was not counted.

### Noise against kT/C

| Point | `hold_pf` | T | sqrt(k T / C) | `ktc_uv` from `.noise` | Difference |
|---|---|---|---|---|---|
| A, tt and 27 C | 2.04241 | 300.15 K | 45.044 uV | 45.0307 uV | -0.03 % |
| C, ss and 125 C | 2.30309 | 398.15 K | 48.855 uV | 48.8405 uV | -0.03 % |

The hold capacitor alone is 2035.2 fF at tt and 2296.4 fF at ss with cap
high, where the kit's MIM takes 2.23 fF/um2 with 0.245 um added to each side.
The switch adds the remaining 7.2 fF and 6.7 fF at vout.

The 64 held samples of run A carry 41.9 uV rms in the 23 bins outside DC,
the signal and the harmonics, an SNR of 84.52 dB. White noise of `ktc_uv`
rms would put 45/64 of its power in those bins, 37.8 uV rms, and a record of
64 samples estimates that to about 10 %.

### Turn-off edge

This plot uses point `ss_temp_125.0` of run C. The gate falls slowest at ss
and 125 C of the nine points (SD-8 in `doc/design_review.rst`), and the
least sfdr of a full run moves between points with the noise draw. The
plot takes the trk fall at 6399.8 ns, where vin is 1.644 V and rises at
30 mV/ns, the steepest of the record, so that the lower panel shows vout
stop following vin.

```
python -m simtah.benches.edge_plot build/signoff/tah.sim.fft/spec/fft/ss_temp_125.0/fft_probe.raw \
    doc/fft_edge.png --edge 6399.8 --span 3
```

| Printed | Value |
|---|---|
| `trk_fall_ns` | 6399.8510 |
| `gate_fall_ns` | 0.1614 |
| `well_low_ns` | 1.5987 |
| `gate_off_ns` | 0.2405 |

The gate falls within the 0.2 ns budget. The well leaves vin only after the
gate has passed vin, and vout stops following vin as the gate passes
vin + 1 V, then steps down by the charge of the channel, about 20 mV here.

![Switch gate, p-well, vout, vin and trk at the trk fall at 6399.851 ns, ss and 125 C](fft_edge.png)
