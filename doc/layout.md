# Layout library

You draw every device of simtah with `klayout.db` through the generators in
`simtah/layout`, because the kit's KLayout PCells do not load. Each generator
takes its sizes as parameters in nm on the 5 nm grid and raises
`LayoutError`, a `ValueError`, for a size that the kit does not allow.

## Modules

| Module | What you call | What it draws |
|---|---|---|
| `tech.py` | constants | GDS layers, pin and label datatypes, and each rule value under the name of its rule |
| `shapes.py` | `box`, `cut_array`, `via_stack`, `pin`, `write_gds` | rectangles, centred cut arrays, via stacks from diffusion, tap or poly up to metal 5, pin shapes with labels |
| `mos.py` | `draw_mos(cell, kind, width, length, fingers, dummies=True, shields=False)`, `junction_areas(width, fingers, dummies=True)` | an `nfet_g5v0d10v5` (`kind="n"`) or `pfet_g5v0d10v5` (`kind="p"`), and the drain and source areas and perimeters it draws |
| `rings.py` | `substrate_ring(cell, hole)`, `nwell_ring(cell, hole)` | a closed p+ ring, or a closed n+ ring in n-well |
| `mim.py` | `draw_mim_unit(cell, side, x, y)`, `draw_mim_array(cell, side, columns, rows, gap)` | `cap_mim_m3_1` units and arrays |
| `wells.py` | `draw_pmos_in_well(cell, width, length, fingers)`, `nwell_extent(cell)`, `pmos_well_extent(width, length, fingers)` | a PMOS in its closed n+ ring with hvi over the well, and the merged n-well's area and perimeter, which size the stand-in of the top-plate switch's well. The drawing has not been through DRC or LVS |

## Transistors

`draw_mos` lays the gates upright on one diffusion that starts at (0, 0).
`width` is the width of one finger. `length` must be a multiple of 10 nm,
because each gate contact sits on the gate's centre line. The fingers alternate source and drain
strips, so an even count starts and ends with source. Each end has a dummy
gate and an end strip. The dummy's gate and both its strips join the outer
strip's net, so LVS drops it as a shorted device.

| Item | Where it is |
|---|---|
| source comb | metal 2 below the diffusion, fed by via1 from each source stripe |
| drain comb | metal 1 and metal 2 above the gate strap |
| gate strap | metal 2 just above the diffusion, over the gate contacts |
| shields | metal 1 and li over each real gate, from the gate contacts down past the source comb |
| implants | nsdm and hvntm for NMOS, psdm for PMOS, drawn by the generator |

The returned `Mos` gives each of these as a box, and an outline of all but
the implants. You draw the ring, the thick-oxide marker `hvi` and any well
around the outline, and you tie the shields to vss. Without shields, the
facing source and drain stripes of an eight-finger 5 um switch extracted to
4.06 fF from input to output, and with them to 0.243 fF (`doc/budget.md`).

### Junction areas

`junction_areas` returns the drain and source diffusion that `draw_mos`
draws, areas in um2 and perimeters in um, and `spice(share)` gives them as
the `ad`, `as`, `pd` and `ps` of one of `share` kit devices. Each strip,
the end strips included, is its own region between two gates, 0.29 um wide
and as long as the finger. Its perimeter counts the gate edges too, because
the kit's models set `permod = 1` and subtract those edges themselves.

| Fingers | Source strips | Drain strips |
|---|---|---|
| F, no dummies | F/2 + 1, rounded down | F/2, rounded up |
| F even, with dummies | F/2 + 3 | F/2 |
| F odd, with dummies | (F + 1)/2 + 1 | (F + 1)/2 + 1 |

Every MOS line of `schematic/` carries these four values. Lines in parallel
on all four nodes with the same w and l are the fingers of one drawn device
and share its totals equally, as XS1 to XS4 of `tah_switch` and XM1 to XM8
of `tah_main_switch` do. Any other line is one finger with dummies.
`tests/test_junctions.py` holds the function to the drawn GDS of six devices
and every schematic line to the function. In the extraction of `signoff
run`, Magic gives the vin net of `tah_main_switch` 10.15 um2 and 74.06 um,
all on one dummy device, which are the function's source totals for eight
fingers.

Without these values the kit's models, which ngspice runs with its BSIM4
version 4.5 code, give a junction a fixed saturation current of 1e-14 A and
no area or sidewall capacitance. An ngspice operating point of one 5 um
finger at tt, in a scratch deck that the repository does not keep, with its source 0.6 V below its grounded body, drew 21.7 uA
without the values and 1.05 uA with those of `tah_main_switch`.

## Guard rings

A ring is four tap strips around a hole, 0.29 um wide, with licon, li, mcon
and metal 1 along each side. Its diffusion is one closed loop. Keep at least
0.6 um from any diffusion to the hole's edge. `nwell_ring` also draws the
n-well 0.33 um beyond the ring. Label the ring's metal 1 as the well's net.

## MIM capacitors

A unit is one capm square with via3 from its top plate to metal 4. An array
places units with `gap` between capm squares, joins the top plates in one
metal 4 plate 0.1 um inside the array's edge, and the bottom plates in one
metal 3 plate 0.5 um beyond it. The side must be at least the kit's 1 um.

## Cells

| Cell | Ports | Default sizes |
|---|---|---|
| `tah_hold` | vout (metal 4, top plate), vss (metal 3, bottom plate) | 2 by 2 units of 15.8 um, 2 um apart |
| `tah_main_switch` | vin, gate, vout (metal 2, outside the ring), vss (metal 1, the ring) | 8 fingers of 5 um, L 0.5 um, shields on |

`python -m simtah.cells build/gds` writes both with their default sizes. Call
`build(...)` of a cell module with other sizes to get a variant.

`tah_main_switch` is the first drawing of the switch, 40 um wide with its body
on the vss ring. The block's switch is about 20 um wide and sits in an
isolated p-well over deep n-well, whose body is tied to vin while the switch
is on and to vss while it is off. That drawing comes with `tah_switch` and the
isolated p-well ring of the primitive sweeps.
