"""hs_sram16x16, the strapped array with its dummy ring and power grid, and the small arrays."""

from dataclasses import dataclass

import klayout.db as db

from hasp_strap import devices, tech
from hasp_strap.cells import bitcell, replica, strap

GRID_BAR = 0.80                 # height of the Metal4 VSS and VDD bars
GRID_EDGE = 0.20                # bar to the block edge
STACK_REACH = 1.15              # Metal3 bar each side of a VDD line, clear of the word lines
STACK_OFFSETS = (-0.90, -0.45, 0.45, 0.90)     # Via2 and Via3 cuts, clear of the strap's Via1
WIDE_SPACE = 0.50               # Metal4 line end to the other net's bar

# Replica cells on the replica word line, spread over the column with both ends included
REPLICA_ACTIVE = 7
REPLICA_WORD_LINE_OFFSET = 0.70     # Via3 and the Metal4 replica word line, right of the cell's centre
REPLICA_WORD_LINE_WIDTH = 0.30


@dataclass(frozen=True)
class Column:
    kind: str           # "bit", "dummy", "replica" or "strap"
    x: float
    mirrored: bool
    index: int = -1     # bit column number, or 0 and 1 for the left and right dummy


@dataclass(frozen=True)
class Row:
    kind: str           # "bit" or "dummy"
    y: float            # lower edge
    mirrored: bool      # mirrored about its lower edge, so its ground line is on top
    index: int = -1     # word line number, or 0 and 1 for the bottom and top dummy


def columns(bits, span, g):
    """Dummy, strap, then span bit columns and a strap, repeated, then a dummy.

    Column 0 of each span is mirrored, so the cell beside each strap shares its inner pull-down
    knee with its neighbour. Under All-Low data that knee then carries two cells' current while
    the strap-side knee carries none, which is the edge case of Kato et al., section II-A."""
    if span < 2 or span % 2:
        raise ValueError(f"strap span {span} must be even and at least 2")
    if bits < span or bits % span:
        raise ValueError(f"{bits} bit columns do not divide into spans of {span}")
    cell_width, strap_width = g.width, strap.width()
    placed = [Column("dummy", 0.0, True, 0), Column("strap", cell_width, False)]
    x = cell_width + strap_width
    for index in range(bits):
        placed.append(Column("bit", x, index % 2 == 0, index))
        x += cell_width
        if (index + 1) % span == 0:
            placed.append(Column("strap", x, False))
            x += strap_width
    placed.append(Column("dummy", x, False, 1))
    return placed, round(x + cell_width, 6)


def rows(words, g, dummy_rows=True):
    """Rows alternate in mirror, so two rows share each ground line and each VDD line."""
    kinds = ["dummy"] + ["bit"] * words + ["dummy"] if dummy_rows else ["bit"] * words
    placed = []
    for position, kind in enumerate(kinds):
        if kind == "bit":
            index = position - 1 if dummy_rows else position
        else:
            index = 0 if position == 0 else 1
        placed.append(Row(kind, g.height * position, position % 2 == 1, index))
    return placed, g.height * len(kinds)


def tie_distances(span, g):
    """Largest distance in um from a bit cell's Activ to the nearest tie, counted from the pitches.

    LU.a is measured to the well tie and LU.b to the substrate tie. The farthest heads sit on the
    shared cell edge in the middle of a span, span / 2 cell pitches from a strap, and both ties
    are centred in the strap."""
    reach = span / 2 * g.width
    return {"LU.a": reach + (strap.width() - strap.NTIE_WIDTH) / 2,
            "LU.b": reach + (strap.width() - strap.TAP_LENGTH) / 2}


def place(cell, child, column, row, width, height):
    x = column.x + width if column.mirrored else column.x
    y = row.y + height if row.mirrored else row.y
    rotation, flip = {(False, False): (0, False), (False, True): (0, True),
                      (True, False): (2, True), (True, True): (2, False)}[
                          (column.mirrored, row.mirrored)]
    cell.insert(db.CellInstArray(child.cell_index(),
                                 db.Trans(rotation, flip, devices.um(x), devices.um(y))))


def bitline_x(column, g):
    """x of BL and BLB of a bit or dummy column."""
    left, right = column.x + g.bitline_x, column.x + g.width - g.bitline_x
    return (right, left) if column.mirrored else (left, right)


def word_line_y(row, g):
    return row.y + g.height - g.strap_y if row.mirrored else row.y + g.strap_y


def vdd_lines(placed_rows, g):
    """y of every VDD line, each shared by an unmirrored row and the mirrored row above it."""
    return [row.y + g.height for row in placed_rows if not row.mirrored]


def place_cells(cell, children, placed_columns, placed_rows):
    for row in placed_rows:
        for column in placed_columns:
            kind = column.kind
            if kind in ("bit", "replica") and row.kind == "dummy":
                kind = "dummy"
            child, width, height = children[kind]
            place(cell, child, column, row, width, height)


def run_word_lines(layout, cell, placed_columns, placed_rows, g):
    """Metal3 from the left edge across the straps to the last bit column, pinned at the edge."""
    last = max(c.x for c in placed_columns if c.kind == "bit") + g.width
    for row in placed_rows:
        if row.kind != "bit":
            continue
        y = word_line_y(row, g)
        devices.box(layout, cell, "Metal3", 0, y - 0.15, last, y + 0.15)
        devices.pin(layout, cell, "Metal3", f"WL{row.index}", 0.05, y - 0.15, 0.45, y + 0.15)


def pin_bitlines(layout, cell, placed_columns, g):
    for column in placed_columns:
        if column.kind != "bit":
            continue
        for name, x in zip(("BL", "BLB"), bitline_x(column, g)):
            devices.pin(layout, cell, "Metal2", f"{name}{column.index}", x - 0.1, 0.2, x + 0.1, 0.6)


def tie_dummy_bitlines(layout, cell, placed_columns, placed_rows, g):
    """The dummy columns' bitlines go to the first VDD line through Via1."""
    y = vdd_lines(placed_rows, g)[0]
    for column in placed_columns:
        if column.kind == "dummy":
            for x in bitline_x(column, g):
                devices.via(layout, cell, 1, x, y, vertical_endcap=True)


def power_grid(layout, cell, placed_columns, placed_rows, g, total_width, total_height):
    """Metal4 over every strap's VSS and VDD straps, as two combs.

    VSS lines hang from a bar along the bottom edge and VDD lines from a bar along the top. Via2
    and Via3 drop to the Metal2 straps through a Metal3 bar next to each VDD line, where no word
    line runs."""
    lines = vdd_lines(placed_rows, g)
    vss_bar = (GRID_EDGE, GRID_EDGE + GRID_BAR)
    vdd_bar = (total_height - GRID_EDGE - GRID_BAR, total_height - GRID_EDGE)
    if (lines[-1] + STACK_REACH + WIDE_SPACE > vdd_bar[0]
            or lines[0] - STACK_REACH - WIDE_SPACE < vss_bar[1]):
        raise ValueError("the via stacks reach the power bars")
    half = tech.VIA_SIZE / 2
    for column in placed_columns:
        if column.kind != "strap":
            continue
        for (left, right), net in zip(strap.strap_x(strap.width()), ("VSS", "VDD")):
            left, right = column.x + left, column.x + right
            centre = (left + right) / 2
            for y in lines:
                devices.box(layout, cell, "Metal3", left, y - STACK_REACH, right, y + STACK_REACH)
                for offset in STACK_OFFSETS:
                    for cut in ("Via2", "Via3"):
                        devices.box(layout, cell, cut, centre - half, y + offset - half,
                                    centre + half, y + offset + half)
            if net == "VSS":
                bottom, top = vss_bar[0], lines[-1] + STACK_REACH
            else:
                bottom, top = lines[0] - STACK_REACH, vdd_bar[1]
            devices.box(layout, cell, "Metal4", left, bottom, right, top)
    devices.pin(layout, cell, "Metal4", "VSS", 0, vss_bar[0], total_width, vss_bar[1])
    devices.pin(layout, cell, "Metal4", "VDD", 0, vdd_bar[0], total_width, vdd_bar[1])


def draw_children(layout, access_length, pullup_length, kinds=("bit", "dummy", "strap")):
    """The cells of the given column kinds with their pitches, and the geometry."""
    bit, g = bitcell.draw(layout, "hs_bitcell", access_length, pullup_length)
    children = {"bit": (bit, g.width, g.height)}
    if "dummy" in kinds:
        dummy, _ = bitcell.draw(layout, "hs_dummy", access_length, pullup_length, dummy=True)
        children["dummy"] = (dummy, g.width, g.height)
    if "replica" in kinds:
        replica_cell, _ = replica.draw(layout)
        children["replica"] = (replica_cell, g.width, g.height)
    if "strap" in kinds:
        children["strap"] = (strap.draw(layout, g), strap.width(), g.height)
    return children, g


def draw(layout, name="hs_sram16x16", bits=16, words=16, span=8,
         access_length=bitcell.ACCESS_LENGTH, pullup_length=bitcell.PULLUP_LENGTH):
    cell = layout.create_cell(name)
    children, g = draw_children(layout, access_length, pullup_length)
    placed_columns, total_width = columns(bits, span, g)
    placed_rows, total_height = rows(words, g)
    place_cells(cell, children, placed_columns, placed_rows)
    run_word_lines(layout, cell, placed_columns, placed_rows, g)
    pin_bitlines(layout, cell, placed_columns, g)
    tie_dummy_bitlines(layout, cell, placed_columns, placed_rows, g)
    power_grid(layout, cell, placed_columns, placed_rows, g, total_width, total_height)
    devices.box(layout, cell, "prBoundary", 0, 0, total_width, total_height)
    return cell


def spread(total, count):
    """count indices of range(total), evenly spread and including both ends."""
    if count == 1:
        return [0]
    return sorted({round(k * (total - 1) / (count - 1)) for k in range(count)})


def replica_columns(g):
    """Strap, the replica column, one bit column and a strap.

    The replica column is mirrored, as the first column after a strap is in the tile, so that it
    meets a strap on one side and an unmirrored cell on the other, as it meets the right dummy
    column there."""
    strap_width = strap.width()
    placed = [Column("strap", 0.0, False), Column("replica", strap_width, True),
              Column("bit", strap_width + g.width, False, 0),
              Column("strap", strap_width + 2 * g.width, False)]
    return placed, round(2 * (strap_width + g.width), 6)


def replica_word_line_x(column, g):
    return column.x + g.width / 2 + REPLICA_WORD_LINE_OFFSET


def wire_replica_rows(layout, cell, column, placed_rows, g, active_rows, height):
    """Active rows go up through Via3 to the Metal4 replica word line, the others to VSS.

    An inactive row's word-line contact is tied down to its ground line in Metal1, as in
    hs_dummy."""
    x = replica_word_line_x(column, g)
    centre = column.x + g.width / 2
    half = REPLICA_WORD_LINE_WIDTH / 2
    for row in placed_rows:
        y = word_line_y(row, g)
        if row.index in active_rows:
            devices.via(layout, cell, 3, x, y, vertical_endcap=False)
            continue
        ground = row.y + g.height if row.mirrored else row.y
        devices.box(layout, cell, "Metal1", centre - 0.08, min(ground, y), centre + 0.08,
                    max(ground, y))
    devices.box(layout, cell, "Metal4", x - half, 0, x + half, height)
    devices.pin(layout, cell, "Metal4", "RWL", x - half, height - 0.5, x + half, height - 0.1)


def label_strap(layout, cell, column, y):
    vss, vdd = strap.strap_x(strap.width())
    devices.label(layout, cell, "Metal2", "VSS", column.x + sum(vss) / 2, y)
    devices.label(layout, cell, "Metal2", "VDD", column.x + sum(vdd) / 2, y)


def label_replica_columns(layout, cell, placed_columns, placed_rows, g, height):
    y = height / 2
    for column in placed_columns:
        if column.kind == "strap":
            label_strap(layout, cell, column, y)
            continue
        names = ("RBL", "RBLB") if column.kind == "replica" else ("BL", "BLB")
        for name, x in zip(names, bitline_x(column, g)):
            devices.label(layout, cell, "Metal2", name, x, y)
        if column.kind == "bit":
            for row in placed_rows:
                devices.label(layout, cell, "Metal3", f"WL{row.index}", column.x + 0.3,
                              word_line_y(row, g))


def draw_replica(layout, name="hs_replica2x16", words=16, active=REPLICA_ACTIVE):
    """The replica column between two straps with one bit column beside it, without dummy rows."""
    cell = layout.create_cell(name)
    children, g = draw_children(layout, bitcell.ACCESS_LENGTH, bitcell.PULLUP_LENGTH,
                                kinds=("bit", "replica", "strap"))
    placed_columns, width = replica_columns(g)
    placed_rows, height = rows(words, g, dummy_rows=False)
    place_cells(cell, children, placed_columns, placed_rows)
    replica_column = next(c for c in placed_columns if c.kind == "replica")
    wire_replica_rows(layout, cell, replica_column, placed_rows, g, spread(words, active), height)
    label_replica_columns(layout, cell, placed_columns, placed_rows, g, height)
    devices.box(layout, cell, "prBoundary", 0, 0, width, height)
    return cell
