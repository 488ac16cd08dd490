"""Boxes, contact arrays, via stacks and pins."""

import klayout.db as kdb

from simtah.layout import tech


class LayoutError(ValueError):
    """A parameter that no legal layout can be drawn from."""


def new_layout():
    """Return an empty layout with a 1 nm database unit."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, spec):
    """Return the layer index of a (layer, datatype) pair."""
    return layout.layer(spec[0], spec[1])


def on_grid(*values):
    """Raise unless every value lies on the manufacturing grid."""
    for value in values:
        if int(value) != value or int(value) % tech.GRID:
            raise LayoutError(f"{value} nm is off the {tech.GRID} nm grid")


def box(cell, spec, x1, y1, x2, y2):
    """Draw one rectangle and return its klayout.db.Box."""
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    on_grid(left, bottom, right, top)
    if left == right or bottom == top:
        raise LayoutError(f"empty box on layer {spec}")
    shape = kdb.Box(left, bottom, right, top)
    cell.shapes(layer(cell.layout(), spec)).insert(shape)
    return shape


def cut_positions(low, high, size, spacing, enclosure):
    """Return the lower edges of cuts centred in [low, high].

    Raises LayoutError when not even one cut fits with its enclosure.
    """
    room = high - low - 2 * enclosure
    count = (room + spacing) // (size + spacing)
    if count < 1:
        raise LayoutError(
            f"no {size} nm cut fits in {high - low} nm with {enclosure} nm enclosure")
    used = count * size + (count - 1) * spacing
    start = tech.snap(low + (high - low - used) // 2)
    return [start + index * (size + spacing) for index in range(count)]


def cut_array(cell, spec, area, size, spacing, enclosure_x, enclosure_y):
    """Fill a box with square cuts, centred, and return their count."""
    left, bottom, right, top = area
    xs = cut_positions(left, right, size, spacing, enclosure_x)
    ys = cut_positions(bottom, top, size, spacing, enclosure_y)
    for x in xs:
        for y in ys:
            box(cell, spec, x, y, x + size, y + size)
    return len(xs) * len(ys)


# Cut layer, size, spacing, enclosure below (side, end) and enclosure above
# (side, end) for each step of a via stack. The larger enclosure is used on
# both ends of the long axis, which meets every "one of two adjacent edges" rule.
VIA_STEPS = {
    ("li", "met1"): (tech.MCON, tech.CT_1_SIZE, tech.CT_2_SPACING,
                     (0, 0), (tech.MET1_4_ENCLOSURE, tech.MET1_5_ADJACENT_ENCLOSURE)),
    ("met1", "met2"): (tech.VIA1, tech.VIA_1A_SIZE, tech.VIA_2_SPACING,
                       (tech.VIA_4A_MET1_ENCLOSURE, tech.VIA_5A_MET1_ADJACENT_ENCLOSURE),
                       (tech.MET2_4_ENCLOSURE, tech.MET2_5_ADJACENT_ENCLOSURE)),
    ("met2", "met3"): (tech.VIA2, tech.VIA2_1A_SIZE, tech.VIA2_2_SPACING,
                       (tech.VIA2_4_MET2_ENCLOSURE, tech.VIA2_5_MET2_ADJACENT_ENCLOSURE),
                       (tech.MET3_4_ENCLOSURE, tech.MET3_4_ENCLOSURE)),
    ("met3", "met4"): (tech.VIA3, tech.VIA3_1_SIZE, tech.VIA3_2_SPACING,
                       (tech.VIA3_4_MET3_ENCLOSURE, tech.VIA3_5_MET3_ADJACENT_ENCLOSURE),
                       (tech.MET4_3_ENCLOSURE, tech.MET4_3_ENCLOSURE)),
    ("met4", "met5"): (tech.VIA4, tech.VIA4_1_SIZE, tech.VIA4_2_SPACING,
                       (tech.VIA4_4_MET4_ENCLOSURE, tech.VIA4_4_MET4_ENCLOSURE),
                       (tech.MET5_3_ENCLOSURE, tech.MET5_3_ENCLOSURE)),
}
STACK_ORDER = ["li", "met1", "met2", "met3", "met4", "met5"]

# licon from a base layer the caller has drawn: enclosure by the base
# (side, end), and the npc margin a poly contact needs around the area
BASE_STEPS = {
    "diff": ((tech.LICON_5A_DIFF_ENCLOSURE, tech.LICON_5C_DIFF_ENCLOSURE), 0),
    "tap": ((tech.LICON_5C_DIFF_ENCLOSURE, tech.LICON_7_TAP_ENCLOSURE), 0),
    "poly": ((tech.LICON_8_POLY_ENCLOSURE, tech.LICON_8A_POLY_ENCLOSURE),
             tech.LICON_15_NPC_ENCLOSURE - tech.LICON_8_POLY_ENCLOSURE),
}
MINIMUM_WIDTH = {
    "li": tech.LI_1_WIDTH, "met1": tech.MET1_1_WIDTH, "met2": tech.MET2_1_WIDTH,
    "met3": tech.MET3_1_WIDTH, "met4": tech.MET4_1_WIDTH, "met5": tech.MET5_1_WIDTH,
}


def _enclosures(area, side, end):
    """Return (x, y) enclosures, the end value along the longer side."""
    left, bottom, right, top = area
    if right - left >= top - bottom:
        return end, side
    return side, end


def via_stack(cell, area, bottom, top):
    """Draw metal on every level from bottom to top over area, with cuts.

    bottom names a routing layer ("li" to "met5") or a base that the caller
    has drawn ("diff", "tap" or "poly"), which gets licons and, for poly, npc.
    top names a routing layer. Each level's metal is the whole area, and the
    cuts of each step are centred inside it with the enclosure of both layers
    they join.
    """
    left, bottom_y, right, top_y = area
    if bottom in BASE_STEPS and top in STACK_ORDER:
        (side, end), npc_margin = BASE_STEPS[bottom]
        # li.5 asks 0.08 on two adjacent edges, so every edge gets at least that
        enclosure_x, enclosure_y = _enclosures(area, max(side, tech.LI_5_ADJACENT_ENCLOSURE),
                                               max(end, tech.LI_5_ADJACENT_ENCLOSURE))
        cut_array(cell, tech.LICON, area, tech.LICON_1_SIZE, tech.LICON_2_SPACING,
                  enclosure_x, enclosure_y)
        if npc_margin:
            box(cell, tech.NPC, left - npc_margin, bottom_y - npc_margin,
                right + npc_margin, top_y + npc_margin)
        if top == "li":
            box(cell, tech.LI, left, bottom_y, right, top_y)
            return
        bottom = "li"
    if bottom not in STACK_ORDER or top not in STACK_ORDER:
        raise LayoutError(f"unknown layer in via stack {bottom} to {top}")
    low, high = STACK_ORDER.index(bottom), STACK_ORDER.index(top)
    if low >= high:
        raise LayoutError(f"via stack {bottom} to {top} goes nowhere")
    for name in STACK_ORDER[low:high + 1]:
        if min(right - left, top_y - bottom_y) < MINIMUM_WIDTH[name]:
            raise LayoutError(f"via stack area is narrower than {name} allows")
        box(cell, tech.METAL[name], left, bottom_y, right, top_y)
    for index in range(low, high):
        step = (STACK_ORDER[index], STACK_ORDER[index + 1])
        cut, size, spacing, below, above = VIA_STEPS[step]
        side = max(below[0], above[0])
        end = max(below[1], above[1])
        enclosure_x, enclosure_y = _enclosures(area, side, end)
        cut_array(cell, cut, area, size, spacing, enclosure_x, enclosure_y)


def pin(cell, metal, area, name):
    """Draw a pin shape and its text label on a metal layer."""
    if metal not in tech.PIN:
        raise LayoutError(f"pins go on metal, not on {metal}")
    left, bottom, right, top = area
    box(cell, tech.METAL[metal], left, bottom, right, top)
    box(cell, tech.PIN[metal], left, bottom, right, top)
    label = kdb.Text(name, kdb.Trans((left + right) // 2, (bottom + top) // 2))
    cell.shapes(layer(cell.layout(), tech.LABEL[metal])).insert(label)


def bounding_box(cell):
    """Return (left, bottom, right, top) of everything drawn in a cell."""
    frame = cell.bbox()
    return frame.left, frame.bottom, frame.right, frame.top


def write_gds(layout, path):
    """Write a layout as GDS with a fixed timestamp, so builds repeat."""
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def on_grid_middle(low, high):
    """Return the middle of two values, rounded down to the grid."""
    return tech.snap((low + high) // 2)
