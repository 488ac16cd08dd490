# Feedthrough bench

The feedthrough bench drives the track-and-hold `tah` with a 5 MHz tone of
2 Vpp and reads how much of it reaches the hold node while the switch is
off. The switch must be off in four states of the pins, so the bench stops
the clock in each of them in turn and prints `ft_db` once for each state.
The feedthrough row of the specification holds every printed value to at
most -60 dB, so it judges the worst state.

Each state is entered from a track phase, as the clock enters it. While
trk and ben are high the switch gate sits near vin plus the boost, and it
stays there in a state that nothing pulls it down in. A switch left on in
that way reads about 0 dB and fails the row (DR-16). A bench that starts in
the stopped state cannot show this, since its operating point puts an
undriven gate wherever leakage holds it. A probe of such a bench, with the
gate pull-down XGD disabled, read -71.3 dB at tt and at ss_rc_low, both at
125 C, and passed the row (see "A gate left high").

## What it runs

| Setting | Value |
|---|---|
| supply | vdd from the corner, 3.3 V at every corner of the specification |
| input | sine of 1 V amplitude about 1.65 V at 5 MHz, from t = 0 |
| clock pins | bench sources between 0 V and vdd, every edge 0.1 ns |
| start | operating point in reset, with vout held at 1.65 V by `.ic` |
| settling | from the stop at 110 ns to the end of the third tone cycle, 490 ns |
| record | four whole tone cycles, 600 ns to 1.4 us |
| transient | Gear integration, reltol 1e-6, abstol 1e-8, chgtol 1e-12, maximum step 1 ns |

The tolerances are those of the fft bench. The maximum step gives 200
points a tone cycle. The pins follow the sequence below in each of the
four transients, and only the levels after 110 ns change.

| Time | trk | hld | ben | Purpose |
|---|---|---|---|---|
| 0 to 10 ns | 0 | 0 | 0 | reset, in which the operating point is solved |
| 10 ns | 0 | 0 | vdd | ben rises |
| 20 to 60 ns | 0 | vdd | vdd | one hold phase charges the boost capacitor |
| 70 to 110 ns | vdd | 0 | vdd | track phase, the gate is boosted and vout follows vin |
| from 110 ns | state | state | state | the stop |

| State | trk | hld | ben | Entered by |
|---|---|---|---|---|
| `hold` | 0 | vdd | vdd | trk falling at 110 ns, hld rising 6.25 ns later, one clock tick |
| `gap` | 0 | 0 | vdd | trk falling |
| `ben_low` | vdd | 0 | 0 | ben falling with trk still high, which the pins allow |
| `reset` | 0 | 0 | 0 | trk and ben falling together |

One hold phase from the floors of the booster gives less than the full
boost, but the switch conducts in track all the same, and the off state is
what the bench measures. The held level at 600 ns is about 1.31 V, the
sample of the input at the trk fall.

vout floats in every off state. The operating point is solved with vout
held at 1.65 V by `.ic`, and the hold node is released at t = 0. Without
the `.ic` the operating point in reset at tt and -40 C, in a copy of that
point's deck outside the repository, put vout at 7.2 mV, where the drain
junctions to the well at vss hold it. The deck writes one raw file
for each state and `feedthrough_record.txt` with the tone and the record.
The post script `simtah.benches.feedthrough` reads them and the ngspice
log `run.log` of the same folder.

## Figures

| Figure | Printed by | What it is | Specification |
|---|---|---|---|
| `ft_db` | post script, once for each state | 20 log10 of the amplitude of vout at 5 MHz over that of vin, over the record | at most -60 dB |

The post script also notes each state's figure and the worst state on
stderr, which signoff keeps in `post.log`. It exits 1 with a message when
a file is missing or garbled, a vector is missing, the record lies outside
the run, a pin strays from its state's level by more than a tenth of vdd
within the record, vin carries less than 0.5 V of tone or vout less than
1 pV, or the log does not show four solved transient starts. A log that
shows ngspice's fallback to its transient operating point
("Transient op started") fails too, since that run starts from a state of
ngspice's own and not from the stated one.

The amplitude is read on a uniform grid of 1000 points a cycle, fitted by
least squares with a constant, a straight line and the tone together. With
no drift this equals the 5 MHz bin of a DFT over the same whole cycles. The
hold node drifts on leakage, and a drift of r volts a second alone reads
2 r / (2 pi f) in that bin. At ss_rc_low and 125 C the drift is -26 V/s,
which alone reads about 1.7 uV against a tone of 0.9 uV, so the plain bin
gave -114.5 dB where the fit gives -120.9 dB and the `.ac` check below
-121.2 dB. At 27 C the drift is -2.6 V/s and the two readings differ by
0.46 dB.

## Running it

You run the bench at every point of the specification on the schematic with

```
signoff sim signoff/tah.toml feedthrough --schematic -j 1
```

Each point has its own folder under
`build/signoff/tah.sim.feedthrough/spec/feedthrough/`, named like
`tt_temp_27`, with the deck, its log `run.log`, the four raw files
`feedthrough_hold.raw`, `feedthrough_gap.raw`, `feedthrough_ben_low.raw`
and `feedthrough_reset.raw`, and `post.log`. Add `--corner ss_rc_low --at
temp=125` to run the worst point alone, and `-D schematics=build/stand_ins`
to run on the probe copy with the stand-in capacitors (doc/soa.md). One
point took 1.8 to 2.5 s on one core, from the time stamp of its deck to
that of its `post.log`, in four runs of a single point on the schematic.
They were tt at 27 C (2.469 s), the same at vdd 3.0 V (2.313 s), and the
worst point with the stand-ins twice (2.475 and 1.846 s).

The small-signal check runs with

```
signoff sim signoff/tah.toml feedthrough_ac --schematic --at temp=125
```

and prints `ac_db` once for each state. No row reads it.

The pins follow the supply of the run. With `--corner tt --at temp=27 --at
vdd=3.0` the pins reached 3.000 V in every raw file, the post script found
every state at its level of that supply, and `ft_db` was -125.43 dB
(DR-34).

## Results on the schematic

The table gives the twelve points of

```
signoff sim signoff/tah.toml feedthrough --schematic -j 1
```

on the work tree of issue 22, commit 77ebb7c with this bench added and
`schematic/` unchanged. Every run completed with no stalled time step and
a solved operating point in each state.

| Point | hold | gap | ben_low | reset |
|---|---|---|---|---|
| tt, -40 C | -128.0749 | -128.0758 | -128.0711 | -128.0749 |
| tt, 27 C | -126.0051 | -126.0046 | -126.0005 | -126.0050 |
| tt, 125 C | -123.3397 | -123.3381 | -123.3341 | -123.3403 |
| ss, -40 C | -127.9693 | -127.9702 | -127.9644 | -127.9693 |
| ss, 27 C | -125.8235 | -125.8230 | -125.8176 | -125.8233 |
| ss, 125 C | -123.0681 | -123.0633 | -123.0605 | -123.0682 |
| ff, -40 C | -128.0516 | -128.0521 | -128.0488 | -128.0516 |
| ff, 27 C | -126.0620 | -126.0617 | -126.0586 | -126.0619 |
| ff, 125 C | -123.5055 | -123.5039 | -123.5007 | -123.5052 |
| ss_rc_low, -40 C | -125.8091 | -125.8098 | -125.8042 | -125.8091 |
| ss_rc_low, 27 C | -123.6607 | -123.6624 | -123.6548 | -123.6606 |
| ss_rc_low, 125 C | -120.9022 | -120.8979 | -120.8949 | -120.9023 |

All figures are in dB. The worst point is ss_rc_low and 125 C, where
`ben_low` gives -120.8949 dB, 60.9 dB under the row. The states differ by
less than 0.01 dB at every point, since the gate pull-down and the well
tie to vss are the same in all four. With `-D schematics=build/stand_ins`
the worst point gave -120.9032, -120.8998, -120.8960 and -120.9023 dB in
the same order. The stand-ins load the top plate and the booster, which
lie off the signal's path in an off state.

The schematic has no capacitance between the drain and source of an off
device, so the figure comes through the switch's body and gate. A probe
of the `.ac` deck at the worst point, on a copy outside the repository
that saved inner nets, found the p-well at 3.1e-4 of vin and the switch
gate at 1.2e-4. Each couples into the hold capacitor through the switch's
drain junctions or overlaps of a few fF. The figure rises with
temperature at every corner and is highest at ss_rc_low, whose hold
capacitor is at cap low while its transistors are slow. Extraction adds the wiring between vin and vout,
0.243 fF for the main switch cell (doc/budget.md), about -78 dB across
the 2.0 pF, which is not in these figures.

### A gate left high

Three runs show that the bench reads a switch that stays on.

| Case | hold | gap | ben_low | reset |
|---|---|---|---|---|
| XGD's gate tied to vss, so nothing pulls the switch gate down | -0.0003 | -0.0003 | -0.0005 | -0.0005 |
| XGD's gate on hld, the pull-down before DR-16 | -125.8510 | -0.0003 | -0.0005 | -0.0005 |
| `tests/cases/feedthrough_stuck_on.spice`, gate tied to vin + vdd | -0.0002 | -0.0002 | -0.0002 | -0.0002 |

The first two rows come from `signoff sim signoff/tah.toml feedthrough
--schematic --corner tt --at temp=27 -D schematics=FOLDER` on copies of
the schematics with one line of `tah_switch` changed, kept outside the
repository. The third comes from `tests/test_feedthrough.py`, which runs
the bench deck with ngspice at tt and 27 C. The same test runs the bench
on the schematic with XGD's gate on hld and needs every state but `hold`
within 0.1 dB of 0 dB. A closed switch of R into C passes 5 MHz at
-10 log10(1 + (2 pi f R C)^2), -0.0002 dB for 100 ohm into 2 pF, so the
case reads what a switch of about 100 ohm gives.

The static bench of the probe mentioned at the top, an earlier form of
this deck that is not kept, held the pins at their stopped levels from
t = 0 and solved its operating point there. With XGD's gate tied to vss it read -71.33 dB at
tt and -71.30 dB at ss_rc_low, both at 125 C, and passed the row.

## Cross-check

`benches/feedthrough_ac.sp` sets the pins to each state's levels, drives
vin with 1 V of AC on 1.65 V, and gives vout a DC path through 1 Gohm to
1.65 V, so every node has a DC path and no `.ic` is needed. It prints the
same `ac_db` in all four states at each point. The runs were

```
signoff sim signoff/tah.toml feedthrough_ac --schematic -j 1
signoff sim signoff/tah.toml feedthrough_ac --schematic --at temp=-40 -j 1
signoff sim signoff/tah.toml feedthrough_ac --schematic --at temp=125 -j 1
```

on the same work tree. The table holds them against the worst state of
the transient.

| Point | transient, worst state | `.ac` | transient less `.ac` |
|---|---|---|---|
| tt, -40 C | -128.071 | -128.354 | 0.28 |
| tt, 27 C | -126.001 | -126.292 | 0.29 |
| tt, 125 C | -123.334 | -123.547 | 0.21 |
| ss, -40 C | -127.964 | -128.288 | 0.32 |
| ss, 27 C | -125.818 | -126.152 | 0.33 |
| ss, 125 C | -123.061 | -123.333 | 0.27 |
| ff, -40 C | -128.049 | -128.282 | 0.23 |
| ff, 27 C | -126.059 | -126.298 | 0.24 |
| ff, 125 C | -123.501 | -123.631 | 0.13 |
| ss_rc_low, -40 C | -125.804 | -126.133 | 0.33 |
| ss_rc_low, 27 C | -123.655 | -123.997 | 0.34 |
| ss_rc_low, 125 C | -120.895 | -121.178 | 0.28 |

All figures are in dB. The transient reads 0.13 to 0.34 dB more than
`.ac`, 1.5 to 4 percent in amplitude, far inside the factor of 2 (6 dB)
that a wrong bin, a swapped ratio or a missed cycle would give. The
transient holds vout near 1.31 V and swings vin over 2 V, while `.ac`
linearises the junctions at 1.65 V on both sides.

## Tests

`tests/test_feedthrough.py` holds the post script to fake runs and runs
the deck twice with ngspice.

| Test | What it sets up |
|---|---|
| record | a good line, and missing, unknown, repeated, unreadable, fractional and non-positive entries |
| amplitude | a 0.37 V tone on an uneven grid, a -120 dB tone on a drift of 3 V/s, a record past the end of the run |
| limits | vout at -59.99 and -60.01 dB, vin at 0.51 and 0.49 V, vout at 1.1 and 0.9 pV, a pin at 0.09 and 0.11 of vdd from its level |
| states | the worse state first and last, swapped raw files, no state at all |
| log | the fallback to the transient operating point, three starts for four states, an empty and a missing log |
| input | a missing or truncated raw file, a missing record, a missing vector, SIGNOFF_DIR unset |
| deck | `tests/cases/feedthrough_stuck_on.spice` reads within 0.1 dB of 0 dB in every state; the schematic with XGD's gate on hld passes `hold` and reads within 0.1 dB of 0 dB in the other three |

The two deck tests take about 2.5 and 5.1 s.
