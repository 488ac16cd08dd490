# Time and capacitance budget

This page keeps the measured time of every step of CI and of every bench, and
the capacitances that the budgets of the track-and-hold depend on. Update it
whenever a bench or a layout changes.

## CI time

You can compare each step with the budget that the architecture gives it for
a 2-core machine. The figures come from `.ci/run` on a clean clone of commit
7963b38, "Add the bw, feedthrough, noise and pedestal benches", with an empty
HOME, run under `taskset -c 0,1` on an 8-core machine, so that two cores
were used. They are the step times that `.ci/run` prints and the check times
that signoff prints in the same run.

| Step | Measured on 2 cores | Budget on 2 cores |
|---|---|---|
| apt packages and tool check | 2 s | 5 min for installs and venv |
| venv and pip packages, matplotlib, docutils and adctoolbox with scipy included | 23 s | (in the line above) |
| pytest, 691 tests and 5 listed misses | 27.8 s | 4 min |
| `signoff run signoff/tah.toml`, spec check, 12 runs each of fft, soa, bw and feedthrough, one noise run and 30 pedestal samples | 612 s | 30 min for the whole signoff run |
| `signoff run signoff/tah.toml`, fault check, 12 fft runs in each of the copies of boost_cap_tenth and overlapping_phases | 277 s | (in the line above) |
| whole `.ci/run` | 951 s | 60 min |

The run of commit 77ebb7c, before the benches of issue 22, took 478 s,
with 286 s for the spec check and 132 s for the fault check, while
simulations of other work ran on the other six cores.

The clock bench, the layouts, the clock library and the other signoff
checks take the rest, about 10 s. The run of commit 17b5dde took 412 s at
nine points, with a second fault copy of nine soa runs. The corner
ss_rc_low adds three fft and three soa runs to the spec check and three fft
runs to the fault check, the retired entry boost_cap_tenth_junction takes
nine soa runs away, and the booster makes each run a few seconds longer.

At schematic speed the whole signoff run takes about 900 s, 15 minutes on
2 cores, of its 30-minute slot. The architecture budgets the extracted
netlist at 1.5 times the schematic's run time, which makes about 22
minutes with every bench of the specification in place. The noise bench's
one run of about 5 minutes is the longest single step, 18 to 22 times the
15 s bound of a CI-length run, since its row asks for 1024 samples.
The ratio is measured on the extracted `tah_switch` in step 6 (DR-42).

## Measurement speed

`python -m simtah.measure.speed` times each measurement five times after one
untimed call, on the records below. It ran under `taskset -c 0,1` on the
8-core machine above, so two cores were usable, with numpy 2.4.6 and
adctoolbox 0.9.1. All four rows come from one run of the benchmark in the
clean clone of commit 2b5c985 above, after its CI run, and replace the
figures of an earlier run.

| Measurement | Record | Median |
|---|---|---|
| `spectrum.analyze` | 2^20 samples of a 16-bit prime tone | 0.034 s |
| `histogram.sine_histogram` | 10^7 codes of a 12-bit prime tone | 0.229 s |
| `histogram.sine_histogram` | 10^7 codes of a 12-bit tone of 11 cycles from its clipped peak | 0.219 s |
| `adctoolbox.analyze_spectrum`, boxcar window, one signal bin, harmonics 2 to 9 | the same 2^20 samples as `spectrum.analyze` | 0.068 s |

The adctoolbox call takes 2.0 times as long as `spectrum.analyze` on the same
record, the ratio of the two medians. The benchmark exits with 1 when
adctoolbox is not installed.

Both simtah measurements are vectorised numpy. The only Python loop in the
histogram runs over trial repeat periods, one for each code of the span.
Each trial compares 256 probed samples first and the whole record only when
they match. The search alone took a median of 0.13 s of each histogram in an
earlier run, timed the same way over all 4096 trial periods. An earlier form
of the search compared growing stretches from the start of the record and
took 3.6 s on the slow tone, run once on all 8 cores, because its codes stay
at the peak for thousands of samples.

## Benches

`signoff run` runs the fft bench for the rows sfdr, sndr, supply_current and
clock_gap, the soa bench for the rows soa and junction_bias, the bw bench
for the row bandwidth and the feedthrough bench for the row feedthrough,
once each at each of the 12 points. It runs the noise bench once, at tt
and 27 C, for the row ktc_agreement. The fault boost_cap_tenth runs the fft
bench 12 times more on its patched copy, for the sfdr row. The fault
overlapping_phases remakes the clock library in its copy and runs the fft
bench 12 times more, for the clock_gap row. The stretch row pedestal_spread
asks for 30 mismatch samples of the pedestal bench at tt. The other benches
are for characterisation and run by `signoff sim`.

| Bench | Runs in one `signoff run` | Time of one run | What it prints |
|---|---|---|---|
| `fft`, 64 samples with 31 cycles | 12, and 12 more in each of the two fault copies | 26.7 to 31.5 s | `hold_pf`, `ktc_uv`, `sfdr_db`, `sndr_db`, `enob`, `idd_ua`, `clock_gap_ns` |
| `bw`, nine tones at three levels, 1266 ns | 12 | 8.2 s alone at tt and 27 C, 6.2 to 9.1 s apart in a run of all 12 points on one core (doc/bw.md) | `f3db_mhz` at each level |
| `bw_full`, 25 tones, outside CI | none | 29.7 s at ss and 125 C | the same as `bw` |
| `bw_ron`, the cross-check of `bw` | none | 7.4 s of `signoff sim` at ss and 125 C | `ron_ohm`, `f_rc_mhz`, `hold_pf` |
| `noise`, `.ac`, 1.3 us of current steps in track, `.noise`, then 1024 held samples at a DC input | 1 | 265 to 326 s, two at once on 2 cores | `hold_pf`, `ron_ohm`, `ktc_uv`, `hand_uv`, `trnoise_uv`, `ktc_error_pct` |
| `noise_quiet`, the same with the noise at zero, outside CI | none | 282 s | the same as `noise` |
| `soa`, 6806 ns from power-up, the floor operating point and 2106 ns of restart from the floors | 12 | 19 to 25 s, four at once on 4 cores | `margin_v`, `forward_v`, the booster's peaks and boosts, the restart's boosts and sample count, and notes |
| `startup`, 2 ms from power-up, outside CI | none | 1633 to 1694 s, four at once on 4 cores | `startup_samples`, `startup_us`, the top plate's first and final levels, `late_error_mv`, the final peaks of pg and pgb |
| `fft_full`, 256 samples with 127 cycles, outside CI | none | 54.4 s, before the junction areas | the same as `fft` |
| `fft_full_quiet`, the same with the noise at zero, outside CI | none | 106 to 126 s, eight at once on 8 cores | the same as `fft` |
| `fft_probe_quiet`, 64 samples with the noise at zero and the booster's nets saved, outside CI | none | about the time of `fft` | the same as `fft` |
| `feedthrough`, four transients of 1.4 us, one for each off state | 12 | 1.8 to 2.5 s, one at a time on 1 core | `ft_db` once for each state |
| `feedthrough_ac` | none | one `.ac` point for each off state | `ac_db` once for each state |
| `pedestal`, 1.249 us at 1.65 V DC, three steps after 8 warm-up samples | 30 mismatch samples at tt | 3.35 s alone on one core, 101.6 s for the 30 with two sharing one core | `pedestal_mv`, `pedestal_first_mv`, `pedestal_drift_uv`, `hold_ns` |
| `hold` | none | one `.ac` point | `c_pf`, the capacitance from vout to vss |
| `switch_off` | none | one `.ac` point | `c_vin_vout_ff`, C(vin, vout) with the gate at vss |

The feedthrough times are the time from the deck that signoff writes to
its `post.log`, in the four single-point runs that doc/feedthrough.md
lists, on the schematic in the work tree of issue 22. The pedestal times
are from the deck that signoff writes to the last file of its folder, in
the runs of doc/pedestal.md on a scratch clone of commit 77ebb7c under
`taskset -c 6`. signoff ran two samples at a time on that one core even
with `-j 1`.

The noise bench's times come from eight runs of `signoff sim
signoff/tah.toml noise --schematic --corner tt --at temp=27 -j 1` in the
work tree of issue 22, each under `taskset` on one of two cores with two at
once, from the deck that signoff writes into the run folder to the last file
of the folder (doc/noise.md). One run is 18 to 22 times the architecture's
15 s bound of a CI-length run, and the bench has no shorter form, since the
row asks for at least 1024 samples (DR-12). On 2 cores it adds at least half of
its run time to the wall time of `signoff run`, about 2.4 minutes, if
signoff keeps both cores busy meanwhile, and its whole run time if it starts
last. No CI run has measured it yet.

The figures `trnoise_uv` and `ktc_error_pct` carry one draw of the noise
source, against the specification's limit of at most 10 percent on
ktc_agreement. Over the eight runs
`trnoise_uv` went from 43.3764 to 45.6847 uV (mean 44.765, standard
deviation 0.726 uV) against a `ktc_uv` of 44.9849 uV, and `ktc_error_pct`
from 0.2206 to 3.5757 percent. The rms of 1024 samples scatters by about
1 / sqrt(2 x 1024), 2.21 percent, so the worst draw lies 2.9 standard
deviations inside the limit, and a correct circuit sits 4.35 of them from
the nearer limit.

The soa and startup times of the work tree of issue 31 are the time from
the deck that the command writes to its last raw file, in the run folders
of doc/soa.md.

The fft and soa times of commit 3d7821c are the time from the deck that
signoff writes into each run folder to the last file of the run, in the
folders that the clean clone's `signoff run` wrote into
`build/signoff/tah/spec/`. Two runs shared the two cores at a time, as in
CI, so they include the start of the post script and compare only roughly
with the one-run-a-core times of commit 17b5dde below, 24.7 to 27.2 s for
fft and 11.9 to 15.0 s for soa. The `fft_full_quiet` times come the same way
from the twelve runs of doc/fft.md, eight at a time.

Those earlier figures were of `ngspice -b run.sp` and of
`python -m simtah.benches.soa` with its environment set by hand, each run on
its own core under `taskset`, six at a time. SPICE_USERINIT_DIR pointed at
the start-up file that signoff writes, which sets `ngbehavior=hsa` for the
kit. Without it the soa run at ss and -40 C gave 0.3917 V in place of
signoff's 0.3548 V, so a timing run without that file is not the same
simulation.

The redesign made the fft run longer. With `signoff sim ... fft
--schematic --corner tt --at temp=27 -j 1` in two scratch clones and the
same timing, side by side on two cores, the landed design of commit d0db63a
took 19.7 s and the design of commit 3b5fe53 26.2 s. `tah_switch` went from
37 to 51 devices. The earlier figures of 18.2 to 19.4 s on commit 6e7fd93
do not say whether they ran with the start-up file.

The architecture bounds a CI-length run at 15 s on the extracted netlist.
The fft bench on the schematic is already 10 to 12 s over that bound on
commit 3b5fe53, one run a core, and 12 to 17 s over it on commit 3d7821c,
two runs on two cores, and 64 samples is the shortest record that the
architecture names. On commit
6e7fd93 the tt and 27 C deck with the junction areas taken out of its
netlist took 16.9 s against 18.2 s with them, so the areas cost about 1.3 s. An earlier measurement
of the decks of commit 2b5c985 gave 14.1 to 15.6 s. The extracted netlist does not exist yet,
so the bound stays open until the first landing of the layout measures it
(DR-21 of the design review). The step and tolerance sweep below shows no
gain from a longer maximum step, since the clock edges and the turn-off set
the step.

### Step and tolerance sweep of the fft bench

The fft bench needs a maximum step and a relative tolerance that resolve the
turn-off without making the run too long. The sweep ran copies of the tt,
27 C schematic deck of the clean clone above with the kT/C source set to
zero, so that only numerical error moves the figures. Four runs shared the
machine at a time, so the times compare only roughly.

| Relative tolerance | Maximum step | SFDR | SNDR | Time |
|---|---|---|---|---|
| 1e-4 | 400 ps | 85.66 dB | 84.27 dB | 5.8 s |
| 1e-5 | 400 ps | 87.15 dB | 86.37 dB | 8.9 s |
| 1e-5 | 50 ps | 87.73 dB | 86.83 dB | 27.1 s |
| 1e-6 | 1600 ps | 88.31 dB | 88.09 dB | 19.2 s |
| 1e-6 | 800 ps | 88.30 dB | 88.09 dB | 15.0 s |
| 1e-6 | 400 ps | 88.29 dB | 88.08 dB | 15.1 s |
| 1e-6 | 100 ps | 88.31 dB | 88.09 dB | 22.1 s |
| 1e-6 | 20 ps | 88.31 dB | 88.09 dB | 62.6 s |

At 1e-6 every step from 20 ps to 1.6 ns gives the same SFDR within 0.02 dB.
At 1e-5 the figures read 0.6 to 1.2 dB low, and the trial's 50 ps with 1e-5
is among them. A relative tolerance of 1e-7 stalled at a clock edge on an
earlier sizing of the switch. The bench uses 1e-6 and 400 ps.

## Hold capacitance

The hand value is four units of 15.8 um by 15.8 um at the kit's
2.0 fF/um2, which is 1.997 pF. The kit's model adds 0.15 um to each side of a
unit, which gives 2.035 pF. At cap high the model gives 2.23 fF/um2 and adds
0.245 um, which gives 2.297 pF.

| Run | Netlist | Corner | C(vout, vss) |
|---|---|---|---|
| `signoff sim signoff/tah.toml hold --corner tt --schematic` | schematic | tt | 2.035 pF |
| `signoff sim signoff/tah.toml hold --corner tt` | extracted | tt | 2.138 pF |
| `signoff sim signoff/tah.toml hold --corner ss` | extracted | ss, cap high | 2.399 pF |
| `signoff sim signoff/tah.toml hold --corner ff` | extracted | ff, cap low | 1.893 pF |

The schematic run equals the model's hand value. The extracted netlist adds
about 0.10 pF of wiring between the plates, the "about 0.1 pF" that the
thick-oxide drawing notes found too. A one-unit trial outside the project
(15.8 um and 7.9 um units, each alone) gave 22.7 fF and 6.1 fF of such
wiring, which scales with the capm area at nearly Magic's metal 4 to metal 3
area capacitance of 84 aF/um2. This points to Magic counting metal 4 to
metal 3 overlap across the capm, where the capm plate, tied to metal 4, lies
between them. That makes the extracted hold capacitance about 4 percent higher than
the model alone, which is pessimistic for bandwidth and optimistic for kT/C.

At ss the extracted 2.40 pF exceeds the 2.25 pF on which the first
on-resistance budget was set. Into 2.40 pF, 332 ohm gives 199.8 MHz, just
below the row, so the budget for the switch is 331 ohm at ss, 125 C and the
top of the input range (DR-26 of the design review). The bw bench judges
the bandwidth on the whole block. On the schematic the switch has
155.75 ohm there at 125 C and 89.45 ohm at -40 C, and the least f3db is
442.247 MHz (doc/bw.md).

## Switch coupling in hold

The budget for the extracted C(vin, vout) in hold is 1.2 fF. The strap
shields of `tah_main_switch` (eight 5 um fingers, L 0.5 um) bring it well
under that. The `switch_off` bench holds the gate at vss and biases both sides
at the 1.65 V common mode.

| Run | Netlist | C(vin, vout) |
|---|---|---|
| `signoff sim signoff/tah.toml switch_off --corner tt`, shields on | extracted | 0.243 fF, the same at ss and ff |
| `signoff sim signoff/tah.toml switch_off --corner tt --schematic` | schematic | 0.0000000009 fF |
| sum of the coupling capacitors between vin and vout nets in the extracted netlist of `signoff run`, shields on | extracted | 0.243 fF |
| the same sum, on the first drawing without shields (commit 287c78b) | extracted | 4.06 fF |

The device model has no drain-to-source capacitance in the off state, so the
extracted figure is wiring alone, and the two methods agree. The unshielded
figure is about 100 aF for each um of facing source and drain stripe, near the
architecture's 70 aF per um. Across 2.14 pF, 0.243 fF would give about -79 dB
of feedthrough from the switch cell alone. The bootstrap devices and the
wiring of the whole block come on top of that.

## Extracted switch

LVS in `signoff run` matched eight devices of W 5 um and L 0.5 um, the
schematic's fingers. The extracted netlist also holds the two dummy devices,
each with drain, source and gate on vin, which LVS drops as shorted.
