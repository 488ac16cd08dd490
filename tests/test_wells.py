"""N-well extent tests."""

import pytest

from simtah.layout import shapes, tech, wells
from simtah.layout.shapes import LayoutError


def test_top_plate_switch_well_matches_the_drawing():
    print("measuring the n-well of a 3 um PMOS at L 0.5 um in its ring")
    extent = wells.pmos_well_extent(3000, 500, 1)

    # Outline 2.66 by 4.515 um, plus on each side the ring's hole margin,
    # the 0.29 um tap and the 0.33 um n-well beyond it
    width = 2.66 + 2 * (0.6 + 0.29 + 0.33)
    height = 4.515 + 2 * (0.3 + 0.29 + 0.33)
    assert extent.area == pytest.approx(width * height, abs=1e-6)
    assert extent.perimeter == pytest.approx(2 * (width + height), abs=1e-6)


def test_a_second_finger_widens_the_well_by_one_pitch():
    print("comparing one and two fingers")
    one = wells.pmos_well_extent(3000, 500, 1)
    two = wells.pmos_well_extent(3000, 500, 2)
    pitch = (tech.SD_WIDTH + 500) / 1000
    assert two.area > one.area
    assert two.perimeter == pytest.approx(one.perimeter + 2 * pitch, abs=1e-6)


def test_a_device_that_cannot_be_drawn_fails():
    print("rejecting a finger below the least width")
    with pytest.raises(LayoutError, match="below the kit's least"):
        wells.pmos_well_extent(tech.DIFFTAP_2_GATE_WIDTH_HV - 5, 500, 1)


def test_a_cell_with_no_well_fails():
    print("measuring a cell with no n-well")
    layout = shapes.new_layout()
    cell = layout.create_cell("empty")
    shapes.box(cell, tech.MET1, 0, 0, 1000, 1000)
    with pytest.raises(LayoutError, match="holds no n-well"):
        wells.nwell_extent(cell)


def test_overlapping_wells_count_once():
    print("measuring two overlapping n-well boxes")
    layout = shapes.new_layout()
    cell = layout.create_cell("overlap")
    shapes.box(cell, tech.NWELL, 0, 0, 2000, 1000)
    shapes.box(cell, tech.NWELL, 1000, 0, 3000, 1000)
    extent = wells.nwell_extent(cell)
    assert extent.area == pytest.approx(3.0)
    assert extent.perimeter == pytest.approx(8.0)
