"""Main sampling switch cell."""

from simtah.layout import rings, shapes, tech
from simtah.layout.mos import draw_mos

NAME = "tah_main_switch"
PORTS = ["vin", "gate", "vout", "vss"]
# Sizes in nm; the fft bench will set the switch size for SFDR
DEFAULTS = {"width": 5000, "length": 500, "fingers": 8, "shields": True}

ESCAPE_WIDTH = 1000
PIN_LENGTH = 1000


def build(width=DEFAULTS["width"], length=DEFAULTS["length"], fingers=DEFAULTS["fingers"],
          shields=DEFAULTS["shields"]):
    """Return a layout holding the tah_main_switch cell."""
    layout = shapes.new_layout()
    cell = layout.create_cell(NAME)
    mos = draw_mos(cell, "n", width, length, fingers, shields=shields)

    # Ring: at least the kit's tap clearance from diffusion
    hole = rings.hole_around(mos.outline)
    outer = rings.substrate_ring(cell, hole)
    frame = (outer[0] - tech.HVI_ENCLOSURE, outer[1] - tech.HVI_ENCLOSURE,
             outer[2] + tech.HVI_ENCLOSURE, outer[3] + tech.HVI_ENCLOSURE)
    shapes.box(cell, tech.HVI, *frame)

    # Shields down onto the ring's bottom side
    for shield in mos.shields:
        shapes.box(cell, tech.MET1, shield[0], hole[1], shield[2], shield[1])

    # Source comb down to vin
    comb = mos.source_comb
    middle = shapes.on_grid_middle(comb[0], comb[2])
    escape = (middle - ESCAPE_WIDTH // 2, outer[1] - PIN_LENGTH, middle + ESCAPE_WIDTH // 2, comb[1])
    shapes.box(cell, tech.MET2, *escape)
    shapes.pin(cell, "met2", (escape[0], escape[1], escape[2], outer[1] - 200), "vin")

    # Drain comb up to vout
    comb = mos.drain_comb
    middle = shapes.on_grid_middle(comb[0], comb[2])
    escape = (middle - ESCAPE_WIDTH // 2, comb[3], middle + ESCAPE_WIDTH // 2, outer[3] + PIN_LENGTH)
    shapes.box(cell, tech.MET2, *escape)
    shapes.pin(cell, "met2", (escape[0], outer[3] + 200, escape[2], escape[3]), "vout")

    # Gate strap left to gate
    strap = mos.gate_strap
    escape = (outer[0] - PIN_LENGTH, strap[1], strap[0], strap[3])
    shapes.box(cell, tech.MET2, *escape)
    shapes.pin(cell, "met2", (escape[0], escape[1], outer[0] - 200, escape[3]), "gate")

    # Ring metal as vss
    shapes.pin(cell, "met1", (outer[0], outer[1], outer[0] + 2000, outer[1] + tech.TAP_WIDTH), "vss")
    return layout
