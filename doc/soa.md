# Soa bench

The soa bench judges the voltage across every pair of terminals of every MOS
in the track-and-hold `tah`, and the forward bias of every MOS body
junction, over one transient that starts from a dead supply. It runs from
power-up through normal sampling with the input at both ends of its range,
and through every way the block can be stopped. The rows soa and
junction_bias of the specification read its two figures.

## What it runs

The bench is a command bench. signoff runs `python -m simtah.benches.soa`
once for each point, from the project's root. The command reads the netlist
that signoff gives it, lists every MOS below the instance of `tah` with its
terminal nets, writes the deck `soa.sp` into the run folder around
`benches/soa_bench.spice`, runs ngspice on it, and judges the waveform
`soa.raw`.

| Setting | Value |
|---|---|
| supply | vdd ramped from 0 V to the corner's vdd in 50 ns |
| reset | held from power-up to 1209 ns, so that ben stays low for more than 1 us |
| clock | the RTL clock model of the fft bench, trk, hld and ben swinging from 0 V to vdd |
| input | 1.65 V through power-up and reset, then stepping in 5 ns, 12 ns after each sample boundary, to 2.65 V in even sample periods and 0.65 V in odd ones. That is 12 ns into each hold phase, and 5.75 ns into the first after a restart, which starts one tick late |
| events | ten stops and resets, listed below, each followed by a restart three periods later |
| length | 6806 ns |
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

Before it judges anything, the command checks that the clock did what the
table asks. At each event the pins trk, hld and ben must be in the state of
the named phase and vin at the named level. 20 ns later all three must be
low, and after each restart hld must come first. The run fails when any of
these differ, when the transient ends early, or when ngspice reports an
error.

## Figures

| Figure | What it is | Row | Limit |
|---|---|---|---|
| `margin_v` | least of the limit less the magnitude of the voltage, over every device, terminal pair and time point | soa | at least 0 V |
| `forward_v` | largest forward bias of any body junction over the same transient, body less source or drain for an NMOS and the reverse for a PMOS | junction_bias | at most 0.4 V |
| `pg_peak_v` | greatest voltage of the precharge gate `xdut.xswitch.pg` over the transient | none | none |
| `pgb_peak_v` | greatest voltage of its twin `xdut.xswitch.pgb` over the transient | none | none |
| `boost_steady_v` | boost of the last track phase that ends before the first event | none | none |
| `boost_first_v` | least boost of the first track phase after each restart, power-up included | none | none |

The limits come from each device name. A `g5v0` device allows 5.0 V on the
three pairs with its gate, and a `d10v5` device allows 10.5 V on drain to
source, drain to body and source to body. A `01v8` device allows 1.8 V on
every pair. `cap_mim_m3_1`, the kit's well junction diodes
(`sky130_fd_pr__model__parasitic__diode_*`) and the R and C elements of an
extraction are counted in a note as not judged. Any other element, and any
device name with no readable limit, makes the run fail.

No row reads the four booster figures. The peaks show how close pg and pgb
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
| least margin | the worst device, pair, signed voltage and instant of `margin_v` |
| largest forward bias | the worst device, junction and instant of `forward_v` |
| pg peak, pgb peak | the instant of `pg_peak_v` and of `pgb_peak_v` |
| steady boost | the sample instant of `boost_steady_v` |
| one line for each restart | the boost of the first track phase after power-up and after each event, by name, with its sample instant |
| one line for each stretch | the margin and forward bias of start-up and of each event up to one period after its restart, with the worst device of each |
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
ngspice log `soa_ngspice.txt` and `command.log`, where the notes are.

## Results on the schematic

The twelve points of `signoff sim signoff/tah.toml soa --schematic -j 8`
on a scratch copy of the work tree of commit 3d7821c, whose schematic is
the same netlist, gave the figures below. The two columns on the right come
from one run of `make probe-stand-ins` on the same schematic.

| Point | margin_v | forward_v | pg_peak_v | pgb_peak_v | boost_steady_v | boost_first_v | margin_v, stand-ins | forward_v, stand-ins |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.2453 | 0.3244 | 4.7252 | 4.7547 | 2.8242 | 1.9815 | 0.2771 | 0.3244 |
| tt, 27 C | 0.3033 | 0.3330 | 4.6957 | 4.6967 | 2.8185 | 1.9262 | 0.3245 | 0.3330 |
| tt, 125 C | 0.3467 | 0.3361 | 4.6527 | 4.6533 | 2.8088 | 1.7698 | 0.3657 | 0.3361 |
| ss, -40 C | 0.2183 | 0.3277 | 4.7744 | 4.7817 | 2.8640 | 1.7692 | 0.2371 | 0.3277 |
| ss, 27 C | 0.2452 | 0.3384 | 4.7479 | 4.7548 | 2.8633 | 1.6152 | 0.2609 | 0.3384 |
| ss, 125 C | 0.2763 | 0.3440 | 4.7070 | 4.7237 | 2.8530 | 1.4232 | 0.2935 | 0.3440 |
| ff, -40 C | 0.3024 | 0.3272 | 4.6682 | 4.6976 | 2.7703 | 2.1156 | 0.3189 | 0.3281 |
| ff, 27 C | 0.3259 | 0.3289 | 4.6372 | 4.6741 | 2.7653 | 2.1530 | 0.3517 | 0.3289 |
| ff, 125 C | 0.4015 | 0.3316 | 4.5932 | 4.5985 | 2.7565 | 2.0962 | 0.4226 | 0.3311 |
| ss_rc_low, -40 C | 0.2435 | 0.3277 | 4.7313 | 4.7565 | 2.7212 | 1.7819 | 0.2797 | 0.3277 |
| ss_rc_low, 27 C | 0.2756 | 0.3384 | 4.7108 | 4.7244 | 2.7556 | 1.7403 | 0.2976 | 0.3384 |
| ss_rc_low, 125 C | 0.3142 | 0.3440 | 4.6732 | 4.6858 | 2.7457 | 1.5958 | 0.3326 | 0.3440 |

Both rows pass at every point. The least margin is on the gate-to-body
pair of XKA, whose gate is pgb, 4.7817 V against 5.0 V at ss and -40 C.
The margin is set by the kick of the booster, and doc/attempts.md gives the
trade between it and the start-up. The stand-ins on pg and pgb lower the
kick, so the margin grows with them.

The largest forward bias, 0.344 V at ss and 125 C, is the output of the
inverter that delays ben, bend, rising above vdd as ben falls in a reset,
across the drain of XFP. It is the same as before the NMOS precharge. The
largest forward bias on the precharge's own devices is 0.3316 V, at ff and
125 C, where the middle node of the PMOS stack of the pgb driver, XIBP1,
rises above vdd. The kick nodes swing from about -0.21 V to 3.38 V. In the stretch before the
first ben rise the largest is 0.3272 V, at XTG at t = 0 at ff and -40 C, in
the unpowered state below.

`boost_first_v` is the first track phase after power-up at every point.
The booster starts there from the levels that the floors give pg and pgb,
and needs four hold phases to reach full swing at -40 C (doc/attempts.md).
After every stop and reset the first track phase has a full boost, within
0.074 V of `boost_steady_v` at every point, since the kick node falls with
ben and rises with the first hld. At ss_rc_low and -40 C with the
stand-ins the booster takes six hold phases, so `boost_steady_v`, read in
the fourth track phase, is read before full swing there (2.5432 V against
2.68 to 2.73 V at full swing in the fft probe).

### The unpowered operating point

The bench starts from an operating point with vdd at 0 V and vin at
1.65 V. No device conducts, and ngspice puts gmin, 1e-12 S unless set,
across every junction. At -40 C the junctions' own currents are far
smaller, so those conductances divide vin among the floating nodes. With
the soa bench of commit d0db63a the p-well sat at 0.89 V and node x at
0.43 V at ss and -40 C, a forward bias of 0.47 V that the row counted.

An operating point of the same deck at ss and -40 C at three values of
gmin shows that the figure belongs to gmin and not to the circuit.

| gmin (S) | p-well (V) | x (V) | bottom plate (V) | vout (V) |
|---|---|---|---|---|
| 1e-12 | 0.8904 | 0.4254 | 0.6675 | 0.8904 |
| 1e-15 | 0.2347 | 0.0809 | 0.1133 | 0.1620 |
| 1e-18 | 0.0346 | 0.0325 | 0.0521 | 0.0994 |

The bench therefore runs with gmin at 1e-15 S. These operating points ran
on the schematic of attempt 3 of doc/attempts.md, in a scratch copy.

The time of one run is in doc/budget.md.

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
