# Time and capacitance budget

This page keeps the measured time of every step of CI and of every bench, and
the capacitances that the budgets of the track-and-hold depend on. Update it
whenever a bench or a layout changes.

## CI time

You can compare each step with the budget that the architecture gives it for
a 2-core machine. The figures come from `.ci/run` on a clean clone of commit
"Move the documents to doc/ and turn the review into doc/design_review.rst
with DR-1 to DR-27", with an empty HOME, run under `taskset -c 0,1` on an
8-core machine, so that two cores were used. The layout, pytest and signoff
lines are the larger of two repeats of each step alone in that clone under the
same `taskset`.

| Step | Measured on 2 cores | Budget on 2 cores |
|---|---|---|
| apt packages | 3 s | 5 min for installs and venv |
| venv and pip packages, matplotlib and docutils included | 19 s | (in the line above) |
| build from source (`make layouts`) | 0.4 s | 3 min |
| pytest, 173 tests | 4.1 s | 4 min |
| `signoff run signoff/tah.toml` whole | 6.3 s | 30 min |
| whole `.ci/run` | 34 s | 60 min |

## Measurement speed

`python -m simtah.measure.speed` times each measurement five times after one
untimed call, on the records below. It ran under `taskset -c 0,1` on the
8-core machine above, with numpy 2.4.6, so two cores were usable.

| Measurement | Record | Median |
|---|---|---|
| `spectrum.analyze` | 2^20 samples of a 16-bit prime tone | 0.041 s |
| `histogram.sine_histogram` | 10^7 codes of a 12-bit prime tone | 0.323 s |
| `histogram.sine_histogram` | 10^7 codes of a 12-bit tone of 11 cycles from its clipped peak | 0.310 s |

Both are vectorised numpy. The only Python loop in the histogram runs over
trial repeat periods, one for each code of the span. Each trial compares 256
probed samples first and the whole record only when they match. The search
alone took a median of 0.13 s of each histogram above, timed the same way
over all 4096 trial periods. An earlier form of the search compared growing
stretches from the start of the record and took 3.6 s on the slow tone, run
once on all 8 cores, because its codes stay at the peak for thousands of
samples.

## Benches

`signoff run` runs the fft bench for the rows sfdr, sndr, supply_current and
clock_gap, once at each of the 9 points, and the fault boost_cap_tenth runs it
9 times more on its patched copy. The other two benches are for
characterisation and run by `signoff sim`.

| Bench | Runs in one `signoff run` | Time of one run | What it prints |
|---|---|---|---|
| `fft`, 64 samples with 31 cycles | 9, and 9 in the fault copy | 12.7 s at ss and 125 C, 14.0 s at tt and 27 C | `hold_pf`, `ktc_uv`, `sfdr_db`, `sndr_db`, `enob`, `idd_ua`, `clock_gap_ns` |
| `fft_full`, 256 samples with 127 cycles, outside CI | none | 46.8 s at ff and 125 C, 47.6 s at tt and 27 C | the same |
| `hold` | none | one `.ac` point | `c_pf`, the capacitance from vout to vss |
| `switch_off` | none | one `.ac` point | `c_vin_vout_ff`, C(vin, vout) with the gate at vss |

The times are of `ngspice -b` alone on copies of the schematic decks that
`signoff run signoff/tah.toml` wrote into `build/signoff/tah/spec/fft/`, each
pinned to one core with `taskset` while three others ran on other cores of the
8-core machine. The full-length runs are the same decks with 256 samples and
127 cycles, as `benches/fft_full.sp` sets them. The architecture bounds a CI
run at 15 s on the extracted netlist. The extracted netlist does not exist
yet, so the bound is met only on the schematic so far.

### Step and tolerance sweep of the fft bench

The fft bench needs a maximum step and a relative tolerance that resolve the
turn-off without making the run too long. The sweep ran copies of the tt,
27 C schematic deck above with the kT/C source set to zero, so that only
numerical error moves the figures.

| Relative tolerance | Maximum step | SFDR | SNDR | Time |
|---|---|---|---|---|
| 1e-4 | 200 ps | 87.19 dB | 81.11 dB | 7.9 s |
| 1e-5 | 400 ps | 81.39 dB | 79.62 dB | 8.4 s |
| 1e-5 | 200 ps | 81.42 dB | 79.64 dB | 14.4 s |
| 1e-5 | 100 ps | 80.92 dB | 79.32 dB | 20.2 s |
| 1e-5 | 50 ps | 81.25 dB | 79.54 dB | 27.8 s |
| 1e-5 | 20 ps | 84.74 dB | 84.25 dB | 57.0 s |
| 1e-6 | 400 ps | 85.11 dB | 84.65 dB | 13.3 s |
| 1e-6 | 200 ps | 85.10 dB | 84.62 dB | 15.1 s |
| 1e-6 | 100 ps | 85.10 dB | 84.63 dB | 20.5 s |
| 1e-6 | 50 ps | 85.10 dB | 84.64 dB | 28.6 s |
| 1e-6 | 20 ps | 85.03 dB | 84.54 dB | 57.0 s |
| 1e-7 | 200 ps | stalled at a clock edge | | 54.9 s |

At 1e-6 every step from 20 ps to 400 ps gives the same SFDR within 0.08 dB.
At 1e-5 the figures wander by 4 dB, and the trial's 50 ps with 1e-5 reads
4 dB low here. The bench uses 1e-6 and 400 ps. Four runs shared the machine
in each group of the sweep, so the times compare only roughly.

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
top of the input range (DR-26 of the design review). The bw bench will judge
the bandwidth on the whole block.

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
