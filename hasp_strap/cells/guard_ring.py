"""hs_guard_ring: a closed ring of substrate tap around a box, tied to VSS."""

import math

from hasp_strap import devices, tech

WIDTH = 0.30                    # Activ around one row of contacts
PSD_OVER_ACTIV = tech.PSD_OVER_PACTIV
PITCH = tech.CONT_SIZE + tech.CONT_SPACE
GRID = 0.005

# Metal1 is 0.26 um wide, so that the corner contacts keep their 0.05 um endcap in both directions
METAL_INSET = (WIDTH - tech.CONT_SIZE - 2 * tech.M1_ENDCAP_CONT) / 2

CELL_MARGIN = 0.105             # half an Activ space to the cell's edge


def frame(layout, cell, name, outer, inner):
    left, bottom, right, top = outer
    in_left, in_bottom, in_right, in_top = inner
    devices.box(layout, cell, name, left, bottom, right, in_bottom)
    devices.box(layout, cell, name, left, in_top, right, top)
    devices.box(layout, cell, name, left, in_bottom, in_left, in_top)
    devices.box(layout, cell, name, in_right, in_bottom, right, in_top)


def grow(box, by):
    left, bottom, right, top = box
    return round(left - by, 3), round(bottom - by, 3), round(right + by, 3), round(top + by, 3)


def positions(start, end):
    """Contact centres from start to end inclusive, on the grid and no closer than PITCH."""
    length = end - start
    count = math.floor(length / PITCH + 1e-9) + 1
    if count < 2:
        raise ValueError(f"a ring side of {length:.3f} um is shorter than one contact pitch")
    while True:
        step = length / (count - 1)
        centres = [round(round((start + index * step) / GRID) * GRID, 3) for index in range(count)]
        if all(b - a >= PITCH - 1e-9 for a, b in zip(centres, centres[1:])):
            return centres
        count -= 1


def contacts(layout, cell, centreline):
    left, bottom, right, top = centreline
    half = tech.CONT_SIZE / 2
    row = positions(left, right)
    column = positions(bottom, top)[1:-1]
    centres = [(x, y) for y in (bottom, top) for x in row]
    centres += [(x, y) for x in (left, right) for y in column]
    for x, y in centres:
        devices.box(layout, cell, "Cont", x - half, y - half, x + half, y + half)
    return len(centres)


def ring(layout, cell, box):
    """Ring whose Activ starts at the given box; returns the outer edge of its Activ."""
    outer = grow(box, WIDTH)
    frame(layout, cell, "Activ", outer, box)
    frame(layout, cell, "pSD", grow(outer, PSD_OVER_ACTIV), grow(box, -PSD_OVER_ACTIV))
    frame(layout, cell, "Metal1", grow(outer, -METAL_INSET), grow(box, METAL_INSET))
    contacts(layout, cell, grow(box, WIDTH / 2))
    return outer


def draw(layout, box, width, name="hs_guard_ring"):
    """The ring alone, in a cell of the given width whose bottom edge lies CELL_MARGIN below it."""
    cell = layout.create_cell(name)
    outer = ring(layout, cell, box)
    left, bottom, right, _ = grow(outer, -METAL_INSET)
    devices.pin(layout, cell, "Metal1", "VSS", left, bottom, right,
                bottom + WIDTH - 2 * METAL_INSET)
    devices.box(layout, cell, "prBoundary", 0, outer[1] - CELL_MARGIN, width,
                round(outer[3] + CELL_MARGIN, 3))
    return cell
