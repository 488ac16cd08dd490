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

No spec row reads a bench yet, so `signoff run` runs none. The two benches
below are for characterisation and run by `signoff sim`.

| Bench | Runs in one call | What it prints |
|---|---|---|
| `hold` | one `.ac` point on `tah_hold` | `c_pf`, the capacitance from vout to vss |
| `switch_off` | one `.ac` point on `tah_main_switch` | `c_vin_vout_ff`, C(vin, vout) with the gate at vss |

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
