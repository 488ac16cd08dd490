"""Hold capacitor cell."""

from simtah.layout import shapes, tech
from simtah.layout.mim import draw_mim_array

NAME = "tah_hold"
PORTS = ["vout", "vss"]
# Four 15.8 um units give 2.0 pF at the kit's 2 fF/um2; sizes in nm
DEFAULTS = {"side": 15800, "columns": 2, "rows": 2, "gap": 2000}


def build(side=DEFAULTS["side"], columns=DEFAULTS["columns"], rows=DEFAULTS["rows"],
          gap=DEFAULTS["gap"]):
    """Return a layout holding the tah_hold cell."""
    layout = shapes.new_layout()
    cell = layout.create_cell(NAME)
    array = draw_mim_array(cell, side, columns, rows, gap)

    # Pins at the lower left, inside each plate
    left, bottom = array.top_plate[0], array.top_plate[1]
    shapes.pin(cell, "met4", (left, bottom, left + 2000, bottom + 2000), "vout")
    left, bottom = array.bottom_plate[0], array.bottom_plate[1]
    beyond = tech.CAPM_MET3_BEYOND
    shapes.pin(cell, "met3", (left, bottom, left + 2000, bottom + beyond - 100), "vss")
    return layout
