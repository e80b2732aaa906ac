"""hs_span8x2: one strap span of bitcells between two hs_strap columns, in mirrored rows."""

from dataclasses import dataclass

import klayout.db as db

from hasp_strap import devices
from hasp_strap.cells import bitcell, strap


@dataclass(frozen=True)
class Column:
    kind: str           # "bit", "dummy" or "strap"
    x: float
    mirrored: bool
    index: int = -1     # bit column number, or 0 and 1 for the left and right dummy


def columns(span, g):
    """Dummy, strap, span bit columns, strap, dummy; each bitcell mirrored from its neighbour."""
    cell_width, strap_width = g.width, strap.width()
    placed = [Column("dummy", 0.0, True, 0), Column("strap", cell_width, False)]
    x = cell_width + strap_width
    for index in range(span):
        placed.append(Column("bit", x, index % 2 == 1, index))
        x += cell_width
    placed.append(Column("strap", x, False))
    x += strap_width
    placed.append(Column("dummy", x, False, 1))
    return placed, x + cell_width


def ports(span, rows):
    names = [f"WL{row}" for row in range(rows)]
    for index in range(span):
        names += [f"BL{index}", f"BLB{index}"]
    names += ["BL_DUMMY_LEFT", "BLB_DUMMY_LEFT", "BL_DUMMY_RIGHT", "BLB_DUMMY_RIGHT", "VDD", "VSS"]
    return names


def place(cell, child, column, row, g, width):
    """Row r is mirrored about its lower edge when r is odd; a mirrored column about its centre."""
    y = g.height * (row + 1) if row % 2 else g.height * row
    x = column.x + width if column.mirrored else column.x
    if column.mirrored and row % 2:
        transform = db.Trans(2, False, devices.um(x), devices.um(y))
    elif column.mirrored:
        transform = db.Trans(2, True, devices.um(x), devices.um(y))
    elif row % 2:
        transform = db.Trans(0, True, devices.um(x), devices.um(y))
    else:
        transform = db.Trans(0, False, devices.um(x), devices.um(y))
    cell.insert(db.CellInstArray(child.cell_index(), transform))


def label_columns(layout, cell, placed, g, rows):
    y = g.height * rows / 2
    for column in placed:
        if column.kind == "strap":
            vss, vdd = strap.strap_x(strap.width())
            devices.label(layout, cell, "Metal2", "VSS", column.x + sum(vss) / 2, y)
            devices.label(layout, cell, "Metal2", "VDD", column.x + sum(vdd) / 2, y)
            continue
        left = column.x + g.bitline_x
        right = column.x + g.width - g.bitline_x
        if column.mirrored:
            left, right = right, left
        if column.kind == "bit":
            names = (f"BL{column.index}", f"BLB{column.index}")
        else:
            side = "LEFT" if column.index == 0 else "RIGHT"
            names = (f"BL_DUMMY_{side}", f"BLB_DUMMY_{side}")
        devices.label(layout, cell, "Metal2", names[0], left, y)
        devices.label(layout, cell, "Metal2", names[1], right, y)


def label_rows(layout, cell, placed, g, rows):
    first_bit = next(c for c in placed if c.kind == "bit")
    for row in range(rows):
        y = g.height * row + g.strap_y if row % 2 == 0 else g.height * (row + 1) - g.strap_y
        devices.label(layout, cell, "Metal3", f"WL{row}", first_bit.x + 0.2, y)


def draw(layout, name="hs_span8x2", span=8, rows=2, access_length=bitcell.ACCESS_LENGTH,
         pullup_length=bitcell.PULLUP_LENGTH):
    cell = layout.create_cell(name)
    bit, g = bitcell.draw(layout, "hs_bitcell", access_length, pullup_length)
    dummy, _ = bitcell.draw(layout, "hs_dummy", access_length, pullup_length, dummy=True)
    tap_column = strap.draw(layout, g)
    children = {"bit": (bit, g.width), "dummy": (dummy, g.width), "strap": (tap_column, strap.width())}
    placed, total = columns(span, g)
    for row in range(rows):
        for column in placed:
            child, width = children[column.kind]
            place(cell, child, column, row, g, width)
    devices.box(layout, cell, "prBoundary", 0, 0, total, g.height * rows)
    label_columns(layout, cell, placed, g, rows)
    label_rows(layout, cell, placed, g, rows)
    return cell
