"""Floorplan figures of the drawn cells against hand calculations from the layout rules."""

import pathlib

import pytest

from hasp_strap import ground, netlist, tile
from hasp_strap.cells import bitcell, replica, span, strap

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_bitcell_width_by_hand():
    # knee head half 0.15, pull-down gate 0.13 between 0.04 gaps, Q head 0.30,
    # access gate between 0.07 gaps, bitline head 0.30: 1.23 um a half, plus Act.b 0.21
    assert bitcell.geometry(0.13).width == pytest.approx(2 * 1.23 + 0.21)
    assert bitcell.geometry(0.26).width == pytest.approx(2 * 1.36 + 0.21)


def test_bitcell_height_by_hand():
    # ground line 0.16, M1.e 0.22, strap pad 0.29, M1.b 0.18 to the bitline pad 0.005 above
    # the strip: strip at 0.845; strip 0.30; access endcap 0.105, Gat.b 0.18, pad 0.30,
    # Gat.b 0.18, branch 0.13, Gat.d 0.07: PMOS at 2.11; head 0.28, M1.e 0.22, VDD line 0.16
    g = bitcell.geometry(0.13, 0.13)
    assert g.nmos_bottom == pytest.approx(0.845)
    assert g.pmos_bottom == pytest.approx(2.11)
    assert g.height == pytest.approx(2.77)
    assert g.width * g.height == pytest.approx(7.3959)


@pytest.mark.parametrize("access, pullup", [(0.12, 0.13), (0.27, 0.13), (0.13, 0.12), (0.13, 0.27)])
def test_bitcell_sizes_outside_range_fail(access, pullup):
    with pytest.raises(ValueError):
        bitcell.geometry(access, pullup)


def test_strap_width_by_hand():
    # N+ tie 1.0 um, clear of the neighbours' P+ heads (0.15 into the strap) by Act.b 0.21
    assert strap.width() == pytest.approx(1.0 + 2 * 0.36)


def test_layout_resistances_by_hand():
    # one knee contact 17 ohm, stub 0.16 wide from the line top 0.16 to the contact at 0.995
    r_k, r_g = ground.layout_resistances(bitcell.geometry())
    assert r_k == pytest.approx(17.0 + 0.110 * (0.995 - 0.16) / 0.16, rel=1e-6)
    # ground line 2.67 um long, 0.32 um wide where two rows share it
    assert r_g == pytest.approx(0.110 * 2.67 / 0.32, rel=1e-6)


def test_span_floorplan_alternates_mirrors():
    placed, total = span.columns(8, bitcell.geometry())
    kinds = [c.kind for c in placed]
    assert kinds == ["dummy", "strap"] + ["bit"] * 8 + ["strap", "dummy"]
    bits = [c for c in placed if c.kind == "bit"]
    assert [c.mirrored for c in bits] == [True, False] * 4
    assert total == pytest.approx(10 * 2.67 + 2 * 1.72)


def test_span_netlist_counts_and_committed_copy():
    text = netlist.span_netlist()
    lines = text.splitlines()
    assert sum(" hs_bitcell" in line for line in lines) == 16
    assert sum(" hs_dummy" in line for line in lines) == 4
    assert sum(" hs_strap" in line for line in lines) == 4
    assert (ROOT / "cells" / "hs_span8x2.spice").read_text() == text


def test_ground_command_from_layout(capsys):
    ground.main(["--from-layout", "--span", "8", "--icell-ua", "53.9"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    r_eff = 2 * (17.0 + 0.110 * 0.835 / 0.16) + 8 / 2 * 0.110 * 2.67 / 0.32
    assert float(figures["r_eff_ohm"]) == pytest.approx(r_eff, rel=1e-4)
    assert float(figures["v_edge_mv"]) == pytest.approx(53.9e-3 * r_eff, rel=1e-4)


def test_ground_command_refuses_both_sources():
    with pytest.raises(SystemExit):
        ground.main(["--from-layout", "--rk", "17", "--span", "8", "--icell-ua", "53.9"])


def test_tile_floorplan_by_hand():
    g = bitcell.geometry()
    placed, width = tile.columns(16, 8, g)
    kinds = [c.kind for c in placed]
    assert kinds == ["dummy", "strap"] + ["bit"] * 8 + ["strap"] + ["bit"] * 8 + ["strap", "dummy"]
    # 16 bit columns and 2 dummies of 2.67 um, 3 straps of 1.72 um
    assert width == pytest.approx(18 * 2.67 + 3 * 1.72)
    rows, height = tile.rows(16, g)
    assert [r.kind for r in rows] == ["dummy"] + ["bit"] * 16 + ["dummy"]
    assert height == pytest.approx(18 * 2.77)


def test_tile_cell_beside_each_strap_faces_its_neighbour():
    # the mirrored bit column has its A-side pull-down on the right
    placed, _ = tile.columns(16, 8, bitcell.geometry())
    bits = {c.index: c for c in placed if c.kind == "bit"}
    assert [bits[i].mirrored for i in (0, 7, 8, 15)] == [True, False, True, False]


@pytest.mark.parametrize("bits, span", [(16, 7), (16, 0), (12, 8), (4, 8)])
def test_tile_spans_that_do_not_fit_fail(bits, span):
    with pytest.raises(ValueError):
        tile.columns(bits, span, bitcell.geometry())


def test_tile_netlist_counts_and_committed_copy():
    text = netlist.tile_netlist()
    lines = text.splitlines()
    assert sum(line.endswith(" hs_bitcell") for line in lines) == 256
    # dummy rows of 16 bit and 2 dummy columns, and the dummy columns of the 16 rows
    assert sum(line.endswith(" hs_dummy") for line in lines) == 2 * 18 + 2 * 16
    assert sum(line.endswith(" hs_strap") for line in lines) == 3 * 18
    assert "Xbit_r15_c15 BL15 BLB15 WL15 VDD VSS hs_bitcell" in lines
    assert (ROOT / "cells" / "hs_sram16x16.spice").read_text() == text


def test_replica_floorplan_by_hand():
    g = bitcell.geometry()
    placed, width = tile.replica_columns(g)
    assert [(c.kind, c.mirrored) for c in placed] == [
        ("strap", False), ("replica", True), ("bit", False), ("strap", False)]
    # two straps of 1.72 um and two columns of 2.67 um
    assert width == pytest.approx(2 * 1.72 + 2 * 2.67)
    assert [c.x for c in placed] == pytest.approx([0, 1.72, 4.39, 7.06])


def test_replica_word_line_lands_inside_the_inset_line():
    # the Via3 pad, 0.19 um with 0.05 um endcaps, lies on the replica's Metal3, which stops
    # 0.25 um inside each cell edge
    g = bitcell.geometry()
    replica_column = tile.replica_columns(g)[0][1]
    x = tile.replica_word_line_x(replica_column, g) - replica_column.x
    assert x + 0.095 + 0.05 <= g.width - replica.WORD_LINE_INSET
    assert x - 0.095 - 0.05 > g.width / 2 + 0.1


def test_replica_netlist_counts_and_committed_copy():
    text = netlist.replica_netlist()
    lines = text.splitlines()
    assert sum(line.endswith(" hs_bitcell") for line in lines) == 16
    assert sum(line.endswith(" hs_strap") for line in lines) == 32
    active = [int(line.split()[0][len("Xreplica_r"):]) for line in lines
              if line.endswith(" hs_replica") and " RWL " in line]
    tied = [line for line in lines if line.endswith(" hs_replica") and " RBLB VSS " in line]
    assert active == [0, 2, 5, 8, 10, 12, 15]
    assert len(tied) == 16 - 7
    assert (ROOT / "cells" / "hs_replica2x16.spice").read_text() == text

