"""PMOS in its n-well ring."""

from dataclasses import dataclass

import klayout.db as kdb

from simtah.layout import rings, shapes, tech
from simtah.layout.mos import draw_mos
from simtah.layout.shapes import LayoutError


@dataclass(frozen=True)
class WellExtent:
    """Merged n-well of a cell, area in um2 and perimeter in um."""

    area: float
    perimeter: float


def draw_pmos_in_well(cell, width, length, fingers, dummies=True):
    """Draw a thick-oxide PMOS inside a closed n+ ring in n-well.

    Sizes are in nm, as draw_mos takes them. The ring keeps the kit's tap
    clearance from the diffusion on the sides and rings.DEVICE_MARGIN beyond
    the device's outline above and below, and hvi covers the whole n-well.
    Returns the drawn Mos and the n-well box.
    """
    mos = draw_mos(cell, "p", width, length, fingers, dummies=dummies)

    # Place the ring around the outline
    well = rings.nwell_ring(cell, rings.hole_around(mos.outline))

    # Cover the well with the thick-oxide marker
    shapes.box(cell, tech.HVI, *well)
    return mos, well


def nwell_extent(cell):
    """Return the area and perimeter of the merged n-well of a cell and its children.

    Raises LayoutError when the cell holds no n-well.
    """
    layout = cell.layout()
    index = layout.find_layer(*tech.NWELL)
    region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    if region.is_empty():
        raise LayoutError(f"cell {cell.name} holds no n-well")
    unit = layout.dbu
    return WellExtent(area=region.area() * unit * unit, perimeter=region.perimeter() * unit)


def pmos_well_extent(width, length, fingers, dummies=True):
    """Return the n-well extent of a PMOS drawn in its ring by draw_pmos_in_well."""
    layout = shapes.new_layout()
    cell = layout.create_cell("pmos_in_well")
    draw_pmos_in_well(cell, width, length, fingers, dummies=dummies)
    return nwell_extent(cell)
