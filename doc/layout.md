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
| `mos.py` | `draw_mos(cell, kind, width, length, fingers, dummies=True, shields=False)` | an `nfet_g5v0d10v5` (`kind="n"`) or `pfet_g5v0d10v5` (`kind="p"`) |
| `rings.py` | `substrate_ring(cell, hole)`, `nwell_ring(cell, hole)` | a closed p+ ring, or a closed n+ ring in n-well |
| `mim.py` | `draw_mim_unit(cell, side, x, y)`, `draw_mim_array(cell, side, columns, rows, gap)` | `cap_mim_m3_1` units and arrays |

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
