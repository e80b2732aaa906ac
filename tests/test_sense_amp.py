"""hs_sense_amp and hs_guard_ring against the bitcell column, their schematics and hand figures."""

import re
from pathlib import Path

import pytest

from hasp_strap import tech
from hasp_strap.cells import bitcell, guard_ring, sense_amp
from hasp_strap.checks import guard_ring as ring_check

REPO = Path(__file__).resolve().parents[1]
GDS = REPO / "build" / "gds"


def region(cell, name):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(GDS / f"{cell}.gds"))
    index = layout.layer(*tech.LAYERS[name])
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged(), layout.dbu


def pins(cell, metal):
    """Label text and the centre of its pin box, in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(GDS / f"{cell}.gds"))
    top = layout.top_cell()
    boxes = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[metal + ".pin"])))
    found = {}
    for shape in top.shapes(layout.layer(*tech.LAYERS[metal + ".text"])).each():
        point = db.Point(shape.text.x, shape.text.y)
        box = next(b for b in boxes.each() if b.bbox().contains(point)).bbox().to_dtype(layout.dbu)
        found[shape.text.string] = box
    return found


def test_width_is_the_column_pitch():
    for cell in ("hs_sense_amp", "hs_guard_ring"):
        boundary, dbu = region(cell, "prBoundary")
        assert boundary.bbox().width() * dbu == pytest.approx(bitcell.geometry().width)
    assert sense_amp.WIDTH == pytest.approx(2.67)


def test_bitlines_enter_on_the_bitcell_tracks_and_latch_nodes_leave_below():
    metal2 = pins("hs_sense_amp", "Metal2")
    assert metal2["BL"].center().x == pytest.approx(0.875)
    assert metal2["BLB"].center().x == pytest.approx(2.67 - 0.875)
    assert metal2["BL"].top == metal2["BLB"].top == pytest.approx(sense_amp.HEIGHT)
    assert metal2["SL"].bottom == metal2["SLB"].bottom == 0
    metal3 = pins("hs_sense_amp", "Metal3")
    for name in ("SE", "PCHB"):
        assert (metal3[name].left, metal3[name].right) == pytest.approx((0, 2.67))


def test_height_by_hand():
    # Ring: Activ 0.105 above the edge, 0.30 of ring and 0.21 of pSD.d and pSD.c1 to the strip.
    # Strip: three segments of 0.34 + 0.26 + 0.38 + 0.26 + 0.34 = 1.58, two Activ spaces of 0.21.
    strip = 0.105 + 0.30 + 0.21 + 3 * 1.58 + 2 * 0.21
    assert sense_amp.PAIR_TOP == pytest.approx(strip) == pytest.approx(5.775)

    # Tail: ring and its pSD, pSD.j to the gate, W 1.0; NW.d and NW.c to the isolation row
    tail_top = strip + 0.21 + 0.30 + 0.03 + 0.30 + 1.0
    isolation = tail_top + 0.31 + 0.31
    assert sense_amp.ISOLATION_BOTTOM == pytest.approx(isolation)

    # Each row 0.5, PL contact 0.14 + 0.08 above the isolation row with its 0.05 endcap and
    # M1.b to the cross row; PR contact 0.18 + 0.08 + 0.05 above it, its poly pad 0.15, Gat.b
    # to the 0.13 PCHB bar and Gat.d to the reset row; the pSD of 0.30, pSD.d1, the tie of 0.30
    # and NW.e to the top edge
    cross = isolation + 0.5 + 0.14 + 0.08 + 0.08 + 0.05 + 0.18
    reset = cross + 0.5 + 0.18 + 0.08 + 0.05 + 0.15 + 0.18 + 0.13 + 0.07
    assert sense_amp.CROSS_BOTTOM == pytest.approx(cross)
    assert sense_amp.RESET_BOTTOM == pytest.approx(reset)
    assert sense_amp.HEIGHT == pytest.approx(reset + 0.5 + 0.30 + 0.03 + 0.30 + 0.24)


def test_pair_is_placed_dummy_a_b_b_a_dummy_about_one_centre():
    heads, gates = sense_amp.pair_nets()
    order = [net for _, net in sorted(gates)]
    assert order == ["VSS", "SLB", "SL", "SL", "SLB", "VSS"]

    def centroid(net):
        ys = [y for y, n in gates if n == net]
        return sum(ys) / len(ys)

    middle = (sense_amp.PAIR_BOTTOM + sense_amp.PAIR_TOP) / 2
    assert centroid("SL") == pytest.approx(middle)
    assert centroid("SLB") == pytest.approx(middle)

    # Two drain heads on each latch node, and the dummies' outer heads on TAIL
    assert sum(net == "SL" for _, net in heads) == sum(net == "SLB" for _, net in heads) == 2
    assert [net for _, net in sorted(heads)][0] == [net for _, net in sorted(heads)][-1] == "TAIL"


def test_gate_area_against_the_schematic():
    activ, dbu = region("hs_sense_amp", "Activ")
    poly, _ = region("hs_sense_amp", "GatPoly")
    psd, _ = region("hs_sense_amp", "pSD")
    nmos = (activ & poly) - psd
    pmos = (activ & poly) & psd

    text = (REPO / "cells" / "hs_sense_amp.spice").read_text()
    devices = re.findall(r"^X\S+ .* (sg13_lv_\w+) w=([\d.]+)u l=([\d.]+)u", text, re.M)

    def area(model):
        return sum(float(w) * float(length) for m, w, length in devices if m == model)

    # Pair 2 x 1.0 x 0.26, dummies 2 x 0.5 x 0.26, tail 1.0 x 0.13
    assert area("sg13_lv_nmos") == pytest.approx(0.52 + 0.26 + 0.13)
    assert nmos.area() * dbu ** 2 == pytest.approx(area("sg13_lv_nmos"))
    # Six PMOS of 0.5 x 0.13
    assert area("sg13_lv_pmos") == pytest.approx(6 * 0.065)
    assert pmos.area() * dbu ** 2 == pytest.approx(area("sg13_lv_pmos"))


def test_ring_clears_the_strip_by_hand():
    left, bottom, right, top = sense_amp.ring_box()
    # Gate pad 0.41 beyond the strip, and the bus vias' Metal1 0.375 beyond it with M1.b
    assert sense_amp.PAIR_LEFT - left == pytest.approx(0.53)
    assert right - sense_amp.PAIR_RIGHT == pytest.approx(0.53)
    assert sense_amp.PAIR_BOTTOM - bottom == pytest.approx(0.21)
    assert top - sense_amp.PAIR_TOP == pytest.approx(0.21)


def test_ring_contacts_keep_their_spacing():
    for start, end in ((0.0, 2.16), (0.0, 5.88), (0.0, 0.68), (0.0, 0.34)):
        centres = guard_ring.positions(start, end)
        assert centres[0] == start and centres[-1] == pytest.approx(end)
        steps = [b - a for a, b in zip(centres, centres[1:])]
        assert min(steps) >= tech.CONT_SIZE + tech.CONT_SPACE - 1e-9

    # 1.71 / 5 = 0.342 snaps to steps of 0.34 and 0.345 on the 5 nm grid
    assert guard_ring.positions(0.0, 1.71) == [0.0, 0.34, 0.685, 1.025, 1.37, 1.71]
    with pytest.raises(ValueError, match="shorter than one contact pitch"):
        guard_ring.positions(0.0, 0.335)


def test_guard_ring_check_passes_on_the_drawn_cell():
    result = ring_check.check(GDS / "hs_sense_amp.gds")
    assert result.passed, result.findings
    assert result.devices == 4


def test_lone_ring_has_no_pair():
    with pytest.raises(ring_check.GuardRingError, match="label SL"):
        ring_check.check(GDS / "hs_guard_ring.gds")
