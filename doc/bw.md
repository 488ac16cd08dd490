# Bw bench

The bw bench measures the track-mode bandwidth of the bootstrapped
track-and-hold `tah`, from vin to vout, for the row bandwidth of the
specification (at least 200 MHz). It charges the boost capacitor with a
short run of samples, stops the clock with the switch on, and reads the
gain of small tones riding on the input at the bottom, middle and top of
the input range. The post script prints `f3db_mhz` once for each level, so
the row judges the least of the three.

## Design

In track the switch and the hold capacitor form a low-pass filter whose
on-resistance depends on the boost that the hold phases left on the boost
capacitor. In track the top plate of the boost capacitor and the switch
gate have no DC path to a supply, so their level comes from the charge of
the last hold phase, which an operating point cannot know. The bench
therefore runs a transient through real hold phases and measures in it.

It reads the gain at several frequencies and finds the -3 dB point between
two of them, rather than timing a step. A step gives a time constant, and
turning that into a -3 dB frequency assumes one pole. The tones read the
response itself, and the same reading shows how close it is to one pole.

| Choice | Reason |
|---|---|
| nine tones at once, 140 MHz to 1420 MHz, 160 MHz apart | one window reads every tone. The -3 dB point lies between 440 and 1070 MHz at the 12 points, and 140 MHz keeps a bandwidth near the 200 MHz limit inside the tones |
| 5 mV for each tone | small signal. The sum stays within 45 mV of the level |
| a window of 50 ns of whole cycles of every tone | each tone falls on one bin of the window's transform with no window function and no leakage between tones |
| tones at 140 MHz plus multiples of 160 MHz | no sum, difference or second harmonic of two tones falls on a third. The largest other component of vout is their difference at 160 MHz, about 18 uV at ss and 125 C |
| gain as vout over vin, both read from the same points | the error of reading a waveform between time points cancels |
| the crossing from the two tones on either side of -3 dB, on a straight line of 1 / gain^2 against frequency^2 | exact for one pole. For any other shape the error falls with the square of the tone spacing, and the full-length deck, with half the spacing, agrees within 0.01 % at the worst point (see "Results on the schematic") |

## What it runs

| Setting | Value |
|---|---|
| supply | vdd from the corner, 3.3 V at every corner of the specification |
| clock pins | ideal sources on trk, hld and ben from 0 V to vdd with 0.1 ns edges, on the phase timing of the clock model: 100 ns samples, hld from 6.25 to 43.75 ns and trk from 50 to 100 ns of each |
| start-up | ben rises at 10 ns. Eight samples at 1.65 V, three more than the 5 of the slowest start-up in doc/soa.md |
| stops | trk and ben high and hld low for 70 ns, the last one to the end of the run, after the start-up and after two more samples at each further level |
| levels | 1.65 V, then 0.65 V and 2.65 V, each stepped in 5 ns, 12 ns into the first hold phase of its two samples |
| windows | 50 ns, from 15 ns into each stop |
| tones | nine sines of 5 mV from net level to vin |
| transient | trapezoidal integration, reltol 1e-6, abstol 1e-8, chgtol 1e-12, maximum step 40 ps, 1266 ns in all |

| Event | Time |
|---|---|
| ben rises | 10 ns |
| hold phases at 1.65 V | eight, from 16.25 ns, 100 ns apart |
| stop at 1.65 V, window | 760 to 830 ns, window from 775 ns |
| input to 0.65 V | 842 to 847 ns |
| stop at 0.65 V, window | 980 to 1050 ns, window from 995 ns |
| input to 2.65 V | 1062 to 1067 ns |
| stop at 2.65 V, window | from 1200 ns to the end, window from 1215 ns |

hld falls 6.25 ns before every rise of trk and rises 6.25 ns after every
fall, so the phases never overlap. The second sample at each new level
makes its stop start after a hold phase that followed a track phase at that
level, as in steady sampling. A stop or reset shorter than the droop of the
booster restarts with a full boost (doc/soa.md), so the later levels need no
new start-up.

The deck `benches/bw.sp` holds the tones and includes the body
`benches/bw_bench.spice`. The transient writes `bw.raw` with v(vin), v(vout),
v(trk), v(hld) and v(ben), and `bw_record.txt` with the levels, the window
starts and length, the tone amplitude and the tone frequencies. The post
script `simtah.benches.bw` reads both.

## Figures and checks

| Figure | Printed by | What it is | Specification |
|---|---|---|---|
| `f3db_mhz` | post script, once for each level in the order 1.65, 0.65, 2.65 V | frequency at which the gain from vin to vout first falls through -3 dB | at least 200 MHz |

Each figure follows a line `level 1.65 V` that names its level. The post
script also writes `bw_response.txt`, the gain in dB of every tone at every
level. It reads each window on 8192 evenly spaced points and takes its transform.
It exits 1 with a message on stderr, and prints no figure, in each case
below.

| Check | Limit |
|---|---|
| `bw_record.txt` or `bw.raw` missing or unreadable, a key missing, unknown or repeated, a value that is not a positive number | none |
| levels and windows of unequal count, tones that do not rise | none |
| a tone that misses whole cycles in the window | 1e-6 cycle |
| a window outside the simulated time | none |
| mean input in a window away from its level | 1 mV |
| an input tone read away from the recorded amplitude | 2 % |
| any component of vout outside DC and the tones | 1 % of the tone amplitude |
| the lowest tone at or below -3 dB, or the highest tone above it | none |

The last check makes the bench fail, not pass, when the bandwidth moves
outside the tones.

## Running it

You run the twelve points of the row on the schematic with

```
signoff sim signoff/tah.toml bw --schematic -j 1
```

Each point has its own folder under `build/signoff/tah.sim.bw/spec/bw/`,
named like `ss_temp_125`, with the deck, its log, `bw.raw`, `bw_record.txt`,
`bw_response.txt` and `post.log`. Add `--corner ss --at temp=125` to run one
point, and `-D schematics=build/stand_ins` for the probe copy with the
layout's stand-in capacitors (doc/soa.md).

The full-length deck `benches/bw_full.sp` runs with `-D bw_deck=bw_full`.
It carries 25 tones of 2 mV from 60 MHz to 1980 MHz, 80 MHz apart, with a
maximum step of 10 ps, and its `bw_response.txt` gives the response for the
datasheet. It prints the same figures.

The clock pins follow the supply of the run. With `--at vdd=3.0` added at
tt and 27 C, trk, hld and ben went from 0 V to 3.000 V in `bw.raw`, and the
least time with both phases low, read by `clock_gap_ns` of the fft post
script on the same file, was 6.25 ns, as at 3.3 V.

## Results on the schematic

The table gives the twelve points of
`signoff sim signoff/tah.toml bw --schematic -j 1 --out build/signoff/bw12`
in the work tree of issue 22, whose schematic is that of commit 77ebb7c.
Every point completed with no stalled time step.

| Point | 0.65 V | 1.65 V | 2.65 V | Least less the row | Least, full-length deck |
|---|---|---|---|---|---|
| tt, -40 C | 910.022 | 900.737 | 891.610 | 691.6 | 893.524 |
| tt, 27 C | 721.074 | 713.055 | 705.204 | 505.2 | 706.074 |
| tt, 125 C | 530.622 | 524.407 | 518.319 | 318.3 | 518.526 |
| ss, -40 C | 781.754 | 774.373 | 767.053 | 567.1 | 768.038 |
| ss, 27 C | 616.797 | 610.451 | 604.243 | 404.2 | 604.551 |
| ss, 125 C | 451.951 | 447.056 | 442.247 | 242.2 | 442.215 |
| ff, -40 C | 1065.107 | 1053.242 | 1041.563 | 841.6 | 1045.074 |
| ff, 27 C | 847.879 | 837.570 | 827.458 | 627.5 | 829.111 |
| ff, 125 C | 626.794 | 618.760 | 610.855 | 410.9 | 611.286 |
| ss_rc_low, -40 C | 973.352 | 960.476 | 947.814 | 747.8 | 950.183 |
| ss_rc_low, 27 C | 766.856 | 756.080 | 745.535 | 545.5 | 746.584 |
| ss_rc_low, 125 C | 561.251 | 553.091 | 545.119 | 345.1 | 545.419 |

All figures are in MHz. The last column comes from
`signoff sim signoff/tah.toml bw --schematic -j 1 -D bw_deck=bw_full --out build/signoff/bw12_full`
on the same work tree, which also completed at every point. The CI deck
reads up to 0.36 % below it at the fastest points, where its 40 ps step is
coarsest against the tones near -3 dB, and within 0.01 % at the worst
point. Every point meets the row. The worst is ss and
125 C at the top of the range, 442.247 MHz, 2.2 times the limit. The top of
the range is the least at every point, and 125 C is the worst temperature
at every corner, so the cold point that the architecture's on-resistance
budget warns of is not the worst on this schematic.

At the worst point with the stand-ins,
`signoff sim signoff/tah.toml bw --schematic --corner ss --at temp=125 -D schematics=build/stand_ins -j 1 --out build/signoff/bw_si`
gave 451.319, 444.807 and 438.321 MHz at 0.65, 1.65 and 2.65 V, 0.9 % below
the committed schematic at the top of the range. The stand-ins load the top
plate and pg, and leave the top plate lower at the same point in the
start-up bench of doc/soa.md (3.2871 V against 3.2889 V).

The full-length deck at the same point,
`signoff sim signoff/tah.toml bw --corner ss --at temp=125 --schematic -D bw_deck=bw_full -j 1 --out build/signoff/bw_full_ss125`,
gave 451.963, 447.068 and 442.215 MHz, within 0.01 % of the CI deck. Its
gain at 2.65 V fits one pole at 440.5 to 442.2 MHz for every tone from
220 MHz to 1980 MHz. The tones at 60 and 140 MHz read 0.012 and 0.008 dB
below one pole at 441.2 MHz, the mean of those fits, so the response is one
pole with a small extra loss below about 200 MHz, which does not reach the
-3 dB point.

| Tone at 2.65 V, ss and 125 C | Gain |
|---|---|
| 60 MHz | -0.091 dB |
| 220 MHz | -0.967 dB |
| 380 MHz | -2.402 dB |
| 460 MHz | -3.185 dB |
| 700 MHz | -5.452 dB |
| 1020 MHz | -8.023 dB |
| 1500 MHz | -11.001 dB |
| 1980 MHz | -13.258 dB |

### Time of one run

The CI deck took 8.21 s at tt and 27 C, from the deck's time stamp to the
last file of its folder, in
`signoff sim signoff/tah.toml bw --schematic --corner tt --at temp=27 --out build/signoff/try1`,
and 7.01 s at ss and 125 C with the stand-ins, each alone on one core. In
the twelve-point run, where signoff writes the next deck before the last
one ends, one raw file followed another every 6.2 to 9.1 s. The full-length
deck took 29.67 s at ss and 125 C alone, and its raw files followed one
another every 20.5 to 33.6 s in its twelve-point run.

### Tolerance

These runs used scratch copies of `benches/bw.sp` with the integration
method and the maximum step set after the include, at ss and 125 C. The
copies are not kept.

| Method | Maximum step | 0.65 V | 1.65 V | 2.65 V | Wall time of signoff sim |
|---|---|---|---|---|---|
| trapezoidal, the bench | 40 ps | 451.951 | 447.056 | 442.247 | 6.5 s in the twelve-point run |
| trapezoidal | 20 ps | 452.330 | 447.428 | 442.610 | 11.5 s |
| Gear | 10 ps | 452.325 | 447.424 | 442.606 | 23.4 s |
| Gear | 40 ps | 450.307 | 445.451 | 440.674 | 6.7 s |

The bench reads 0.08 % below Gear with 10 ps. Gear at the bench's step
reads 0.4 % low, since it damps a sine more than the trapezoidal rule does
at the same step. Re-reading the raw file of the
worst point with each window moved 5 and 10 ns earlier, with a scratch
script that is not kept, moved the single-pole fit at 460 MHz by at most
0.31 MHz, so the 15 ns before each window is enough for vout and the boost
to settle after the last edge.

## Cross-check

The deck `benches/bw_ron.sp`, run as the bench `bw_ron`, measures the
on-resistance and the hold capacitance at the pins (DR-9 of the design
review) and prints the pole that they make.

| Quantity | How |
|---|---|
| Ron | the schedule of the bw bench with no tones. A 20 uA step into vout, 20 ns into each window, with 1 ns edges. Ron is the rise of the mean of vout from the 20 ns before the step to the 20 ns from 10 ns after it, over 20 uA |
| Ch | `.ac` at 1 MHz with 1 A into vout, at the operating point with hld and ben high and trk low, where the switch is off |
| pole | 1 / (2 pi Ron Ch) at each level |

It prints `ron_ohm` and `f_rc_mhz` once for each level, `hold_pf`, and the
six means of vout as `before_a` to `after_c`. The runs were
`signoff sim signoff/tah.toml bw_ron --schematic --corner ss --at temp=125 --out build/signoff/ron_ss125`
and the same with `--at temp=-40 --out build/signoff/ron_ss_m40`.

| Point | Level | Ron | Ch | 1 / (2 pi Ron Ch) | f3db_mhz of the bench | Difference |
|---|---|---|---|---|---|---|
| ss, 125 C | 0.65 V | 152.43 ohm | 2.30736 pF | 452.516 MHz | 451.951 MHz | 0.13 % |
| ss, 125 C | 1.65 V | 154.1 ohm | 2.30736 pF | 447.612 MHz | 447.056 MHz | 0.12 % |
| ss, 125 C | 2.65 V | 155.75 ohm | 2.30736 pF | 442.870 MHz | 442.247 MHz | 0.14 % |
| ss, -40 C | 0.65 V | 87.795 ohm | 2.30743 pF | 785.637 MHz | 781.754 MHz | 0.50 % |
| ss, -40 C | 1.65 V | 88.6 ohm | 2.30743 pF | 778.499 MHz | 774.373 MHz | 0.53 % |
| ss, -40 C | 2.65 V | 89.45 ohm | 2.30743 pF | 771.101 MHz | 767.053 MHz | 0.53 % |

The pole from Ron and Ch lies within 0.6 % of the bench's -3 dB frequency
at every level, far closer than a factor of 2 or a swapped level would
give, and it orders the levels the same way. It reads 0.1 to 0.5 % high.
The cause of that small difference was not run down.

The on-resistance budget of the architecture is 331 ohm at ss, cap high and
the top of the range, at 125 C and at -40 C (DR-3, DR-26 and DR-58 of the
design review). The schematic has 155.75 and 89.45 ohm there. Into the
2.40 pF that extraction gave `tah_hold` at ss (doc/budget.md), 155.75 ohm
would give 1 / (2 pi x 155.75 ohm x 2.40 pF) = 425.8 MHz by hand.

## Not run

The extracted netlist does not exist yet, so the row stands on the
schematic alone. The stand-ins ran at the worst point only, with the CI
deck. The cross-check ran at ss and 125 C and at ss and -40 C only. The
tolerance runs were made at ss and 125 C only.
