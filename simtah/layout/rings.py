"""Closed guard rings."""

from simtah.layout import tech
from simtah.layout.shapes import LayoutError, box, cut_array


def ring_sides(hole, width):
    """Return the four side boxes of a ring of the given width around a hole."""
    left, bottom, right, top = hole
    return [
        (left - width, bottom - width, right + width, bottom),
        (left - width, top, right + width, top + width),
        (left - width, bottom, left, top),
        (right, bottom, right + width, top),
    ]


# Room between a device and its ring for metal spacing, in nm
DEVICE_MARGIN = 300


def hole_around(outline, margin=DEVICE_MARGIN):
    """Return the hole of a ring around a device outline.

    The hole keeps margin beyond the outline above and below, and at least
    the kit's tap clearance from the diffusion on the sides.
    """
    left, bottom, right, top = outline
    clearance = max(tech.RING_CLEARANCE, margin)
    return (left - clearance, bottom - margin, right + clearance, top + margin)


def _draw_ring(cell, hole, implant, implant_enclosure):
    """Draw tap, implant, cuts, li and metal 1 of a ring around hole."""
    left, bottom, right, top = hole
    if right - left < 2 * tech.TAP_WIDTH or top - bottom < 2 * tech.TAP_WIDTH:
        raise LayoutError(f"ring hole {hole} is too small")
    width = tech.TAP_WIDTH
    sides = ring_sides(hole, width)
    for index, side in enumerate(sides):
        box(cell, tech.TAP, *side)
        box(cell, tech.LI, *side)
        box(cell, tech.MET1, *side)
        if index < 2:
            licon_area, mcon_area = side, side
        else:
            # Keep side cuts clear of the rows along the bottom and top
            licon_area = (side[0], side[1] + tech.LICON_2_SPACING,
                          side[2], side[3] - tech.LICON_2_SPACING)
            mcon_area = (side[0], side[1] + tech.CT_2_SPACING,
                         side[2], side[3] - tech.CT_2_SPACING)
        along = tech.LICON_7_TAP_ENCLOSURE
        across = tech.LICON_5C_DIFF_ENCLOSURE
        if index < 2:
            enclosure_x, enclosure_y = along, across
        else:
            enclosure_x, enclosure_y = across, along
        cut_array(cell, tech.LICON, licon_area, tech.LICON_1_SIZE, tech.LICON_2_SPACING,
                  enclosure_x, enclosure_y)
        cut_array(cell, tech.MCON, mcon_area, tech.CT_1_SIZE, tech.CT_2_SPACING,
                  tech.MET1_5_ADJACENT_ENCLOSURE, tech.MET1_5_ADJACENT_ENCLOSURE)
    outer = (left - width, bottom - width, right + width, top + width)
    inner_implant = (left + implant_enclosure, bottom + implant_enclosure,
                     right - implant_enclosure, top - implant_enclosure)
    for side in ring_sides(inner_implant, width + 2 * implant_enclosure):
        box(cell, implant, *side)
    return outer


def substrate_ring(cell, hole):
    """Draw a closed p+ substrate ring around hole and return its outer box."""
    return _draw_ring(cell, hole, tech.PSDM, tech.PSD_5A_ENCLOSURE)


def nwell_ring(cell, hole):
    """Draw a closed n+ ring in n-well around hole and return the well box.

    The n-well covers the hole and reaches beyond the ring by the enclosure
    the kit asks of thick-oxide wells.
    """
    outer = _draw_ring(cell, hole, tech.NSDM, tech.NSD_5A_ENCLOSURE)
    well = (outer[0] - tech.NWELL_RING_ENCLOSURE, outer[1] - tech.NWELL_RING_ENCLOSURE,
            outer[2] + tech.NWELL_RING_ENCLOSURE, outer[3] + tech.NWELL_RING_ENCLOSURE)
    box(cell, tech.NWELL, *well)
    return well
