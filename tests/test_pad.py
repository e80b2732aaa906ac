"""hs_bl_pad against the bitcell column, its schematic and hand figures."""

import re
from pathlib import Path

import pytest

from hasp_strap import tech
from hasp_strap.cells import bitcell, pad

REPO = Path(__file__).resolve().parents[1]
GDS = REPO / "build" / "gds" / "hs_bl_pad.gds"


def region(name):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(GDS))
    index = layout.layer(*tech.LAYERS[name])
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged(), layout.dbu


def test_width_is_the_column_pitch():
    boundary, dbu = region("prBoundary")
    assert pad.WIDTH == bitcell.geometry().width == pytest.approx(2.67)
    assert boundary.bbox().width() * dbu == pytest.approx(2.67)


def test_bitline_lines_up_with_the_bitcell_and_leaves_the_other_track_free():
    pins, dbu = region("Metal2.pin")
    box = pins.bbox().to_dtype(dbu)
    assert box.center().x == pytest.approx(bitcell.geometry().bitline_x) == pytest.approx(0.875)
    assert box.width() == pytest.approx(0.20)
    assert (box.bottom, box.top) == pytest.approx((0, pad.HEIGHT))

    # BLB at 2.67 - 0.875 = 1.795, 0.20 wide, with M2.b 0.21 either side
    metal2, dbu = region("Metal2")
    assert metal2.bbox().to_dtype(dbu).right <= 1.795 - 0.10 - 0.21 + 1e-9


def test_height_by_hand():
    # Activ 0.105 above the edge, 2 x 0.34 heads, 2 gates of 2.3 and 0.38 between: 5.66;
    # NW.d 0.31, NW.e 0.24, the well tie 0.30 and NW.e 0.24 to the top edge
    assert pad.HEIGHT == pytest.approx(0.105 + 5.66 + 0.31 + 0.24 + 0.30 + 0.24)


def test_gate_area_by_hand():
    # two fingers of 2.0 x 2.3 um
    assert pad.gate_area() == pytest.approx(2 * 2.0 * 2.3) == pytest.approx(9.2)
    activ, dbu = region("Activ")
    poly, _ = region("GatPoly")
    assert (activ & poly).area() * dbu ** 2 == pytest.approx(9.2)

    text = (REPO / "cells" / "hs_bl_pad.spice").read_text()
    devices = re.findall(r"^XC\S* .* w=([\d.]+)u l=([\d.]+)u ng=(\d+)", text, re.M)
    assert sum(float(w) * float(length) for w, length, _ in devices) == pytest.approx(9.2)
    assert [int(ng) for _, _, ng in devices] == [pad.FINGERS]
