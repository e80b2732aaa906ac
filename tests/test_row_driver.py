"""Floorplan of hs_row_driver against the row pitch."""

import pathlib

import klayout.db as db
import pytest

from hasp_strap import tech
from hasp_strap.cells import bitcell, row_driver

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORD_LINE_Y = bitcell.geometry().strap_y


@pytest.mark.parametrize("pitch", [2.77, 3.20])
def test_boundary_height_is_the_pitch(pitch):
    left, bottom, right, top = row_driver.geometry(pitch, WORD_LINE_Y).boundary
    assert bottom == 0
    assert top == pytest.approx(pitch)


def test_word_line_continues_the_array_line():
    g = row_driver.geometry()
    left, bottom, right, top = g.word_line
    assert (bottom + top) / 2 == pytest.approx(0.525)
    assert top - bottom == pytest.approx(0.30)
    assert right == pytest.approx(g.width)


def test_smallest_pitch_by_hand():
    # VSS line 0.16, M1.b 0.18, NAND NMOS 0.60, M1.b 0.18, low track 0.16, M1.b 0.18, high track
    # 0.16 with a 0.05 endcap above, M1.b 0.18, PMOS 0.50, M1.e 0.22, VDD line 0.16
    assert row_driver.MIN_PITCH == pytest.approx(2.73)
    row_driver.geometry(2.73, WORD_LINE_Y)
    with pytest.raises(ValueError):
        row_driver.geometry(2.72, WORD_LINE_Y)


def test_drawn_cell_matches_its_geometry():
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "hs_row_driver.gds"))
    cell = layout.top_cell()
    g = row_driver.geometry()

    def extent(name):
        box = cell.dbbox_per_layer(layout.layer(*tech.LAYERS[name]))
        return box.left, box.bottom, box.right, box.top

    assert extent("prBoundary") == pytest.approx(g.boundary)
    assert extent("Metal3") == pytest.approx(g.word_line)
