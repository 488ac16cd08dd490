# Precharge and boost capacitor attempts

This is the record of the redesign of the boost capacitor's precharge in
`schematic/tah_switch.spice`, which DR-28, DR-30, DR-35 and DR-36 of the
design review asked for. Read it when you change the precharge, the
boost capacitor or the capacitors around them, and add your own attempt in
the same form.

## The precharge as built

The top plate of the boost capacitor is precharged to vdd by the PMOS XPC.
Its n-well is not the top plate but a node of its own, `nwell`, held at the
higher of vdd and the top plate. A junction of XPC, or of any other device
in that well, is then never forward-biased by the top plate's dip below
vdd.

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

The top-plate switch XTG keeps its n-well on the top plate, its source. It
has no vdd diffusion, so the dip biases none of its junctions.

The switch-off gate drives its ben input through two inverters, bend, and
has the trk device next to vss. When a reset drops trk and ben on one tick,
node na then follows off up before the upper device turns off, where it
was pushed 0.55 V below vss before.

## How the attempts ran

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

## Attempts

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

## Boost capacitor sweeps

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

## The fault copy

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
