"""Tests of the kit cell study on the kit's GDS and on small layouts written here."""

import re

import klayout.db as db
import pytest

from hasp_strap.studies import kit_cell
from hasp_strap.studies.kit_cell import ARRAY, CELL, HALF_CELL, PAIR, KitCellError, measure


def write_kit_like(path, rows=(0, 1070), row_x=None, columns=(1405, 4215), array=None, omit=(),
                   shapes=True):
    """A GDS with the kit's four cells, the half cell as large as the kit's, placed as given.

    row_x gives the x of each row, 0 by default, and array is (x, step, count) for one arrayed
    placement of the pair in place of columns."""
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(1, 0)
    half = layout.create_cell(HALF_CELL)
    if shapes:
        half.shapes(layer).insert(db.Box(-1555, -995, 205, 995))
    cell = layout.create_cell(CELL)
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.R180, 0, 0)))
    pair = layout.create_cell(PAIR)
    for x, y in zip(row_x or [0] * len(rows), rows):
        pair.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
    top = layout.create_cell(ARRAY)
    if array is None:
        for x in columns:
            top.insert(db.CellInstArray(pair.cell_index(), db.Trans(x, 0)))
    else:
        x, step, count = array
        top.insert(db.CellInstArray(pair.cell_index(), db.Trans(x, 0), db.Vector(step, 0),
                                    db.Vector(0, 0), count, 1))
    for name in omit:
        layout.delete_cell(layout.cell(name).cell_index())
    layout.write(str(path))
    return path


def test_kit_figures():
    figures = measure(kit_cell.default_path())
    lengths = {name: value for name, value in figures.items() if name.endswith("_um")}
    assert lengths == pytest.approx({"kit_pitch_x_um": 2.81, "kit_pitch_y_um": 1.07,
                                     "kit_cell_width_um": 3.11, "kit_cell_height_um": 1.99,
                                     "kit_half_cell_width_um": 1.76,
                                     "kit_half_cell_height_um": 1.99})
    areas = {name: round(value, 2) for name, value in figures.items() if name.endswith("_um2")}
    assert areas == {"kit_pitch_area_um2": 3.01, "kit_cell_area_um2": 6.19,
                     "kit_half_cell_area_um2": 3.50}


def test_kit_pair_height_is_cell_height_and_row_pitch():
    # 1.99 + 1.07 = 3.06 um, because the pair stacks two cells one row pitch apart
    figures = measure(kit_cell.default_path())
    layout = db.Layout()
    layout.read(str(kit_cell.default_path()))
    height = layout.cell(PAIR).dbbox().height()
    assert height == pytest.approx(figures["kit_cell_height_um"] + figures["kit_pitch_y_um"])
    assert height == pytest.approx(3.06)


def test_main_prints_the_kit_figures(capsys):
    assert kit_cell.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["kit_pitch_x_um = 2.81", "kit_pitch_y_um = 1.07",
                         "kit_pitch_area_um2 = 3.0067"]
    assert "kit_half_cell_area_um2 = 3.5024" in lines


@pytest.mark.parametrize("options", [
    {"rows": (0, 1070), "columns": (1405, 4215)},
    {"rows": (1070, 0), "columns": (4215, 1405)},
    {"rows": (0, 2140, 1070), "columns": (1405, 4215, 4215)},
    {"array": (1405, 2810, 3)},
])
def test_placements_in_any_order_give_the_pitch(tmp_path, options):
    figures = measure(write_kit_like(tmp_path / "kit.gds", **options))
    assert (figures["kit_pitch_x_um"], figures["kit_pitch_y_um"]) == pytest.approx((2.81, 1.07))
    assert figures["kit_cell_width_um"] == pytest.approx(3.11)
    assert figures["kit_half_cell_width_um"] == pytest.approx(1.76)


@pytest.mark.parametrize("options, message", [
    ({"omit": (CELL,)}, f"no cell {CELL}"),
    ({"omit": (HALF_CELL,)}, f"no cell {HALF_CELL}"),
    ({"omit": (PAIR,)}, f"no cell {PAIR}"),
    ({"omit": (ARRAY,)}, f"no cell {ARRAY}"),
    ({"rows": ()}, f"{PAIR} holds no {CELL}"),
    ({"columns": ()}, f"{ARRAY} holds no {PAIR}"),
    ({"rows": (0,)}, "at one place only"),
    ({"columns": (1405, 1405)}, "at one place only"),
    ({"rows": (0, 1070, 2141)}, "step unevenly, by 1.07, 1.071 um"),
    ({"rows": (0, 1071, 2141)}, "step unevenly, by 1.071, 1.07 um"),
    ({"columns": (1405, 4215, 7026)}, "step unevenly, by 2.81, 2.811 um"),
    ({"columns": (1405, 4216, 7026)}, "step unevenly, by 2.811, 2.81 um"),
    ({"row_x": (0, 1)}, f"{CELL} sits at x = 0, 0.001 um in {PAIR}, expected one x"),
    ({"shapes": False}, f"{CELL} has no shapes"),
])
def test_missing_cells_and_uneven_placements_fail(tmp_path, capsys, options, message):
    path = write_kit_like(tmp_path / "kit.gds", **options)
    with pytest.raises(KitCellError, match=re.escape(message)):
        measure(path)
    assert kit_cell.main([str(path)]) == 2
    assert capsys.readouterr().err.startswith(f"kit_cell: error: {path}: ")


@pytest.mark.parametrize("name, message", [
    ("missing", "no such file"),
    ("text", "not a GDS file"),
    ("truncated", "the GDS cannot be read"),
])
def test_unreadable_file_fails(tmp_path, capsys, name, message):
    path = tmp_path / f"{name}.gds"
    if name == "text":
        path.write_text("RM_IHPSG13_1P_BITKIT_CELL 3.11 1.99\n")
    elif name == "truncated":
        whole = write_kit_like(tmp_path / "whole.gds").read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(KitCellError, match=re.escape(message)):
        measure(path)
    assert kit_cell.main([str(path)]) == 2
    assert capsys.readouterr().err.startswith(f"kit_cell: error: {path}: {message}")
