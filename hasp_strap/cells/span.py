"""hs_span8x2: one strap span of bitcells between two hs_strap columns, in mirrored rows."""

from hasp_strap import devices, tile
from hasp_strap.cells import bitcell


def columns(span, g):
    """Dummy, strap, span bit columns, strap, dummy, mirrored as in the tile."""
    return tile.columns(span, span, g)


def ports(span, rows):
    names = [f"WL{row}" for row in range(rows)]
    for index in range(span):
        names += [f"BL{index}", f"BLB{index}"]
    names += ["BL_DUMMY_LEFT", "BLB_DUMMY_LEFT", "BL_DUMMY_RIGHT", "BLB_DUMMY_RIGHT", "VDD", "VSS"]
    return names


def label_columns(layout, cell, placed, g, rows):
    y = g.height * rows / 2
    for column in placed:
        if column.kind == "strap":
            tile.label_strap(layout, cell, column, y)
            continue
        if column.kind == "bit":
            names = (f"BL{column.index}", f"BLB{column.index}")
        else:
            side = "LEFT" if column.index == 0 else "RIGHT"
            names = (f"BL_DUMMY_{side}", f"BLB_DUMMY_{side}")
        for name, x in zip(names, tile.bitline_x(column, g)):
            devices.label(layout, cell, "Metal2", name, x, y)


def label_rows(layout, cell, placed_columns, placed_rows, g):
    first_bit = next(c for c in placed_columns if c.kind == "bit")
    for row in placed_rows:
        devices.label(layout, cell, "Metal3", f"WL{row.index}", first_bit.x + 0.2,
                      tile.word_line_y(row, g))


def draw(layout, name="hs_span8x2", span=8, rows=2, access_length=bitcell.ACCESS_LENGTH,
         pullup_length=bitcell.PULLUP_LENGTH):
    cell = layout.create_cell(name)
    children, g = tile.draw_children(layout, access_length, pullup_length)
    placed_columns, total = columns(span, g)
    placed_rows, height = tile.rows(rows, g, dummy_rows=False)
    tile.place_cells(cell, children, placed_columns, placed_rows)
    devices.box(layout, cell, "prBoundary", 0, 0, total, height)
    label_columns(layout, cell, placed_columns, g, rows)
    label_rows(layout, cell, placed_columns, placed_rows, g)
    return cell
