"""Pitch and bounding boxes of the kit's own SRAM bitcell, measured on one of its macros."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from hasp_strap import gds

MACRO = "RM_IHPSG13_1P_64x64_c2_bm_bist.gds"
CELL = "RM_IHPSG13_1P_BITKIT_CELL"
HALF_CELL = "RM_IHPSG13_1P_BITKIT_CELL_SUB"
PAIR = "RM_IHPSG13_1P_BITKIT_CELL_2x1"
ARRAY = "RM_IHPSG13_1P_BITKIT_16x2_SRAM"
DIGITS = 6


class KitCellError(ValueError):
    """The GDS cannot be read, or does not hold the kit's bitcell placed at an even pitch."""


def default_path() -> Path:
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_sram" / "gds" / MACRO


def read_layout(path) -> db.Layout:
    try:
        return gds.read(path)
    except gds.GdsError as exc:
        raise KitCellError(f"{Path(path)}: {exc}") from None


def find_cell(layout: db.Layout, path, name: str) -> db.Cell:
    cell = layout.cell(name)
    if cell is None:
        raise KitCellError(f"{path}: no cell {name}")
    return cell


def origins(path, parent: db.Cell, child: db.Cell) -> list[tuple[int, int]]:
    """Origins in database units of every placement of child in parent, array members included."""
    found = [(trans.disp.x, trans.disp.y)
             for instance in parent.each_inst() if instance.cell_index == child.cell_index()
             for trans in instance.cell_inst.each_cplx_trans()]
    if not found:
        raise KitCellError(f"{path}: {parent.name} holds no {child.name}")
    return found


def pitch(values, what: str, dbu: float) -> int:
    """The step in database units between the distinct values, which must step evenly.

    Placements at y = 0, 1070 and 2140 give 1070, in any order. Those at 0, 1070 and 2141
    are refused, and so is a single value, because it holds no step."""
    distinct = sorted(set(values))
    if len(distinct) < 2:
        raise KitCellError(f"{what} at one place only, a pitch needs two")
    steps = [upper - lower for lower, upper in zip(distinct, distinct[1:])]
    if len(set(steps)) > 1:
        text = ", ".join(f"{step * dbu:g}" for step in steps)
        raise KitCellError(f"{what} step unevenly, by {text} um")
    return steps[0]


def box_figures(path, cell: db.Cell, prefix: str, dbu: float) -> dict[str, float]:
    box = cell.bbox()
    if box.empty():
        raise KitCellError(f"{path}: {cell.name} has no shapes")
    return {f"{prefix}_width_um": round(box.width() * dbu, DIGITS),
            f"{prefix}_height_um": round(box.height() * dbu, DIGITS),
            f"{prefix}_area_um2": round(box.width() * box.height() * dbu * dbu, DIGITS)}


def measure(path) -> dict[str, float]:
    """Pitch of one bit in the kit's array, and the bounding boxes of its cell and half cell.

    The row pitch is the step between the CELL placements in PAIR, which must share one x.
    The column pitch is the step between the x of the PAIR placements in ARRAY.

    Raises KitCellError when the file is missing or is not a readable GDS, lacks one of the
    four cells, or when the placements do not step evenly."""
    layout = read_layout(path)
    cells = {name: find_cell(layout, path, name) for name in (CELL, HALF_CELL, PAIR, ARRAY)}
    dbu = layout.dbu

    # Row pitch
    rows = origins(path, cells[PAIR], cells[CELL])
    columns = sorted({x for x, _ in rows})
    if len(columns) > 1:
        text = ", ".join(f"{x * dbu:g}" for x in columns)
        raise KitCellError(f"{path}: {CELL} sits at x = {text} um in {PAIR}, expected one x")
    pitch_y = pitch([y for _, y in rows], f"{path}: the y of {CELL} in {PAIR}", dbu)

    # Column pitch
    # Take only the x here. The pairs stand mirrored back to back along the column, so their
    # origins step by 3.21 and 1.07 um in turn, and only the row pitch above is even.
    placed = origins(path, cells[ARRAY], cells[PAIR])
    pitch_x = pitch([x for x, _ in placed], f"{path}: the x of {PAIR} in {ARRAY}", dbu)

    # Figures
    figures = {"kit_pitch_x_um": round(pitch_x * dbu, DIGITS),
               "kit_pitch_y_um": round(pitch_y * dbu, DIGITS),
               "kit_pitch_area_um2": round(pitch_x * pitch_y * dbu * dbu, DIGITS)}
    figures.update(box_figures(path, cells[CELL], "kit_cell", dbu))
    figures.update(box_figures(path, cells[HALF_CELL], "kit_half_cell", dbu))
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m hasp_strap.studies.kit_cell",
        description="Pitch and bounding boxes of the kit's SRAM bitcell.")
    parser.add_argument("gds", nargs="?",
                        help=f"GDS of a kit macro, default {MACRO} of the kit under $PDK_ROOT")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds or default_path())
    except KitCellError as exc:
        print(f"kit_cell: error: {exc}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
