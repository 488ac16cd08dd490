# Soa bench

The soa bench judges the voltage across every pair of terminals of every MOS
in the track-and-hold `tah`, and the forward bias of every MOS body
junction, over two transients. The first starts from a dead supply and
runs from power-up through normal sampling with the input at both ends of
its range, and through every way the block can be stopped. The second
restarts the clock with the supply up and the booster's nodes on their
floors, the state that a stop of several milliseconds leaves. The rows soa
and junction_bias of the specification read its two figures, taken over
both transients.

## What it runs

The bench is a command bench. signoff runs `python -m simtah.benches.soa`
once for each point, from the project's root. The command reads the netlist
that signoff gives it, lists every MOS below the instance of `tah` with its
terminal nets, writes the deck `soa.sp` into the run folder around
`benches/soa_bench.spice`, runs ngspice on it, and judges the waveform
`soa.raw`. It then runs the floor deck and the restart deck, described
under "Restart from the floors", and judges `soa_restart.raw` the same way.

| Setting | Value |
|---|---|
| supply | vdd at 0 V until 10 ns, then ramped to the corner's vdd in 50 ns, or in the time that `--at ramp_ns=...` gives |
| reset | held from power-up to 1209 ns, so that ben stays low for more than 1 us after the ramp. A ramp longer than 50 ns moves the whole schedule by whole sample periods, so that reset lasts at least 1 us after it |
| clock | the RTL clock model of the fft bench, trk, hld and ben swinging from 0 V to vdd |
| input | 0 V at t = 0, rising to 1.65 V in 5 ns while vdd is still 0 V, held through power-up and reset, then stepping in 5 ns, 12 ns after each sample boundary, to 2.65 V in even sample periods and 0.65 V in odd ones. That is 12 ns into each hold phase, and 5.75 ns into the first after a restart, which starts one tick late |
| events | ten stops and resets, listed below, each followed by a restart three periods later |
| length | 6806 ns, plus the move of a longer ramp |
| saved | the voltage of every net on a MOS terminal and of the pins |
| transient | Gear integration, reltol 1e-6, abstol 1e-8, chgtol 1e-12, maximum step 400 ps, as in the fft bench, and gmin 1e-15 S |

Every track phase starts 2 V away from the value held before it, which is
the case where the p-well can overtake vout (DR-25 of the design review).
The events come from a table in `simtah/benches/soa.py`. A stop pulls the
clock model's run input low, so the phases fall at the next master clock
edge and ben one edge later. A reset pulls rst_n low, and trk, hld and ben
fall together.

| Event | Sample period | Input |
|---|---|---|
| ben falls in track | 4 | 2.65 V |
| ben falls in track | 9 | 0.65 V |
| ben falls in hold | 14 | 2.65 V |
| ben falls in the gap after hold | 19 | 0.65 V |
| ben falls in the gap after track | 24 | 2.65 V |
| reset in track | 30 | 2.65 V |
| reset in track | 35 | 0.65 V |
| reset in hold | 40 | 2.65 V |
| reset in the gap after hold | 45 | 0.65 V |
| reset in the gap after track | 50 | 2.65 V |

### Restart from the floors

While ben is low no kick reaches pg or its twin pgb, and junction leakage
lets them droop over milliseconds until each rests on its floor device, a
long-L NMOS from vdd with its gate at vdd, near vdd less a threshold
(DR-57 of the design review). A transient of milliseconds in every CI run
is out of reach, so the bench sets that state directly.

| Deck | What it does |
|---|---|
| `soa_floor.sp` | an operating point with vdd at the corner's level, vin at 1.65 V and reset held, which prints the floor levels `floor_pg` and `floor_pgb` |
| `soa_restart.sp` | a transient with vdd up from the start, `.ic` on `xdut.xswitch.pg` and `xdut.xswitch.pgb` at the two floor levels, reset released at 9 ns and the input of the first 20 sample periods of the main run, 2106.05 ns long |

With no stop there is no kick, so the operating point with reset held is
the state after a stop long enough for every leak to finish, the slowest
case. The restart run uses the same event check as power-up. It judges
every device over the whole transient, and reads the boost of each of its
20 track phases. A boost is full when it is within 10 mV of the last boost
at the same input level, and `restart_samples` counts the track phases
before every later boost is full. The run fails when it does not hold one
track phase in each of its 20 sample periods, or when the boost is not
full in the last four of them.

Before it judges anything, the command checks that the clock did what the
table asks. At each event the pins trk, hld and ben must be in the state of
the named phase and vin at the named level. 20 ns later all three must be
low. After each restart ben must be high alone 3 ns after it rises, inside
the tick before hld, and hld must come first 20 ns after it. The run fails
when any of these differ, when the transient ends early, or when ngspice
reports an error.

## Figures

| Figure | What it is | Row | Limit |
|---|---|---|---|
| `margin_v` | least of the limit less the magnitude of the voltage, over every device, terminal pair and time point | soa | at least 0 V |
| `forward_v` | largest forward bias of any body junction over the same transient, body less source or drain for an NMOS and the reverse for a PMOS | junction_bias | at most 0.4 V |
| `pg_peak_v` | greatest voltage of the precharge gate `xdut.xswitch.pg` over the transient | none | none |
| `pgb_peak_v` | greatest voltage of its twin `xdut.xswitch.pgb` over the transient | none | none |
| `boost_steady_v` | boost of the last track phase that ends before the first event | none | none |
| `boost_first_v` | least boost of the first track phase after each restart, power-up included | none | none |
| `boost_restart_first_v` | boost of the first track phase of the restart from the floors | none | none |
| `restart_samples` | track phases of the restart from the floors before every boost is full | none | none |
| `boost_full_v` | boost of the last track phase of the restart from the floors, at 0.65 V | none | none |

`margin_v` and `forward_v` are the worse of the two transients, and their
notes end with the transient they come from.

The limits come from each device name. A `g5v0` device allows 5.0 V on the
three pairs with its gate, and a `d10v5` device allows 10.5 V on drain to
source, drain to body and source to body. A `01v8` device allows 1.8 V on
every pair. `cap_mim_m3_1`, the kit's well junction diodes
(`sky130_fd_pr__model__parasitic__diode_*`) and the R and C elements of an
extraction are counted in a note as not judged. Any other element, and any
device name with no readable limit, makes the run fail.

No row reads the seven booster figures. The peaks show how close pg and pgb
come to the 5.0 V gate limit, and margin_v judges every device on them. A
`boost_first_v` below `boost_steady_v` shows a first track phase that
started without a full boost (DR-49 of the design review).

The boost of a track phase is the switch gate `xdut.xswitch.gate` less vin,
1 ns before trk falls. A track phase runs from a rise of trk to the next
fall, each found where trk crosses half of vdd. A restart is the rise of ben
at power-up or at the end of an event, and its first track phase is the
first one that starts after it and before the next event. The bench saves
these nets because they sit on a MOS terminal, and their names are
constants in `simtah/benches/soa.py`.

The run fails when the waveform has no pg, pgb or switch gate, or a value
in one of them that is not a number, when no whole track phase ends before
the first event, and when a restart has no whole track phase before the
next event or the end of the transient.

Lines that begin with `note:` follow the figures.

| Note | Content |
|---|---|
| least margin | the worst device, pair, signed voltage and instant of `margin_v`, and its transient |
| largest forward bias | the worst device, junction and instant of `forward_v`, and its transient |
| supply ramp | the ramp time and the first reset release |
| pg peak, pgb peak | the instant of `pg_peak_v` and of `pgb_peak_v` |
| steady boost | the sample instant of `boost_steady_v` |
| one line for each restart | the boost of the first track phase after power-up and after each event, by name, with its sample instant |
| restart from the floors | the floor levels of pg and pgb, the track phase from which the boost is full, and the boost of every track phase |
| one line for each stretch | the margin and forward bias of start-up, of each event up to one period after its restart, and of the whole restart from the floors, with the worst device of each |
| not judged | the count of each kind of element left out |

Devices are named by their place in the hierarchy, such as
`xdut.xswitch.xpr1`. The extracted netlist renumbers devices, so after
extraction a note names the extracted device.

## Running it

You run the bench at one corner on the schematic with

```
signoff sim signoff/tah.toml soa --corner tt --schematic
```

which runs the three temperatures of the rows. Each point has its own folder
under `build/signoff/tah.sim.soa/spec/soa/` with `soa.sp`, `soa.raw`, the
ngspice log `soa_ngspice.txt` and `command.log`, where the notes are. The
floor deck `soa_floor.sp` and the restart deck `soa_restart.sp` sit beside
them with their logs and `soa_restart.raw`.

## Results on the schematic

The twelve points of `signoff sim signoff/tah.toml soa --schematic -j 4`
on the work tree of issue 31 gave the figures below. The two columns on the
right come from the same command with `-D schematics=build/stand_ins`.

| Point | margin_v | forward_v | pg_peak_v | pgb_peak_v | boost_steady_v | boost_first_v | margin_v, stand-ins | forward_v, stand-ins |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.2453 | 0.3244 | 4.7252 | 4.7547 | 2.8242 | 1.9816 | 0.2771 | 0.3244 |
| tt, 27 C | 0.3033 | 0.3330 | 4.6957 | 4.6967 | 2.8185 | 1.9294 | 0.3245 | 0.3330 |
| tt, 125 C | 0.3467 | 0.3361 | 4.6527 | 4.6533 | 2.8088 | 1.7719 | 0.3657 | 0.3361 |
| ss, -40 C | 0.2183 | 0.3277 | 4.7744 | 4.7817 | 2.8639 | 1.7692 | 0.2371 | 0.3277 |
| ss, 27 C | 0.2452 | 0.3384 | 4.7479 | 4.7548 | 2.8633 | 1.6169 | 0.2609 | 0.3384 |
| ss, 125 C | 0.2763 | 0.3440 | 4.7070 | 4.7237 | 2.8530 | 1.4249 | 0.2935 | 0.3440 |
| ff, -40 C | 0.3024 | 0.3370 | 4.6682 | 4.6976 | 2.7703 | 2.1159 | 0.3189 | 0.3377 |
| ff, 27 C | 0.3259 | 0.3289 | 4.6372 | 4.6741 | 2.7653 | 2.1572 | 0.3517 | 0.3289 |
| ff, 125 C | 0.4015 | 0.3316 | 4.5932 | 4.5985 | 2.7565 | 2.0989 | 0.4226 | 0.3309 |
| ss_rc_low, -40 C | 0.2435 | 0.3277 | 4.7313 | 4.7565 | 2.7211 | 1.7820 | 0.2797 | 0.3277 |
| ss_rc_low, 27 C | 0.2756 | 0.3384 | 4.7108 | 4.7244 | 2.7556 | 1.7427 | 0.2976 | 0.3384 |
| ss_rc_low, 125 C | 0.3142 | 0.3440 | 4.6732 | 4.6858 | 2.7457 | 1.5980 | 0.3326 | 0.3440 |

Against the same commands on commit 3d7821c, margin_v is the same at every
point, and forward_v is the same except at ff and -40 C. There the input's
rise before the supply gives 0.3370 V (0.3377 V with the stand-ins) at XTG
5 ns into the run, where the start from the transient operating point gave
0.3272 V (0.3281 V). margin_v and forward_v come from the run from a dead
supply at every point except margin_v at ff and 125 C, where the restart
from the floors gives the same least margin on XKA.

Both rows pass at every point. The least margin is on the gate-to-body
pair of XKA, whose gate is pgb, 4.7817 V against 5.0 V at ss and -40 C.
The margin is set by the kick of the booster, and doc/attempts.md gives the
trade between it and the start-up. The stand-ins on pg and pgb lower the
kick, so the margin grows with them.

These figures hold at 3.3 V. pg and pgb move about 1.4 V per volt of
supply, so the least margin of 0.2183 V at ss and -40 C is used up about
0.15 V above 3.3 V. A supply of 3.3 V plus 5 or 10 percent puts the gates
of XKA, XKB and XPR beyond their 5.0 V rating, so the block is rated at
3.3 V only.

The largest forward bias, 0.344 V at ss and 125 C, is the output of the
inverter that delays ben, bend, rising above vdd as ben falls in a reset,
across the drain of XFP. It is the same as before the NMOS precharge. The
largest forward bias on the precharge's own devices is 0.3316 V, at ff and
125 C, where the middle node of the PMOS stack of the pgb driver, XIBP1,
rises above vdd. The kick nodes swing from about -0.21 V to 3.38 V. In the stretch before the
first ben rise the largest is 0.3370 V, at XTG at the end of the input's
rise at ff and -40 C, in the unpowered state below.

`boost_first_v` is the first track phase after power-up at every point.
The booster starts there from the levels that the floors give pg and pgb.
After every stop and reset of the event table the first track phase has a
full boost, within 0.074 V of `boost_steady_v` at every point, since those
stops last 300 ns and the kick node falls with ben and rises with the first
hld. At ss_rc_low and -40 C with the stand-ins the booster is not yet at
full swing in the fourth track phase, where `boost_steady_v` is read
(2.5448 V against `boost_full_v` 2.7407 V at the same input).

### Restart from the floors

The same two runs gave the figures of the restart from the floors below.
The floors are those of the operating point of each point.

| Point | floor_pg, floor_pgb (V) | boost_restart_first_v | restart_samples | boost_full_v | restart_samples, stand-ins | boost_full_v, stand-ins |
|---|---|---|---|---|---|---|
| tt, -40 C | 2.3658, 2.3657 | 2.2703 | 2 | 2.8242 | 2 | 2.8187 |
| tt, 27 C | 2.5139, 2.5140 | 2.2733 | 2 | 2.8185 | 2 | 2.8142 |
| tt, 125 C | 2.3388, 2.3388 | 1.9349 | 2 | 2.8088 | 2 | 2.8053 |
| ss, -40 C | 2.3392, 2.3392 | 2.0744 | 3 | 2.8690 | 4 | 2.8608 |
| ss, 27 C | 2.4880, 2.4880 | 1.9872 | 2 | 2.8634 | 2 | 2.8580 |
| ss, 125 C | 2.3103, 2.3103 | 1.6654 | 2 | 2.8530 | 2 | 2.8487 |
| ff, -40 C | 2.3938, 2.3938 | 2.3885 | 1 | 2.7703 | 2 | 2.7662 |
| ff, 27 C | 2.5417, 2.5417 | 2.4737 | 1 | 2.7653 | 1 | 2.7619 |
| ff, 125 C | 2.3689, 2.3689 | 2.2422 | 1 | 2.7565 | 1 | 2.7539 |
| ss_rc_low, -40 C | 2.3392, 2.3392 | 2.0664 | 3 | 2.7579 | 5 | 2.7407 |
| ss_rc_low, 27 C | 2.4880, 2.4880 | 2.0809 | 2 | 2.7557 | 3 | 2.7478 |
| ss_rc_low, 125 C | 2.3103, 2.3103 | 1.7556 | 2 | 2.7457 | 2 | 2.7415 |

After a long stop the block takes at most 3 samples with a boost short of
full swing on the schematic, and 5 with the stand-ins, at ss_rc_low and
-40 C. The first of them has a boost of 1.63 to 2.47 V, so the first
samples after a long stop carry a larger error. The restart's own least
margin is 0.2266 V (XKB, ss -40 C) and its largest forward bias 0.3310 V
(XIBP1, ff 125 C), both inside the figures of the run from a dead supply.

### Supply ramps

You set the supply ramp with `--at ramp_ns=...`. The ramps of 10 ns,
1 us and 20 us beside the default 50 ns ran with
`signoff sim signoff/tah.toml soa --schematic --corner ss_rc_low,ss
--at temp=-40,125 --at ramp_ns=10,50,1000,20000 -j 4`, once on the
committed schematics and once with `-D schematics=build/stand_ins`, on the
work tree of issue 31. The ramp starts at 10 ns, and a ramp of 1 us or
20 us moves the first reset release to 2209 ns or 21209 ns.

| Point | Schematics | margin_v | forward_v | start-up stretch, forward bias | boost_first_v, 10 ns / 50 ns / 1 us / 20 us |
|---|---|---|---|---|---|
| ss_rc_low, -40 C | committed | 0.2435 | 0.3277 | 0.3134 | 1.7802 / 1.7820 / 1.7842 / 1.7882 |
| ss_rc_low, -40 C | stand-ins | 0.2797 | 0.3277 | 0.3143 | 1.6687 / 1.6698 / 1.6719 / 1.6759 |
| ss, 125 C | committed | 0.2763 | 0.3440 | 0.2864 | 1.4287 / 1.4249 / 1.4288 / 1.4453 |
| ss, 125 C | stand-ins | 0.2935 | 0.3440 | 0.2869 | 1.3619 / 1.3593 / 1.3636 / 1.3801 |

margin_v, forward_v and the start-up stretch were the same at all four
ramps at each point, and at ss -40 C and ss_rc_low 125 C, which the same
commands ran. The worst of each row comes from sampling and from a reset,
not from power-up. junction_bias therefore holds at the fastest ramp run,
10 ns, the aim of the architecture. The start-up stretch, from t = 0 to the
first ben rise, peaks at XTG at 5 ns, at the end of the input's rise and
before vdd moves (the unpowered state below). With the 10 ns ramp the
largest forward bias after 10.5 ns is 0.2983 V, at XS1 at 14.6 ns at
ss_rc_low and -40 C, read from the same waveforms, so the fastest ramp adds
no stress beyond the unpowered state.

### The unpowered operating point

The bench starts with every net at 0 V, vin included, so ngspice solves
its operating point exactly, with no gmin or source stepping. vin then
rises to 1.65 V in 5 ns while vdd is still 0 V, and vdd ramps from 10 ns,
as in a system whose input source powers up before the block. The rise
lifts the switch gate through its gate capacitance while the top plate
stays near 0 V. No device conducts to undo it, so the drain of XTG stays
forward-biased into its n-well, which is on the top plate, until vdd
rises, and the row counts it. The ngspice log of each deck must not show
the transient operating point, or the command fails.

| Point | XTG drain over its n-well at 10 ns (V) | floors of pg and pgb (V) |
|---|---|---|
| ss_rc_low, -40 C | 0.3134 | 2.3392 |
| ss, -40 C | 0.3074 | 2.3392 |
| ff, -40 C | 0.3370 | 2.3938 |
| ss, 125 C | 0.2856 | 2.3103 |

These come from one run of `signoff sim signoff/tah.toml soa --schematic`
at each point, on a scratch copy of the work tree of issue 31.

Do not start the bench with vin at 1.65 V and vdd at 0 V. The p-well,
node x, the bottom plate and vout are then held only by junction leakage
and gmin, a few 1e-14 S in all. Their Newton iterates keep moving by 30 to
100 uV, more than the bench's reltol of 1e-6 allows, so gmin stepping and
source stepping fail and ngspice falls back to its transient operating
point. That fallback runs a transient of a fixed length from a start of
its own, so its state depends on its settings and is not an operating
point. The earlier bench started from it, with XTG at 0.29 to 0.32 V of
forward bias at t = 0 at -40 C. Replacing the clock model by DC sources or
allowing 5000 iterations did not help, while reltol 1e-3, or 1 pS to vss on
each of the four nets, converged. The floor deck has the same hazard on
pg, pgb, the top plate and vout, so it runs its operating point alone at
ngspice's default reltol of 1e-3. Its floors agree within 0.15 mV at
reltol 1e-3 and 1e-4. The restart deck holds every net that the bench does
not drive at its floor level with .ic, and its operating point converges at
the bench's tolerances.

An input driven before the supply to the top of the range is over the
row. In a deck of tah alone at ss and -40 C with vdd at 0 V and the clock
pins at 0 V, vin rising to 2.65 V in 5 ns puts XTG's drain 0.48 V above
its n-well, and 0.58 V at 3.3 V. The bench drives mid-range, which the
datasheet states as the limit of the input before vdd is up.
`tests/test_input_first.py` keeps the 2.65 V case as a listed miss beside
the mid-range case, which passes at 0.31 V.

gmin stays at 1e-15 S. ngspice puts gmin across every junction, and at
-40 C the junctions' own currents are far smaller, so gmin sets the level
of any net that only leakage holds. At the default of 1e-12 S the
operating point with vin at 1.65 V and vdd at 0 V held the p-well 0.47 V
above node x at ss and -40 C, on the schematic of attempt 3 of
doc/attempts.md. The operating points of that schematic at gmin of 1e-15
and 1e-18 S (p-well 0.2347 V and 0.0346 V) did not record whether ngspice
converged, and on the present schematic the same operating point at
1e-15 S converges only at reltol 1e-3, with the p-well at 0.5985 V. Both
rows are therefore not operating points, and the bench no longer starts
from that state.

The time of one run is in doc/budget.md.

## Start-up bench

After power-up the booster starts from the levels that its floors give pg
and pgb, and needs some hold phases to reach full swing. The start-up
bench measures that once, outside CI, over 2 ms of sampling, and the
datasheet states its result. It is a command bench, `startup`, run by
`python -m simtah.benches.startup`, and signoff runs it only when you name
it with `signoff sim`.

| Setting | Value |
|---|---|
| body | `benches/soa_bench.spice`, the soa bench's block, clock and options |
| supply and input | as in the soa bench, vin rising to 1.65 V in 5 ns and vdd ramped from 10 ns in 50 ns, then vin held at 1.65 V |
| reset | released once, at 1209 ns, and the run input held high |
| length | 20000 samples after the first ben rise at 1306.05 ns, 2.0013 ms in all, or `--at startup_samples=...` |
| transient | reltol 1e-4 and a maximum step of 1 ns, looser than the soa bench so that 2 ms fit in about 28 min |
| saved | vin, trk, hld, ben, the switch gate, the top plate, pg and pgb |

The command reads the top plate `xdut.xswitch.top` 1 ns before each fall
of hld after the first ben rise, one level for each sample. The final level
is the last one. It fails when a saved net is missing or not a number, when
fewer hold phases end than samples asked, or when the top plate moves by
more than 10 mV from its final level over the last quarter of the samples.

| Figure | What it is |
|---|---|
| `startup_samples` | samples, counted from the first after the first ben rise, before the top plate stays within 10 mV of its final level |
| `startup_us` | end of the first hold phase from which it stays there, from the start of the run |
| `top_first_v`, `top_final_v` | top plate in the first and the last hold phase |
| `late_error_mv` | largest distance of the last quarter of the samples from the final level |
| `pg_final_v`, `pgb_final_v` | peaks of pg and pgb over the last sample period |

You run it at the slowest point with

```
signoff sim signoff/tah.toml startup --corner ss_rc_low --at temp=-40 --schematic
```

and add `-D schematics=build/stand_ins` for the probe copy. The
configuration gives the bench 240 minutes.

### Start-up results

These four runs ran on the work tree of issue 31, each on its own core,
four at once, in 1633 to 1694 s each.

| Point | Schematics | startup_samples | startup_us | top_first_v | top_final_v | late_error_mv | pg_final_v | pgb_final_v |
|---|---|---|---|---|---|---|---|---|
| ss_rc_low, -40 C | committed | 4 | 1.7436 | 2.2498 | 3.2817 | 0.000 | 4.7243 | 4.7366 |
| ss_rc_low, -40 C | stand-ins | 5 | 1.8436 | 2.1615 | 3.2663 | 0.000 | 4.6897 | 4.6938 |
| ss, 125 C | committed | 2 | 1.5436 | 1.7806 | 3.2889 | 0.000 | 4.7045 | 4.7040 |
| ss, 125 C | stand-ins | 2 | 1.5436 | 1.7401 | 3.2871 | 0.000 | 4.6859 | 4.6835 |

At ss_rc_low and -40 C with the stand-ins the top plate reads 2.1615,
2.5527, 2.8422, 3.0519, 3.1937, 3.2584 and then 3.2660 V, within 0.3 mV of
its final level from the seventh sample on. From the tenth sample to the
end of the 2 ms it moves by less than 0.1 uV, so no slow climb follows the
start.

The datasheet states the start-up at the slowest point with the stand-ins.

| Start | Samples with less than full boost | Time to full boost |
|---|---|---|
| power-up, reset held at least 1 us after vdd is up | 5 | 0.64 us after the reset release, 0.54 us after the first rise of ben |
| after a stop or reset of any length, with vdd up | 5 (`restart_samples`) | 0.64 us after the reset release, 0.54 us after the first rise of ben |

A stop or reset shorter than the droop of pg and pgb, such as those of the
event table, restarts with a full boost.

### Tolerance of the start-up bench

The 200-sample run of the bench at ss_rc_low and -40 C with the stand-ins
ran twice, once with the settings above and once with reltol 1e-6 and a
maximum step of 400 ps, the soa bench's settings, in a scratch copy. Both
ran on the bench's first deck, whose input stood at 1.65 V from t = 0. The
top plate of the two runs differed by at most 1.6 mV in any sample, 0.7 mV
in the last, and both gave `startup_samples` 5. The looser run took 16 s
and the tighter 65 s. Its first eight levels are within 0.2 mV of those of
the 2 ms run above.

## Cross-check

`tests/test_soa.py` runs a hand deck, `tests/cases/soa_known.spice`, in
which DC sources hold one NMOS and one PMOS at known voltages. The NMOS has
its gate at 4.0 V over a grounded source, so the least margin is 1.0 V,
gate to source. The PMOS has its source 0.45 V above its body, so the
largest forward bias is 0.45 V, body to source. The check gives both within
1 uV and names both devices. The same file holds the cases just past each
limit (5.01 V against 4.99 V on a gate pair, 10.51 V against 10.49 V on a
drain pair, 0.41 V against 0.39 V of forward bias for each kind) and the
inputs that must fail.

The booster's figures were compared once by hand and with a second bench.
At tt and 27 C the soa bench gives `boost_steady_v` 2.8185 V with vin at
0.65 V, and the voltage across the boost capacitor at the same instant is
the same within 0.1 mV. By hand, the top plate's 3.29 V at the end of hold
is shared with about 85 fF of gate network (about 40 fF of channel in the
switch, XBT, XBL and XXB, 18 fF of overlap, 20 fF of junctions on the gate
and the top plate, and 4 fF of XTG's gate), and the network's charge at
vin 0.65 V comes from the boost capacitor too, so the boost is
3.29 x 650 / 735 - 85 x 0.65 / 735 = 2.83 V. The fft probe of the same
schematic gave 2.775 to 2.800 V, 1 ns before each trk fall, at tt and
125 C, where the soa bench gives 2.8088 V. For `pg_peak_v`, the kick MIM of
pg at ss (95.5 fF) against the node MIM (87.0 fF) and about 24 fF of
transistor load gives a kick of 0.4625 of 3.3 V by hand, so pg would peak
at 4.83 V unclamped, against 4.846 V from the soa bench with the clamps
taken out at ss and -40 C.

The restart, the floors and the start-up were compared once with second
simulations and by hand.

| Figure | Compared with | Result |
|---|---|---|
| `boost_full_v` | `boost_steady_v` of the run from a dead supply, at 125 C where that run reaches full swing before its first event | equal to 0.1 mV at all four 125 C points on the schematic, 2.8088, 2.8530, 2.7565 and 2.7457 V |
| `restart_samples` | `warmup_settled_hold` of the fft probe deck (doc/fft.md), whose operating point also holds reset with the supply up, read at the top plate and with a tone in place of steps | 3 against 3 on the schematic and 5 against 5 with the stand-ins, at ss_rc_low and -40 C |
| `startup_samples` | `restart_samples` and `warmup_settled_hold` at ss_rc_low and -40 C | 5, 5 and 5 with the stand-ins, and 4, 3 and 3 on the schematic. The start from a dead supply and the restart begin from different levels, so they need not agree exactly |
| `startup_us` | by hand, the end of hold phase 5, 1306.05 + 5 x 100 + 37.5 ns | 1843.55 ns against 1.8436 us |
| `top_final_v` | the top plate in the fft probe deck at the same point (doc/fft.md) | 3.2663 V against 3.2619 to 3.2697 V with the stand-ins, and 3.2817 V against 3.2789 to 3.2832 V on the schematic |
| floor levels | a transient of 1 s from every net at 0 V with reset held and the clock pins on DC sources, in a scratch deck | at ss and 125 C pg reaches 2.310281 V within 1 ms against the operating point's 2.31028 V. At ss_rc_low and -40 C it climbs through 1.92, 2.07 and 2.23 V at 1 us, 100 us and 10 ms to 2.33 V at 1 s, toward the operating point's 2.3391 V |

## Stand-in probe

The layout of `tah_switch` does not exist yet, and its extraction will add
capacitance from some of its nets to fixed nets, which moves forward_v,
margin_v and sfdr. You hold the design against that load with stand-ins.
These are plain capacitors in a probe copy of the schematics, never in the
committed schematic, each sized from the drawn device it stands for or from
a budget of the architecture.

| Capacitor | Nets | Value | Origin |
|---|---|---|---|
| CTOPWIRE | top to vss | 6 fF | wiring of the boost capacitor's top plate, the architecture's budget |
| CTOPWELL | top to vss | 3.89 fF | n-well of the top-plate switch XTG, 32.41 um2 as drawn by `simtah.layout.wells.pmos_well_extent(3000, 500, 1)`, at 120 aF/um2, the n-well area capacitance of Magic's sky130A tech file, which has no perimeter term for n-well |
| CPGLOAD | pg to vss | 5 fF | lower plate of the kick capacitor XCKA and the wiring of pg (DR-53 of the design review) |
| CPGBLOAD | pgb to vss | 5 fF | lower plate of the kick capacitor XCKB and the wiring of pgb |

The capacitors are kept in `benches/stand_ins.spice`. `make stand-ins`
runs `python -m simtah.benches.stand_ins build/stand_ins`, which copies
every `schematic/*.spice` into `build/stand_ins/` and puts the lines of
the stand-in file just before `.ends tah_switch`. The first comment lines
of each copy say that it was generated and from which files. The command
writes nothing and fails when tah_switch.spice has no `.ends tah_switch`
line or more than one, when a line of the stand-in file is neither a
comment nor one capacitor with a positive value, or when a stand-in names a
net that tah_switch does not have. It also refuses to remove a `.spice`
file in its folder that it did not write.

The configuration reads the schematics from the folder named by the
`[vars]` entry `schematics`, which is `schematic` unless you set it, so
`-D schematics=build/stand_ins` runs any bench on the probe copy.
`make probe-stand-ins` writes the copy and runs the two commands below. It
is not part of `make test`.

| Command | Points | Folder |
|---|---|---|
| `signoff sim signoff/tah.toml soa --schematic -D schematics=build/stand_ins -j 8` | all twelve | build/signoff/stand_ins_soa |
| `signoff sim signoff/tah.toml fft --schematic -D schematics=build/stand_ins -D fft_deck=fft_full_quiet --corner ss_rc_low,ss --at temp=-40,125 -j 4` | ss_rc_low and ss at -40 and 125 C | build/signoff/stand_ins_fft |

The soa bench counts the stand-ins among the capacitors it does not judge.
When a device on the top plate, pg or pgb changes size, you change the
stand-in that comes from it in `benches/stand_ins.spice` and run the probe
again.

The figures of the design with the stand-ins are in the results table
above, and its fft figures and the boost capacitor sweep with them in
doc/attempts.md.
