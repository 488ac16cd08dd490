# Precharge and boost capacitor attempts

This is the record of the redesigns of the boost capacitor's precharge in
`schematic/tah_switch.spice`. Read it when you change the precharge, the
booster, the boost capacitor or the capacitors around them, and add your own
attempt in the same form. Attempts 0 to 18 built the floating-well PMOS
precharge that DR-28 to DR-38 of the design review asked for. Attempts 19
to 31 built the NMOS precharge that replaced it (DR-39 to DR-60).

## The precharge as built

The top plate of the boost capacitor is precharged by the NMOS XPR, with
its body at vss. Its diffusions are n+ in the substrate, reverse-biased
while the top plate is above vss, so no dip of the top plate forward-biases
them. Its gate pg is one node of a cross-coupled pair of NMOS from vdd, a
clock booster, whose twin pgb is kicked on the opposite edge. Both nodes
rest at vdd and are kicked about 1.45 V above it.

| Device | Connection | Job |
|---|---|---|
| XPR1, XPR2 | top to vdd, gate pg, body vss, two fingers of 4.5 um at L 0.5 um | precharges the top plate to pg less a threshold |
| XQN1 to XQN3, XQP1 to XQP3 | reqb = not (hld or (offd and ready)) | asks for the precharge while hld is high, and while ben is low once the bottom plate is down |
| XRQN, XRQP | req = not reqb | the request for the second driver |
| XIAN1, XIAN2, XIAP1, XIAP2 | kpg = not (reqb or kpgb), L 1.5 um | starved kick driver of pg, rising only once kpgb has fallen |
| XIBN1, XIBN2, XIBP1, XIBP2 | kpgb = not (req or kpg), L 1.5 um | starved kick driver of pgb, rising only once kpg has fallen |
| XCKA, XCGA | 6.3 um MIM from kpg to pg, 6 um MIM from pg to vss | the kick of pg, a ratio of MIMs |
| XCKB, XCGB | 6 um MIMs from kpgb to pgb and from pgb to vss | the kick of pgb |
| XKA, XKB | vdd to pg and to pgb, gates pgb and pg, W 6 um, L 0.5 um | the pair, each node pulled to vdd by the device whose gate is the other, lifted node |
| XMA, XMB | diode-connected from pg and pgb to vdd, W 1.2 um, L 0.5 um | clamps |
| XFLA, XFLB | vdd to pg and to pgb, gate vdd, W 0.42 um, L 3 um | floors, off at and above vdd less a threshold |

Every device on pg and pgb has its body at vss, so no n-well follows them.
The only n-well that follows the top plate is that of the top-plate switch
XTG, which holds no vdd diffusion. The ben-low request waits for ready, so
the precharge never conducts while the top plate still sits at vin plus the
boost (DR-35). The clock raises hld one tick after ben, so the kick node
falls when ben rises and rises again with the first hld, and the first track
phase after every stop and reset has a fresh kick (DR-49).

The kick drivers do not overlap. At the rise of the request kpgb falls
first and kpg rises after it, and at its fall kpg falls first. With plain
inverters in a chain, kpg rose while kpgb was still high, pg pushed pgb up
through the pair's gate capacitance, and the pair device on pg fought the
kick. Attempt 22 against 24 shows the change.

The boost capacitor XCB is 0.65 pF, w = 17.88 um, sized by the sweep with
the stand-ins below. The four fingers of the main switch are 5.5 um and the
precharge fingers 4.5 um, so each sits inside one width bin of the kit's
model (DR-60).

The precharge it replaced, a PMOS in a floating n-well held at the higher
of vdd and the top plate, is described with its attempts 0 to 18 at the end
of this page.

## How attempts 19 to 31 ran

Each attempt ran in a scratch copy of the work tree with its schematic, and
the copies are not kept. Every attempt had the main switch of four 5.5 um
fingers and the clock with hld one tick after ben. Attempts 19 to 30 had
the boost capacitor at 1.2 pF, w = 24.34 um, and no stand-ins. Attempts 24 to 30 carried a
perimeter slip of 0.8 um on the four PMOS lines of the kick drivers, which
the junction test caught and which attempt 31 has corrected. Attempt 31 is
the design of commit 3d7821c, whose schematic is the same netlist.

| Figure | Command | Where it is read |
|---|---|---|
| margin_v, forward_v, pg_peak_v, pgb_peak_v | `signoff sim signoff/tah.toml soa --schematic -j 8` | the worst of the twelve points, with the device in its note, and the figure at ss_rc_low and -40 C |
| hold phases to full swing | `signoff sim signoff/tah.toml fft --schematic --corner ss_rc_low,ss --at temp=-40,125 -D fft_deck=fft_probe_quiet -j 4` | the first hold phase after which the top plate, read 0.5 ns before every later fall of hld, stays within 10 mV of its level at the end of the run |
| top-plate level | the same runs | the top plate 0.5 ns before the last fall of hld |
| sfdr | the same runs | the least of the four points, 64 samples with the noise at zero |
| on-resistance | a DC deck of the four switch fingers at ss, cap high, body and source at 2.65 V and the gate at 2.65 V plus the boost | the boost is gate less vin 1 ns before each trk fall with vin at 2.65 V, the least after 3 us of the soa run at ss |

The fft probe starts with vdd present, so the booster starts from the
level the operating point gives its nodes, near the floors. Its count is
therefore the start from the floors, not from a dead supply. doc/soa.md
gives both, the start-up bench over 2 ms from a dead supply and the soa
bench's restart from the floors. The hold phases and the top-plate level were read
from `fft_probe.raw` by a scratch script that is not kept. The soa bench
reads the first event in the fifth sample period, so its steady boost comes
before full swing wherever the start takes five hold phases or more.

## Attempts 19 to 31

Each cell with two figures gives ss_rc_low and -40 C first and ss and -40 C
second. The worst margin was at ss and -40 C in every attempt but 19, and
always on a gate-to-body pair of the cross-coupled pair, XKA or XKB.
Every attempt held junction_bias at 0.344 V (XFP, the inverter that delays
ben, at ss and 125 C), as the design it replaces did.

| # | What changed | margin_v, worst of 12 points (V) | margin_v at ss_rc_low -40 C (V) | hold phases to full swing | top-plate level (V) | on-resistance at ss, -40 / 125 C (ohm) | sfdr, least of 4 points (dB) |
|---|---|---|---|---|---|---|---|
| 19 | XPR 2 by 4.5 um, pair 2/0.5, clamps 1.2/0.5, kick MIMs 7.8 um, node MIMs 8 um, inverter drivers | 0.1860 at ss_rc_low -40 C, of 8 points | 0.1860 | 5 / 5 | 3.2769 / 3.2779 | 85.0 / 146.4 | 79.268 |
| 20 | 19 with kick MIMs 7.6 and 7.4 um | 0.2407 | 0.2454 | 7 / 7 | 3.2626 / 3.2665 | 85.2 / 146.6 | 79.264 |
| 21 | 19 with the pair 4/0.5, kick MIMs 7.8 and 7.6 um | 0.2202 | 0.2306 | 6 / 5 | 3.2710 / 3.2746 | 85.1 / 146.5 | 79.263 |
| 22 | 19 with the pair 6/0.5, node MIMs 6 um, kick MIMs 6.4 and 6.0 um | 0.1981 | 0.2191 | 4 / 4 | 3.2659 / 3.2731 | 85.1 / 146.7 | 79.275 |
| 23 | 22 with kick MIMs 6.2 and 5.8 um | 0.2337 | 0.2591 | 6 / 5 | 3.2468 / 3.2635 | 85.3 / 146.8 | 79.274 |
| 24 | 22 with non-overlapping drivers | 0.2120 | 0.2440 | 4 / 4 | 3.2666 / 3.2729 | 85.1 / 146.7 | 79.267 |
| 25 | 24 with the kick MIM of pg at 6.3 um | 0.2184 | 0.2442 | 4 / 4 | 3.2592 / 3.2691 | 85.2 / 146.8 | 79.270 |
| 26 | 24 with kick MIMs 6.2 and 5.9 um | 0.2311 | 0.2627 | 5 / 5 | 3.2484 / 3.2638 | 85.3 / 146.9 | 79.289 |
| 27 | 24 with the pair 8.5/0.5 | 0.2413 | 0.2868 | 6 / 5 | 3.2480 / 3.2662 | 85.2 / 146.9 | 79.272 |
| 28 | 27 with kick MIMs 6.1 and 5.8 um | 0.2875 | 0.3431 | 10 / 6 | 3.2006 / 3.2374 | 85.7 / 147.3 | 79.316 |
| 29 | 24 with node MIMs 5 um, kick MIMs 5.45 and 5.15 um | 0.2101 | 0.2445 | not within 72 / 4 | 3.2396 / 3.2607 | 85.3 / 147.1 | 79.271 |
| 30 | 29 with the pair 8.5/0.5 | 0.2613 | 0.3229 | not within 72 / 5 | 3.1986 / 3.2445 | 85.6 / 147.3 | 79.323 |
| 31 | 25 with the boost capacitor at 0.65 pF, the design | 0.2183 | 0.2435 | 4 / 4 | 3.2792 / 3.2868 | 89.3 / 155.0 | 79.904 |
| 31 | the design with the stand-ins | 0.2371 | 0.2797 | 6 / 5 | 3.2623 / 3.2811 | 90.0 / 156.3 | 78.310 |

What the attempts taught:

- 19 to 23. The kick sets both the margin and the start. Each 20 to 40 mV
  taken off the peak costs about one hold phase at -40 C. Lighter nodes
  (22 against 19) start faster at a lower peak.
- 22 and 24. Non-overlapping drivers buy about 14 mV of margin at the same
  kick and the same start, since the twin is no longer pushed up while both
  kick nodes are high.
- 27 and 28. A pair of 8.5 um sits in the kit's 7 to 10 um bin, whose vth0
  is the lowest at L 0.5 um. Its gate load lowers the kick, and at a
  margin like that of 26 it starts no faster.
- 29 and 30. Node MIMs of 5 um leave the transistor load a larger share of
  each node, so the kick follows the cap corner. ss, with the MIM high,
  sets the margin, and ss_rc_low, with the MIM low, climbs on
  subthreshold current and was still rising 10 mV over the record, so
  it never came within 10 mV of its end level in the 72 hold phases of
  the run.
- 31. The boost capacitor of 0.65 pF lowers the boost by about 0.19 V
  against 1.2 pF and raises the on-resistance by about 5 percent, with
  the budget of 331 ohm far away.

No attempt reached both aims of the architecture, a margin of 0.2 V at
every point and full swing within three hold phases. The design keeps
0.2183 V of margin, 0.0183 V above the aim, and reaches full swing in four
hold phases at -40 C (three at 125 C) on the committed schematic, and in six
at ss_rc_low and -40 C with the stand-ins. Attempt 22 starts as fast with
0.1981 V. A faster start at the same margin needs either a kick that
follows the cap corner less, which takes heavier nodes that climb more
slowly, or a pair that conducts at a lower gate voltage, which the 7 to 10
um bin did not give. The fft bench's record starts at its tenth sample, so
every record is taken after full swing (doc/fft.md).

## The stand-ins

`make probe-stand-ins` runs the soa bench at every point and the noise-free
full-length fft deck at four points on a probe copy of the schematics with
the stand-in capacitors of `benches/stand_ins.spice` (doc/soa.md).

| Stand-in | Value | Origin |
|---|---|---|
| top to vss | 6 fF | wiring of the top plate, the architecture's budget |
| top to vss | 3.89 fF | n-well of XTG, 32.41 um2 drawn by `simtah.layout.wells` at 120 aF/um2 |
| pg to vss | 5 fF | kick MIM's lower plate and the wiring of pg |
| pgb to vss | 5 fF | the same for pgb |

The figures of the design, commit 3d7821c, come from one run of `make
probe-stand-ins` on the work tree of that commit, and the figures without
them from `signoff sim` on the same schematic.

| Figure | Without stand-ins | With stand-ins |
|---|---|---|
| margin_v, worst | 0.2183 V, ss -40 C, XKA gate to body | 0.2371 V, ss -40 C, XKA gate to body |
| margin_v at ss_rc_low -40 C | 0.2435 V | 0.2797 V |
| forward_v, worst | 0.3440 V, ss 125 C, XFP | 0.3440 V, ss 125 C, XFP |
| pg and pgb peak, greatest | 4.7817 V, pgb at ss -40 C | 4.7629 V, pgb at ss -40 C |
| sfdr, 256 samples, noise at zero, worst point ss_rc_low 125 C | 79.787 dB | 78.166 dB |
| sndr, the same | 79.628 dB | 78.055 dB |

The stand-ins on pg and pgb lower the kick, so the margin grows and the
start slows. junction_bias holds at 0.35 V or less and sfdr at 76 dB or more
with them. The kit's n-well junction model (`diode_pd2nw`, with its
sidewall term) gives XTG's well 9.46 fF at tt and 10.72 fF at ss, against
3.89 fF from area alone. With 10.7 fF in place of 3.89 fF the noise-free
full-length deck gave 77.074 dB at ss_rc_low and 125 C, and the soa bench
the same margin and forward bias at ss and ss_rc_low, -40 and 125 C.

Without its clamps the design's pg reached 4.846 V and pgb 4.840 V at ss and
-40 C, the MIM high, within the 4.9 V of DR-48. By hand, the kick MIM of pg
at ss (95.5 fF) against the node MIM (87.0 fF) and about 24 fF of
transistor load gives a kick of 0.4625 of 3.3 V, so pg would peak at 4.83 V
unclamped, 0.02 V from the simulation.

## The top plate's capacitance to fixed nets

The architecture budgets about 20 fF from the top plate to fixed nets
(DR-52). The figures come from the drawn sizes and from the kit's models
in scratch ngspice decks at 1 MHz.

| Term | Value at tt |
|---|---|
| XPR drain junction, 1.305 um2 and 9.58 um, at 3.3 V reverse bias | 0.81 fF |
| XPR gate overlap on the top-plate side, 9 um | 2.83 fF |
| XTG n-well to substrate, 32.41 um2 at 120 aF/um2 | 3.89 fF |
| wiring | 6 fF |
| total | 13.5 fF |

With the kit's n-well junction model for XTG's well the total is 19.1 fF
at tt and 20.4 fF at ss, at the budget.

## Boost capacitor sweep with the stand-ins

The sweep changed only the boost capacitor of the design, with the
stand-ins of a scratch copy (4 fF for XTG's well in place of 3.89 fF) and
the noise at zero, at ss_rc_low and 125 C, the worst of the twelve points.
Each size is at tt, C = 2.0 fF/um2 (w + 0.15 um)^2.

| Boost capacitor (pF) | w (um) | sfdr (dB) | sndr (dB) |
|---|---|---|---|
| 0.40 | 13.99 | 75.983 | 75.917 |
| 0.60 | 17.17 | 77.979 | 77.871 |
| 0.65 | 17.88 | 78.157 | 78.045 |
| 0.70 | 18.56 | 78.280 | 78.169 |
| 0.75 | 19.22 | 78.385 | 78.272 |
| 0.80 | 19.85 | 78.450 | 78.336 |
| 1.00 | 22.21 | 78.594 | 78.472 |
| 1.20 | 24.34 | 78.580 | 78.457 |
| 1.60 | 28.13 | 78.456 | 78.340 |
| 2.00 | 31.47 | 78.327 | 78.214 |
| 2.40 | 34.49 | 78.186 | 78.076 |

The best is 78.594 dB at 1.0 pF. The boost capacitor is the smallest size
within 0.5 dB of it, 0.65 pF at 78.157 dB, since 0.60 pF falls 0.615 dB
short. At 0.80 pF ff and 125 C gave 79.567 dB, so ss_rc_low and 125 C stays
the worst point. Unlike the floating-well precharge, whose sfdr rose with
the boost capacitor up to 2.4 pF, the NMOS precharge has a flat optimum
near 1 pF.

## On-resistance

The on-resistance budget is 331 ohm at ss, cap high and the top of the
input range, at 125 C and at -40 C (DR-58). The DC deck of the four
fingers, with the least boost that the soa bench of the design with the
stand-ins gave with vin at 2.65 V, gives:

| Point | Boost (V) | On-resistance (ohm) |
|---|---|---|
| ss, -40 C | 2.798 | 90.0 |
| ss, 125 C | 2.783 | 156.3 |

Both hold the budget with a factor of about 2. The bandwidth bench of
issue 22 measures the on-resistance at the pins. The bin edge at 5 um moved
a 4 by 5 um switch by 0.4 percent at 4.99 against 5.01 um, since a fully on
switch is far from its threshold.

## Turn-off instant

`python -m simtah.benches.turnoff RUN/soa.raw --after 1800` times every
trk fall of the soa runs of the design after the booster's start, from trk
at half level to the switch gate through vin + 1 V.

| Point | Delay at 0.65 / 2.65 V (ps) | End slope (ps/V) | Fitted slope (ps/V) |
|---|---|---|---|
| ss_rc_low, 125 C | 297.802 / 288.444 | -4.679 | -4.560 |
| ss_rc_low, 125 C, stand-ins | | -5.467 | -5.301 |
| ss, 125 C | 303.642 / 294.572 | -4.535 | -4.369 |
| ss, 125 C, stand-ins | | -5.177 | -4.969 |
| ff, 125 C | 252.134 / 243.753 | -4.191 | -4.155 |
| ss_rc_low, -40 C | 230.868 / 225.915 | -2.477 | -2.331 |
| ss, -40 C | 234.863 / 230.278 | -2.292 | -2.198 |

The slope stays within a third of the 16 ps/V budget, as with the
floating-well precharge (-4.43 ps/V at ss and 125 C). With `--after 1300`
the tool also counts the trk falls of the start, where the boost is still
low, and the end slope at ss and 125 C reads -33.6 ps/V. Those samples come
before every bench's record.

## The fault copy

`tests/faults/boost_cap_tenth.patch` cuts the boost capacitor to a tenth
of its area, w = 5.65 um. The copy ran the CI-length fft deck at all
twelve points and the noise-free full-length deck at ff and 125 C.

| Run | Result |
|---|---|
| fft CI deck, twelve points, one draw each | sfdr 7.026 to 37.730 dB, 12 outside the row |
| fft full length, noise at zero, ff 125 C, its closest point | sfdr 37.843 dB |

The copy misses the row by 28 dB at its closest point, far beyond the four
standard deviations of DR-37. The entry boost_cap_tenth_junction, which
held the same patch to junction_bias, retired with the floating-well
precharge (DR-50). With the NMOS precharge a tenth-size boost capacitor
forward-biases no junction of the precharge.

## Attempts 0 to 18, the floating-well PMOS precharge

The top plate of the boost capacitor was precharged to vdd by the PMOS XPC.
Its n-well was not the top plate but a node of its own, `nwell`, held at
the higher of vdd and the top plate. A probe with the layout's junctions
stood in showed that no sizing of it held junction_bias and sfdr together
(DR-46), and the NMOS precharge replaced it.

| Device | Connection | Job |
|---|---|---|
| XPC | vdd to top, gate xp, body nwell | precharges the top plate |
| XPX | xp to top, gate bottom, body nwell | holds XPC off when no precharge is asked for |
| XPP, XPN | xp to vss, gates vdd and hld | precharge while hld is high |
| XPP, XPF, XPE | xp to vss, gates vdd, offd and ready | precharge while ben is low, once offd has released the bottom plate and ready has seen it low |
| XRP1, XRP2, XRN1, XRN2 | ready = not (ben or bottom) | a NOR whose wide NMOS on bottom gives a low threshold |
| XWV | nwell to vdd, gate top | nwell at vdd when the top plate is a threshold below vdd |
| XWD | nwell to top, gate vdd | nwell at the top plate when it is a threshold above vdd |
| XWT | nwell to top, gate x | nwell at the top plate through the whole track phase, gated like the top-plate switch XTG |
| XCN | 2 um MIM from nwell to vdd | holds nwell near vdd while the pair is between its thresholds and during power-up |
| XCBB | 10 um MIM from bottom to vdd | lifts the bottom and top plates with vdd at power-up, before any device conducts |

### How attempts 0 to 18 ran

Each attempt ran in a scratch copy of the work tree of commit d0db63a with
its schematic, and the copies are not kept. The figures come from three
commands.

| Figure | Command | Where it is read |
|---|---|---|
| forward_v, margin_v | `signoff sim signoff/tah.toml soa --schematic -j 8` | the worst of the nine points, with the device in its note |
| sfdr | `signoff sim signoff/tah.toml fft --schematic --corner ff --at temp=125 -j 1 -D fft_deck=fft_full_quiet` | the 256-sample record with the noise at zero |
| turn-off | `python -m simtah.benches.turnoff RUN/soa.raw --after 1300` on the soa run's `ff_temp_125` folder | delay from the trk fall to the switch gate through vin + 1 V, at the trk falls with vin at 0.65 V and at 2.65 V |

The soa bench holds vin at exactly 0.65 or 2.65 V at its trk falls, so the
two delays belong to those two inputs. Attempts 0 to 3 ran the soa bench
of commit d0db63a. Attempt 4 and later ran it with gmin at 1e-15 S
(doc/soa.md gives the reason). The capacitor area is the drawn w times l of
every MIM of `tah_switch`.

### Attempts 0 to 18

| # | What changed | forward_v (V) | margin_v (V) | sfdr, ff 125 C (dB) | turn-off at 0.65 / 2.65 V (ps) | MIM area (um2) |
|---|---|---|---|---|---|---|
| 0 | landed design, PMOS precharge on hld alone with its n-well on the top plate, boost capacitor 1.6 pF | 1.1546, XPC body to drain, ss -40 C, power-up | 1.4802, XDP2 gate to source, ss -40 C | 80.761 | 248.06 / 241.17 | 993 |
| 1 | n-well of XPC and XTG on a cross-coupled pair (XWV gate top, XWT gate vdd), precharge also while ben is low and offd high | 0.6673, XWV body to source, ss -40 C, power-up | 0.4667, XPC gate to source, ss -40 C, reset in track at 2.65 V | 80.553 | 247.92 / 241.30 | 993 |
| 2 | 3 um MIM from nwell to vdd, XTG back on the top plate, switch-off gate reordered with bend | 1.0024, XWT body to source, ss -40 C, first track phase after reset, at 2.65 V | 0.0254, XPC gate to body, ss -40 C | 79.396 | 260.92 / 252.85 | 1002 |
| 3 | XWT gated by x, XWD with its gate at vdd added | 0.4685, XXB body to drain, ff -40 C, t = 0 | 0.1344, XPC gate to body, ss -40 C | 79.061 | 260.85 / 252.74 | 1002 |
| 4 | soa bench gmin 1e-15 S, benb pulled up by a weak PMOS to delay the ben-low precharge, XWT 2 um | 0.5654, XEN body to drain, ss 27 C | 0.6959, XPC gate to body, ss -40 C | 78.972 | 260.75 / 252.64 | 1002 |
| 5 | 3 um MIM on benb, XTG in nwell | 0.3535, XPE body to source, ff -40 C | 0.8050, XPC gate to body, ss -40 C | 78.940 | 260.93 / 252.78 | 1011 |
| 6 | no MIM on nwell, XCBB to vdd, ben-low precharge gated by ready, XWV 4 um, XTG on the top plate, boost capacitor 0.4 pF | 0.5117, XWV body to source, ss -40 C, power-up | 1.0857, XPX gate to body, ss -40 C | 79.757 | 235.82 / 226.11 | 405 |
| 7 | attempt 6 with the ben-low path pulling xp to the bottom plate in place of ready, boost capacitor 0.6 pF | 0.5028, XWV body to source, ss -40 C, power-up | 1.0648, XPX gate to body, ss -40 C | 80.548 | 246.08 / 237.48 | 504 |
| 8 | attempt 6 with a 2 um MIM from nwell to vdd, boost capacitor 0.4 pF | 0.4330, XWV body to source, ff -40 C, start of track at 0.65 V | 0.8913, XPX gate to body, ss -40 C | 76.990 | 236.13 / 224.94 | 409 |
| 9 | attempt 8 at 0.6 pF | 0.3572, XWV body to source, ff -40 C, power-up | 0.8654, XPX gate to body, ss -40 C | 78.758 | 246.13 / 236.51 | 508 |
| 10 | attempt 8 at 0.8 pF | 0.3568, XWV body to source, ff -40 C, power-up | 0.8550, XPX gate to body, ss -40 C | 78.992 | 251.72 / 242.82 | 607 |
| 11 | attempt 9 with a 3 um MIM on nwell | 0.3537, XPE body to source, ff -40 C | 0.8175, XPC gate to body, ss -40 C | 76.917 | 246.15 / 235.33 | 513 |
| 12 | attempt 10 with a 3 um MIM on nwell | 0.3539, XPE body to source, ff -40 C | 0.7891, XPC gate to body, ss -40 C | 77.630 | 251.70 / 241.83 | 612 |
| 13 | attempt 10 with XCBB at 8 um | 0.3989, XBL body to drain, ff 125 C | 0.8474, XPX gate to body, ss -40 C | 79.106 | 251.03 / 242.23 | 527 |
| 14 | attempt 10 with XCBB at 10 um | 0.3622, XWV body to source, ff -40 C, power-up | 0.8468, XPX gate to body, ss -40 C | 79.063 | 251.43 / 242.58 | 563 |
| 15 | attempt 10 with XCW at 5 um | 0.5031, XXB body to drain, ff 27 C | 0.8530, XPX gate to body, ss -40 C | 79.183 | 251.69 / 242.79 | 583 |
| 16 | attempt 10 with XCX at 3 um | 0.3574, XWV body to source, ff -40 C, power-up | 0.8527, XPX gate to body, ss -40 C | 79.061 | 251.78 / 242.88 | 600 |
| 17 | XPF above XPE, XCBB 10 um, XCX 3 um, boost capacitor 1.0 pF | 0.3594, XWV body to source, ff -40 C, power-up | 0.8389, XPX gate to body, ss -40 C | 79.406 | 254.93 / 246.52 | 655 |
| 18 | attempt 17 at 1.2 pF, the design | 0.3596, XWV body to source, ff -40 C, power-up | 0.8349, XPX gate to body, ss -40 C | 79.543 | 257.39 / 249.27 | 754 |

What each attempt taught:

- 1. With no device conducting below about 1 V of vdd, the cross-coupled
  pair cannot hold its well at power-up, and the ben-low precharge pulled
  xp low while the top plate was still near 5.9 V.
- 2. A MIM on nwell holds it at power-up, but a pair gated only by vdd and
  the top plate drives the well weakly while the two differ by little, and
  the well fell 1.0 V behind the top plate as it rose in track.
- 3. Gating XWT like the top-plate switch lets the well follow the top
  plate through the whole track phase. The worst figure left was at t = 0,
  where ngspice's gmin across every junction, not the devices, set the
  unpowered operating point (doc/soa.md).
- 4. A weak pull-up on benb left that node to be coupled below vss when ben
  fell.
- 5. The first design that holds both rows at all nine points. Its boost
  capacitor sweep is below. The MIM on nwell costs sfdr, since the well
  follows the top plate in track and draws its charge from the boost
  capacitor.
- 6 and 7. With XCBB returned to vdd the plates follow vdd at power-up, but
  the top plate drops when offd first pulls the bottom plate down, and the
  well, with nothing to hold it, drops with it.
- 8 to 12. A 2 um MIM on nwell holds both the power-up and normal sampling
  from 0.6 pF up. At 0.4 pF the top plate dips as it shares its charge
  with the gate at the start of track, and XWT, already on, drags the well
  0.43 V below vdd with it. A 3 um MIM costs a further 1.4 to 1.8 dB.
- 13 to 16. Trimming XCBB to 8 um brings the bottom-plate device to 0.399
  V, and XCW to 5 um lets the well overtake x. XCBB at 10 um and XCX at
  3 um cost nothing.
- 17. Putting XPF above XPE leaves their middle node high when ready falls,
  so it is no longer coupled 0.35 V below vss.

No attempt needed the fallback of the architecture, a PMOS precharge on
the top plate with the boost capacitor sized by the dip.

### Boost capacitor sweeps of attempts 0 to 18

Each sweep changed only the boost capacitor of the attempt named, with the
noise at zero. The sizes are at tt, C = 2.0 fF/um2 (w + 0.15 um)^2.

| Boost capacitor (pF) | Attempt 5, ff 125 C | Attempt 6, ff 125 C | Attempt 8, ff 125 C | Design, ff 125 C | Design, ss 125 C |
|---|---|---|---|---|---|
| 0.25 | 70.409 | | | | |
| 0.30 | 72.162 | 78.033 | | | |
| 0.35 | 73.764 | | | | |
| 0.40 | 74.913 | 79.757 | 76.990 | | |
| 0.50 | 76.264 | | | | |
| 0.60 | 76.955 | 80.560 | 78.758 | 78.919 | 76.926 |
| 0.80 | 77.728 | 80.450 | 78.992 | 79.181 | 78.208 |
| 1.00 | | | 79.179 | 79.406 | 78.915 |
| 1.20 | | 80.297 | 79.347 | 79.543 | 79.375 |
| 1.60 | 78.950 | | 79.532 | 79.733 | 79.901 |
| 2.00 | | | | 79.823 | 80.151 |
| 2.40 | | | | 79.844 | 80.271 |

Three more runs at 0.4 pF with the noise at zero at ff and 125 C separate
the causes. Attempt 5 without its MIM on nwell gave 80.847 dB, attempt 5
with XTG on the top plate 75.023 dB, and the landed design of attempt 0 at
0.4 pF 82.331 dB. The landed design has its optimum near 0.4 pF, as the
probe in the notes "Probe of the schematic bootstrap" found. The
junction-free precharge moves it. Its well must follow the top plate in
track, and whatever capacitance the well has to vdd is charged from the
boost capacitor by an amount that grows with vin, so the gate drive falls
with vin unless the boost capacitor is large beside it.

The design's worst point is ss and 125 C up to 1.2 pF and ff and 125 C
above. Its sfdr there rises with the boost capacitor and levels off near
79.8 dB from 2.0 pF. The boost capacitor is the smallest size within 0.5
dB of the best of the sweep at the worst point, 1.2 pF at 79.375 dB against
79.844 dB at 2.4 pF.

### The fault copy at 1.2 pF

`tests/faults/boost_cap_tenth.patch` cuts the boost capacitor to a tenth
of its area, w = 7.70 um. The copy ran the same commands, and the CI-length
fft deck at all nine points.

| Run | Result |
|---|---|
| soa, nine points | junction_bias 0.7263 to 0.9702 V, XWV body to source, at every point |
| fft CI deck, nine points, one draw each | sfdr 51.509 to 59.502 dB, closest at ss and -40 C |
| fft CI deck at ss and -40 C, six draws | sfdr 59.526 to 59.584 dB, standard deviation 0.023 dB |
| turn-off at ff 125 C from the soa run | 224.02 ps at 0.65 V and 174.00 ps at 2.65 V, -25.0 ps/V |

The copy misses the sfdr row by at least 6.4 dB at every point, and
junction_bias by at least 0.33 V. Both entries of signoff/tah.toml run in
CI.
