# Pedestal bench

The pedestal bench measures the held step of the track-and-hold `tah` at
mid-scale. When trk falls, the main switch's channel and overlap charge
and the fall of its p-well move the hold node, so vout in hold sits below
the value of vin that it tracked. The bench holds vin at 1.65 V DC, runs
the clock through start-up to full boost, and reads vout less vin late in
three hold phases. The stretch row pedestal_spread of the specification
reads `pedestal.pedestal_mv` as the sigma over 30 mismatch samples at tt.
The input carries no trnoise, since kT/C noise of about 46 uV rms would
swamp the mismatch spread (DR-15 of the design review).

## What it runs

The deck is `benches/pedestal.sp`, which includes the body
`benches/pedestal_bench.spice`. The clock and transient settings are those
of the fft bench (doc/fft.md).

| Setting | Value |
|---|---|
| supply | vdd from the corner, 3.3 V at every corner of the specification |
| clock levels | trk, hld and ben swing from 0 V to vdd (DR-34), and the clock model reads reset and run at vdd/2 |
| input | 1.65 V DC, no noise source |
| reset | released at 9 ns, ben first rises at 106.1 ns |
| sampling instants | trk falls 0.2 ns before each whole multiple of 100 ns, from 200 ns on |
| hold phase | trk low for 50 ns, hld high for 37.5 ns from 6.25 ns after the trk fall |
| warm-up | 8 samples, as in the fft record |
| steps read | 3, the samples at 1.0, 1.1 and 1.2 us |
| read instant | 48 ns after each sample instant, 48.149 ns after the trk fall and 1.8 ns before trk starts to rise |
| length | 1.249 us |
| transient | Gear integration, reltol 1e-6, abstol 1e-8, chgtol 1e-12, maximum step 400 ps |

The booster reaches full swing at most 5 samples after the first ben rise
at the slowest point with the stand-ins (doc/soa.md, "Start-up results").
The first step read here comes 9 samples after that rise. The deck writes
`pedestal.raw` with v(vout), v(vin), v(trk), v(hld) and v(ben), and
`pedestal_record.txt` with the step count, the first sample, the period
and the read offset. The post script `python -m simtah.benches.pedestal`
reads both.

## Figures

| Figure | What it is | Specification |
|---|---|---|
| `pedestal_mv` | vout less vin at the read instant of the last step, at 1.248 us, in mV | pedestal_spread, sigma over 30 mismatch samples at tt, stretch |
| `pedestal_first_mv` | the same at the first step, at 1.048 us | |
| `pedestal_drift_uv` | `pedestal_mv` less `pedestal_first_mv`, in uV | |
| `hold_ns` | time from the trk fall through vdd/2 to the last read instant | |

A negative step means that vout sits below vin in hold. The post script
prints six decimals, 1 nV of the step, so that mismatch samples differ.
`pedestal_drift_uv` shows whether the booster was still climbing over the
steps read.

The post script exits with 1 and a message when `pedestal.raw` or
`pedestal_record.txt` is missing or garbled, when the raw file lacks v(vout),
v(vin) or v(trk), when a read instant lies outside the transient, and when
a read instant is not in hold, that is when trk has not fallen through
vdd/2 since its last rise or fell a whole period or more before.

## Running it

You run the 30 mismatch samples of the row on the schematic with

```
signoff sim signoff/tah.toml pedestal --schematic --corner tt --at temp=27 --samples 30 -j 1
```

signoff sets `MC_MM_SWITCH=1` and the seeds 1 to 30, one for each sample,
and prints the sigma of `pedestal_mv`. Each sample has its own folder under `spec/pedestal/` of
the run folder, `build/signoff/tah.sim.pedestal/` or the one that `--out`
names, such as `tt_temp_27.0_sample_1`. signoff ran two samples at a time even with
`-j 1`.

You run the nominal step with mismatch off at the twelve points with

```
signoff sim signoff/tah.toml pedestal --schematic --samples 0 --at temp=-40,27,125 -j 1
```

The probe deck `benches/pedestal_probe.sp` runs with
`-D pedestal_deck=pedestal_probe`. It writes `pedestal_probe.raw` beside
`pedestal.raw` with the switch gate, the p-well, both plates of the boost
capacitor and the delayed off condition offd. Those nets are not labelled
in the top cell, so the probe deck runs with `--schematic` only.

## Results on the schematic

Every run below ran on a scratch clone of commit 77ebb7c with this bench
added, pinned to one core with `taskset -c 6` and given its own folder
with `--out`. Every run completed with no stalled time step and no ngspice
error.

### Mismatch at tt and 27 C

The first command of "Running it" gave these figures for the 30 samples.

| Figure | Value |
|---|---|
| mean of `pedestal_mv` | -29.0350 mV |
| sigma of `pedestal_mv`, the row's figure | 0.018916 mV |
| least and greatest | -29.0721 and -28.9978 mV |
| distinct values | 30 of 30 |
| `pedestal_drift_uv` | -1.27 to +0.007 uV |
| `hold_ns` | 48.149 in every sample |

The sigma is the standard deviation with n - 1. An earlier run without
`-j 1`, of the same deck before its body moved into the included file, gave
the same 30 values to the last digit, so the seeds are fixed. The nominal
step at the same point is -29.0338 mV, 1.1 uV from the mean. DR-15
estimated about 27 uV of mismatch.

### Nominal step at the twelve points

The second command of "Running it" gave these steps with mismatch off.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | -28.5610 | -29.0338 | -29.6207 |
| ss | -25.3506 | -25.7651 | -26.2844 |
| ff | -32.3315 | -32.8805 | -33.5427 |
| ss_rc_low | -31.1764 | -31.7344 | -32.4069 |

The steps are `pedestal_mv` in mV. `pedestal_drift_uv` lay within 0.02 uV
of zero at eleven points and was -0.28 uV at ss_rc_low and 125 C. The step
spans -25.35 to -33.54 mV over the twelve points, 8.2 mV, more than 400
times the mismatch sigma. The hold capacitor sets most of it. ss has the
MIM high and ss_rc_low the same transistors with the MIM low, and the two
differ by 5.8 to 6.1 mV at each temperature.

The clock follows the supply of the run. With `--at vdd=3.0` added to
`signoff sim signoff/tah.toml pedestal --schematic --corner tt --at temp=27 --samples 0 -j 1`,
trk, hld and ben went from 0 V to 3.000 V in `pedestal.raw`, and the step
was -26.8778 mV.

### Start-up

The probe deck at the slowest point,
`signoff sim signoff/tah.toml pedestal --schematic --corner ss_rc_low --at temp=-40 --samples 0 -j 1 -D pedestal_deck=pedestal_probe`,
once with the committed schematics and once with
`-D schematics=build/stand_ins`, gave the step at every sample from the
first track phase. The boost is the switch gate less vin 1 ns before the
trk fall.

| Sample | Step, committed (mV) | Boost, committed (V) | Step, stand-ins (mV) | Boost, stand-ins (V) |
|---|---|---|---|---|
| 0.2 us | -24.4504 | 1.9539 | -23.5657 | 1.8584 |
| 0.4 us | -29.8941 | 2.5775 | -28.3670 | 2.3959 |
| 0.6 us | -31.1764 | 2.7343 | -30.6413 | 2.6682 |
| 0.8 us | -31.1764 | 2.7343 | -30.9292 | 2.7037 |
| 0.9 us | -31.1764 | 2.7343 | -30.9299 | 2.7038 |
| 1.0 to 1.2 us | -31.1764 | 2.7343 | -30.9299 | 2.7038 |

With the stand-ins the step is within 0.1 uV of its final value from
0.9 us on, one sample before the first step read.

### Tolerance

A copy of `benches/pedestal.sp` with `.options reltol=1e-7` and
`.param max_step = 100p` after the include, run for samples 1 to 5 with
`--samples 5` in place of `--samples 30`, moved each step by +12.8 to
+14.3 uV against the bench's settings. The shift is common to the samples
within 1.5 uV, and the sigma of the five was 18.73 uV against 19.12 uV. The
copy took about twice as long and was not kept.

## Hand check

The hand check compares sample 1 of the 30, `pedestal_mv` -29.0498 mV,
with the charge that the main switch puts on the hold node, from the sizes
in the schematic and the kit's model of `nfet_g5v0d10v5` at tt and 27 C.
The probe run at tt and 27 C with mismatch off,
`signoff sim signoff/tah.toml pedestal --schematic --corner tt --at temp=27 --samples 0 -j 1 -D pedestal_deck=pedestal_probe`,
gives the switch's levels and the split of the step over the turn-off. Its
step, -29.0338 mV, equals that of the bench deck.

| Quantity | Value | Source |
|---|---|---|
| main switch | 4 fingers of W 5.5 um, L 0.5 um, 22 um in all | schematic, XS1 to XS4 |
| drain on vout, each finger | ad 0.7975 um2, pd 5.79 um | schematic |
| Cox | 2.977 fF/um2 | toxe 11.6 nm |
| drain overlap | cgdo 0.2755 fF/um, 6.06 fF for 22 um | kit model |
| gate in track, less vin | 2.797 V | probe run, 1 ns before the trk fall |
| threshold at zero body bias | 0.834 V | ngspice `.op` of one finger with the tt models, gate 4.447 V, the other terminals 1.65 V, a deck run by hand and not kept |
| drain junction | cjs 0.831 fF/um2, cjswgs 0.0548 fF/um on the gate edge, cjsws 0.0864 fF/um, with their grading and built-in levels | kit model |
| hold capacitance | 2.044 pF, 2.0352 pF of `tah_hold` from the hold bench, the drain overlap and 2.4 fF of drain junction | `signoff sim signoff/tah.toml hold --schematic --corner tt --at temp=27` |
| p-well | at vin in track, down to 1.372 V while the gate falls, then to 0 V when offd rises 0.71 ns after the trk fall | probe run |

The channel charge is W L Cox (Vgs - Vth), 32.75 fF times 1.963 V or
64.3 fC of electrons. The gate falls in about 0.2 ns, and for so fast an
edge half of it goes to vout. Below vin + Vth the channel is gone and the
drain overlap couples the rest of the gate's fall straight into vout. The p-well couples through the drain junction, whose
charge is the integral of its graded capacitance from one reverse bias to
the other.

| Part | Hand | Probe run |
|---|---|---|
| half the channel charge, 32.1 fC, while the gate falls from 4.447 V to vin + Vth, 2.484 V | -15.73 mV | -16.36 mV at the instant the gate passes 2.484 V |
| drain overlap, 6.06 fF over the last 2.484 V of the gate's fall | -7.37 mV | -10.79 mV from there until offd rises, with the dip of the well |
| well dip from 1.65 to 1.372 V while the gate falls, 0.92 fC | -0.45 mV | (in the line above) |
| well fall from 1.372 V to 0 V, 3.80 fC | -1.86 mV | -1.89 mV |
| whole step | -25.40 mV | -29.03 mV nominal, -29.05 mV in sample 1 |

Both the hand figure and the bench give vout below vin. The hand figure is
0.87 of sample 1. If the whole channel charge went to vout the hand figure
would be -41.1 mV, and without the channel charge -9.7 mV, so a factor of 2
in the largest part, or a step of the wrong sign, would show. The hand
figure counts the drain overlap only below vin + Vth. Counted over the
whole fall of the gate, as when the edge is much faster than the channel,
it adds 5.8 mV and gives -31.2 mV, so the bench lies between the two
limits. The well's fall after the turn-off agrees within 2 percent.

The start-up runs above give a second check of the channel-charge term.
From the sample at 0.2 us to the one at 0.6 us at ss_rc_low and -40 C on
the committed schematics, the boost rose by 0.780 V and the step grew by
6.73 mV, 8.6 mV per volt. The ss oxide is 12.1 nm, so half of W L Cox is
15.7 fF, and over a hold capacitance of 1.798 pF (1.7898 pF of `tah_hold`
from `signoff sim signoff/tah.toml hold --schematic --corner ss_rc_low --at temp=-40`,
the drain overlap and junction) it gives 8.7 mV per volt.

## Run time

A single run at tt and 27 C on one core took 3.35 s from the deck that
signoff writes to the last file of its folder. The 30 samples took 101.6 s
from the first deck to the last file, 102.2 s by `time`, with two samples
sharing the core at a time. The twelve nominal points took 38.2 s by `time`.
