# Noise bench

The noise bench checks the method by which the project's benches add kT/C
noise to the held samples of the track-and-hold `tah`. The kit gives a fully
on `nfet_g5v0d10v5` negative thermal noise, so `.noise` through the real
switch is of no use. The benches instead put a `trnoise` source in series
with the input and size it from a `.noise` integral over a resistor and a
capacitor that the bench builds from values measured at the pins. This bench
measures those values, sizes the source, samples a DC input 1024 times
through the clock model of the fft bench, and compares the rms of the held
samples with the `.noise` integral, and the integral with kT/C by hand. The
row ktc_agreement holds the larger of the two differences at tt and 27 C.

## What it runs

The deck is `benches/noise.sp`, which sets the record length and the clock
model and includes `benches/noise_bench.spice`. It probes only the pins of
`tah` and names no device, so it can run on the extracted netlist once the
layout exists (DR-9). So far it has run on the schematic only.

| Step | Analysis | What it measures or sets |
|---|---|---|
| 1 | `.ac` at 1 MHz at the operating point, in reset, where the switch is off as in hold | `hold_pf`, the capacitance at vout, from a 1 A ac current into vout, as the fft deck measures it |
| 2 | transient to 1.3 us with the clock running | `ron_ohm`, from a current step of +10 uA into vout in the track phase that ends at 1.2 us and -10 uA in the next one |
| 3 | `.noise` from 1 Hz to 1 THz, 20 points a decade | `ktc_uv`, the output noise of a resistor of `ron_ohm` into a capacitor of `hold_pf`, built in the bench |
| 4 | transient to 103.35 us with the clock running | 1024 held samples of a 1.65 V DC input with the `trnoise` source of `ktc_uv` rms in series |

| Setting | Value |
|---|---|
| supply | vdd from the corner, 3.3 V at tt |
| input | 1.65 V DC, the common mode, through the noise source |
| clock | the clock model of the fft bench, 100 ns sample period from a 160 MHz master clock, phases from 0 V to vdd |
| sampling instants | trk falls 0.2 ns before each whole multiple of 100 ns |
| record | 1024 samples, the first at 1 us after 8 warm-up samples |
| read instant | 49 ns after each sample instant, late in the hold phase |
| noise source | `trnoise` of `ktc_uv` rms, a new value every 100 ns, so its knots fall on the sampling instants and each held sample gets one independent value |
| current step | 10 uA, each from 30 ns to 5 ns before a trk fall, read 0.5 ns before it starts and 0.5 ns before it ends |
| transient | Gear integration, reltol 1e-6, abstol 1e-8, chgtol 1e-12, maximum step 400 ps, as the fft bench |

The current steps sit inside track phases, so vout has settled to the input
before each read and no current flows while the switch is off. The deck
reads trk over both steps and writes its least value, and the post script
fails when that value is below half of vdd, since `ron_ohm` would then be
read in hold. The resistor of step 3 sets only the bandwidth of the `.noise`
integral, whose value is kT/C for any resistor.

The deck writes `ron.raw` with v(vout), v(vin) and v(trk) of step 2,
`noise.raw` with the same pins over the record, and `noise_record.txt` with
the record and the figures of steps 1 to 3. The post script
`simtah.benches.noise` reads the record and `noise.raw`.

## Figures

| Figure | Printed by | What it is | Specification |
|---|---|---|---|
| `hold_pf` | deck | capacitance at vout with the switch off | |
| `ron_ohm` | deck | on-resistance at vout in track, the mean of the two steps | |
| `ktc_uv` | deck | rms output noise from `.noise` of `ron_ohm` and `hold_pf` | |
| `hand_uv` | post script | sqrt(k T / C) with C of `hold_pf` and T of the run, in kelvin | |
| `trnoise_uv` | post script | rms of the 1024 held samples about their mean | |
| `ktc_error_pct` | post script | the larger of abs(`trnoise_uv` - `ktc_uv`) / `ktc_uv` and abs(`ktc_uv` - `hand_uv`) / `hand_uv`, in percent | at most 10 percent, at tt |

The post script takes the temperature from `SIGNOFF_TEMP`, which signoff
sets for each run. It exits 1 with a message on a missing or garbled file, a
missing key of the record, a value that is not positive, fewer than 1024
samples, a missing v(vout), or a read instant outside the record.

## Running it

You run the bench on the schematic with

```
signoff sim signoff/tah.toml noise --schematic --corner tt --at temp=27 -j 1
```

The row names tt alone, so this is the only point. The run folder is
`build/signoff/tah.sim.noise/spec/noise/tt_temp_27.0/` unless you give
`--out`, and the next `signoff sim` replaces it. `signoff run` runs the
bench once, on the schematic until the layout exists.

The same record with the noise source at zero runs with
`-D noise_deck=noise_quiet`. Its held samples then repeat exactly, so
`trnoise_uv` shows the part of the rms that does not come from the source.
That run misses the row by design, with `ktc_error_pct` at 100.

`trnoise` does not repeat from run to run, whatever seed is set, so
`trnoise_uv` and `ktc_error_pct` of one run are one draw. The other figures
repeat.

## Results on the schematic

Each run below is
`signoff sim signoff/tah.toml noise --schematic --corner tt --at temp=27 -j 1 --out build/signoff/NAME`
under `taskset -c 4` or `taskset -c 5`, two runs at a time, in the work tree
of issue 22 on commit 77ebb7c. Run 1 used an earlier form of the deck that
also printed the six measurements of step 2 as figures. Its simulation is
the same. Runs 2 to 8 and the quiet run used the deck of this change, whose
title line alone was reworded after them.

Every run gave `hold_pf` 2.04574, `ron_ohm` 108.6, `ktc_uv` 44.9849 and
`hand_uv` 45.0076, so `.noise` reads 0.050 percent below kT/C by hand in
each.

| Run | NAME | `trnoise_uv` | Transient against `.noise` | `ktc_error_pct` | Time |
|---|---|---|---|---|---|
| 1 | noise_run1 | 44.7523 | -0.517 % | 0.5170 | 285.1 s |
| 2 | noise_run2 | 45.6497 | +1.478 % | 1.4778 | 266.2 s |
| 3 | noise_run3 | 44.5881 | -0.882 % | 0.8822 | 264.6 s |
| 4 | noise_run4 | 44.4728 | -1.138 % | 1.1384 | 326.2 s |
| 5 | noise_run5 | 45.6847 | +1.556 % | 1.5556 | 320.2 s |
| 6 | noise_run6 | 43.3764 | -3.576 % | 3.5757 | 312.7 s |
| 7 | noise_run7 | 44.8857 | -0.221 % | 0.2206 | 307.6 s |
| 8 | noise_run8 | 44.7126 | -0.605 % | 0.6054 | 271.8 s |
| quiet | noise_quiet2, with `-D noise_deck=noise_quiet` | 0.0000 | -100 % | 100.0000 | 282.3 s |

The time runs from the deck that signoff writes into the run folder to the
last file of the folder, the post script's log. It was 265 to 326 s a run,
one run a core with two at once.

### Spread against the row

| Over runs 1 to 8 | Least | Greatest | Mean | Standard deviation |
|---|---|---|---|---|
| `trnoise_uv` | 43.3764 | 45.6847 | 44.765 | 0.726 |
| transient against `.noise` | -3.576 % | +1.556 % | -0.488 % | 1.61 % |
| `ktc_error_pct` | 0.2206 | 3.5757 | 1.247 | |

The rms of 1024 independent samples scatters by about 1 / sqrt(2 x 1024),
2.21 percent. A standard deviation taken from eight draws itself scatters
by about 27 percent, so the 1.61 percent of these draws lies within one such
scatter of it. The specification's 10 percent is therefore 4.5 of those standard
deviations from an exact agreement, and the worst draw, run 6, lies
6.4 percent or 2.9 standard deviations inside it. The held samples carry
0.39 percent less than the source (see the cross-checks), so a correct
circuit sits 4.35 standard deviations from the lower limit and 4.70 from the
upper, and misses the row in fewer than one CI run in 100000 if the draws
are Gaussian. That meets the four standard deviations that the architecture
asks of a figure judged on one draw.

## Cross-checks

| Run | Command | Point used |
|---|---|---|
| runs 1 to 8 and quiet | the commands of the table above | `tt_temp_27.0` |
| hold | `signoff sim signoff/tah.toml hold --corner tt --schematic -j 1 --out build/signoff/hold_tt` | `tt` |

### Hold capacitance

The `hold` bench drives `tah_hold` alone and gave 2.0352 pF, the 2.035 pF of
the kit's model by hand in doc/budget.md. `hold_pf` of 2.04574 pF is
10.5 fF more, which the switch adds at vout, near the 7.2 fF that the fft
bench found for the switch before the precharge redesign.

### On-resistance from the settling

`ron.raw` was the same, point for point, in runs 2 and 8, since the noise
source is at zero until step 4. Its vout after each current step settles
like a single pole, with 0.4 percent of overshoot. Read from the ramp's
midpoint, the step reached 63.2 percent after 0.2284 ns (+10 uA) and
0.2278 ns (-10 uA), and took 0.4747 ns from 10 to 90 percent. Over
`hold_pf` these give 111.6 ohm and, with the 10 to 90 percent time over
ln 9, 105.6 ohm, against the 108.6 ohm of the settled steps. The steps
themselves read 108.65 and 108.59 ohm from the raw file, so the sense of both
steps and the factor of the mean are right.

### .noise against kT/C by hand

The integral reads 0.050 percent low. The `.noise` sweep stops at 1 THz,
while the pole of 108.6 ohm and 2.04574 pF sits at 716 MHz, which leaves
2 / pi x 716 MHz / 1 THz of the power, 0.023 percent of the rms, above the
sweep. That leaves 0.027 percent to the integration itself, about the
0.03 percent by which the fft bench reads low (doc/fft.md), whose pole near
78 MHz leaves a tenth as much above the sweep. A
temperature taken in Celsius in place of kelvin would read 70 percent off,
and a capacitance off by a factor of 2 at least 29 percent.

### Held samples against the source

`noise.raw` also holds v(vin), so the source's value at each trk fall can be
read beside the held sample. Over runs 1 to 8 the held samples follow it with
a correlation of 1.00000, a gain of 0.9961 in every run, and 0.17 to 0.18 uV
rms left over. The gain is the switch's lag of a few hundred picoseconds
behind the source, which moves linearly between its knots. The correlation
of each held sample with the next lay between -0.027 and +0.055. One
standard deviation of that estimate is 1 / sqrt(1024), 0.031, and only
run 1 lay beyond it, at 1.8, so each sample gets a value of its own.

The quiet run gave held samples within 0.35 nV of each other, 19 pV rms, so
nothing in the simulation other than the source adds to `trnoise_uv`.
