"""MIM capacitor units and arrays."""

from dataclasses import dataclass

from simtah.layout import tech
from simtah.layout.shapes import LayoutError, box, cut_array, on_grid


@dataclass
class MimArray:
    """Plates of a drawn array, boxes in nm."""

    top_plate: tuple
    bottom_plate: tuple
    units: int
    side: int


def check_unit(side):
    """Raise LayoutError for a unit side the kit does not allow."""
    if not isinstance(side, int):
        raise LayoutError(f"MIM unit side must be a whole number of nm, not {side!r}")
    if side < tech.CAPM_UNIT_MINIMUM:
        raise LayoutError(
            f"MIM unit side {side} nm is below the kit's least capm width "
            f"{tech.CAPM_UNIT_MINIMUM} nm")
    on_grid(side)


def draw_mim_unit(cell, side, x, y):
    """Draw one capm square with lower left corner (x, y) and its via3 field."""
    check_unit(side)
    box(cell, tech.CAPM, x, y, x + side, y + side)
    inset = tech.CAPM_VIA3_INSET
    count = cut_array(cell, tech.VIA3, (x, y, x + side, y + side), tech.VIA3_1_SIZE,
                      tech.CAPM_VIA3_PITCH - tech.VIA3_1_SIZE, inset, inset)
    return count


def draw_mim_array(cell, side, columns, rows, gap=2000):
    """Draw columns by rows units of the given side from (0, 0).

    gap is the space between neighbouring capm squares. The metal 4 top plate
    stays inside the outer capm edges, and the metal 3 bottom plate reaches
    beyond them.
    """
    check_unit(side)
    for name, count in (("columns", columns), ("rows", rows)):
        if not isinstance(count, int) or count < 1:
            raise LayoutError(f"MIM array {name} must be a whole number of at least 1, not {count!r}")
    if gap < tech.CAPM_2A_SPACING:
        raise LayoutError(f"MIM gap {gap} nm is below capm spacing {tech.CAPM_2A_SPACING} nm")
    on_grid(gap)
    pitch = side + gap
    for column in range(columns):
        for row in range(rows):
            draw_mim_unit(cell, side, column * pitch, row * pitch)
    width = columns * pitch - gap
    height = rows * pitch - gap
    inset = tech.CAPM_MET4_INSET
    top_plate = (inset, inset, width - inset, height - inset)
    box(cell, tech.MET4, *top_plate)
    beyond = tech.CAPM_MET3_BEYOND
    bottom_plate = (-beyond, -beyond, width + beyond, height + beyond)
    box(cell, tech.MET3, *bottom_plate)
    return MimArray(top_plate=top_plate, bottom_plate=bottom_plate,
                    units=columns * rows, side=side)
