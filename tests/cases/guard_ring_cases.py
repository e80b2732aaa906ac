"""Planted layouts of the guard ring check, drawn as plain rectangles into GDS files."""

from pathlib import Path

import klayout.db as db

from hasp_strap import tech
from hasp_strap.tech import LAYERS, VIA_SIZE

CELL = "hs_sense_amp"
DBU = 0.001

CONT = tech.CONT_SIZE
CONT_PITCH = tech.CONT_SIZE + tech.CONT_SPACE
ACTIV_OVER_CONT = tech.ACTIV_OVER_CONT
M1_ENDCAP = tech.M1_ENDCAP_CONT
PSD_OVER_ACTIV = tech.PSD_OVER_PACTIV

RING_WIDTH = 0.30
# Keep the side contacts one Cnt.b clear of the corner contacts
SIDE_CONT_MARGIN = 0.11

GATE_LENGTH = 0.26
FINGER_WIDTH = 0.50
SOURCE_DRAIN = 0.38                # poly to Cont 0.11, Cont 0.16, Cont to poly 0.11
ROW_END = 0.34                     # Activ over Cont 0.07, Cont 0.16, Cont to poly 0.11
GATE_ENDCAP = 0.18
PAD = 0.30
PAD_SPACE = 0.14

# Each case function writes CASE.gds into the folder it is given and returns its path. The pair
# is a row of 0.5 um wide Activ under six 0.26 um gates, a dummy on VSS, SLB, SL, SL, SLB and a
# dummy on VSS, inside a ring of ptap 0.30 um wide with contacts at 0.34 um pitch.
ROW = ("VSS", "SLB", "SL", "SL", "SLB", "VSS")
ABOVE = ("SLB",)
INNER = (-0.40, -0.70, 4.54, 1.20)  # inner edge of the ring, left, bottom, right, top
OUTSIDE_ROW_X = 5.30


def um(value):
    return int(round(value / DBU))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def box(cell, name, left, bottom, right, top):
    layer = cell.layout().layer(*LAYERS[name])
    cell.shapes(layer).insert(db.Box(um(left), um(bottom), um(right), um(top)))


def label(cell, name, text, x, y):
    layer = cell.layout().layer(*LAYERS[name])
    cell.shapes(layer).insert(db.Text(text, db.Trans(um(x), um(y))))


def write(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


# Device row

def gate_left(index, x0=0.0):
    return x0 + ROW_END + index * (GATE_LENGTH + SOURCE_DRAIN)


def gate_box(index, x0=0.0):
    """Gate region of one finger, GatPoly over Activ, as (left, bottom, right, top)."""
    left = gate_left(index, x0)
    return (left, 0.0, left + GATE_LENGTH, FINGER_WIDTH)


def row_right(gates, x0=0.0):
    return gate_left(len(gates) - 1, x0) + GATE_LENGTH + ROW_END


def draw_row(cell, gates=ROW, x0=0.0, text_layer="Metal1.text", last_contacts=True):
    """A row of fingers on one Activ strip, its gates on the nets in gates (None for none).

    Gates on a net of ABOVE are contacted above the strip, the others below. The gates of one
    net share a Metal1 strap with its label, but for VSS, whose dummies each have a pad."""
    right = row_right(gates, x0)
    box(cell, "Activ", x0, 0.0, right, FINGER_WIDTH)

    # Source and drain contacts
    columns = [x0 + ACTIV_OVER_CONT + CONT / 2]
    columns += [gate_left(n, x0) + GATE_LENGTH + SOURCE_DRAIN / 2 for n in range(len(gates))]
    if not last_contacts:
        columns.pop()
    for x in columns:
        y = FINGER_WIDTH / 2
        box(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        box(cell, "Metal1", x - CONT / 2, y - CONT / 2 - M1_ENDCAP, x + CONT / 2,
            y + CONT / 2 + M1_ENDCAP)

    # Gates and their pads
    pad_centres = {}
    for n, net in enumerate(gates):
        if net is None:
            continue
        left = gate_left(n, x0)
        centre = left + GATE_LENGTH / 2
        if net in ABOVE:
            pad_bottom = FINGER_WIDTH + PAD_SPACE
            box(cell, "GatPoly", left, -GATE_ENDCAP, left + GATE_LENGTH, pad_bottom)
        else:
            pad_bottom = -PAD_SPACE - PAD
            box(cell, "GatPoly", left, pad_bottom + PAD, left + GATE_LENGTH,
                FINGER_WIDTH + GATE_ENDCAP)
        box(cell, "GatPoly", centre - PAD / 2, pad_bottom, centre + PAD / 2, pad_bottom + PAD)
        y = pad_bottom + PAD / 2
        box(cell, "Cont", centre - CONT / 2, y - CONT / 2, centre + CONT / 2, y + CONT / 2)
        pad_centres.setdefault(net, []).append((centre, y))

    # Straps and labels
    for net, centres in pad_centres.items():
        groups = [[c] for c in centres] if net == "VSS" else [centres]
        for group in groups:
            left, right = group[0][0] - CONT / 2, group[-1][0] + CONT / 2
            y = group[0][1]
            box(cell, "Metal1", left, y - CONT / 2 - M1_ENDCAP, right, y + CONT / 2 + M1_ENDCAP)
            label(cell, text_layer, net, (left + right) / 2, y)


# Ring

def side_box(side, inner=INNER):
    left, bottom, right, top = inner
    w = RING_WIDTH
    return {
        "bottom": (left - w, bottom - w, right + w, bottom),
        "top": (left - w, top, right + w, top + w),
        "left": (left - w, bottom, left, top),
        "right": (right, bottom, right + w, top),
    }[side]


def _run(side, inner):
    """The side's extent along its length, and its margin for contacts."""
    left, bottom, right, top = side_box(side, inner)
    if side in ("bottom", "top"):
        return left, right, ACTIV_OVER_CONT
    return bottom, top, SIDE_CONT_MARGIN


def ring_contacts(side, inner=INNER):
    """Centres of the side's contacts along its length, centred on the side."""
    start, end, margin = _run(side, inner)
    count = int((end - start - 2 * margin - CONT) / CONT_PITCH + 1e-9) + 1
    first = (start + end) / 2 - (count - 1) * CONT_PITCH / 2
    return [round(first + n * CONT_PITCH, 6) for n in range(count)]


def gap_on_contact(side, width, inner=INNER):
    """A cut of width centred on the middle contact of the side."""
    centres = ring_contacts(side, inner)
    centre = centres[len(centres) // 2]
    return (round(centre - width / 2, 6), round(centre + width / 2, 6))


def gap_between_contacts(side, width, inner=INNER):
    """A cut of width midway between the two middle contacts of the side."""
    centres = ring_contacts(side, inner)
    middle = len(centres) // 2
    centre = (centres[middle - 1] + centres[middle]) / 2
    return (round(centre - width / 2, 6), round(centre + width / 2, 6))


def side_pieces(side, gaps=(), inner=INNER):
    """Activ and Metal1 boxes of the side with the cuts in gaps taken out."""
    left, bottom, right, top = side_box(side, inner)
    start, end, _ = _run(side, inner)
    pieces = []
    for cut_start, cut_end in sorted(gaps):
        pieces.append((start, cut_start))
        start = cut_end
    pieces.append((start, end))
    if side in ("bottom", "top"):
        return [(a, bottom, b, top) for a, b in pieces]
    return [(left, a, right, b) for a, b in pieces]


def draw_ring(cell, gaps=None, net="VSS", inner=INNER, text_layer="Metal1.text"):
    """Ring of ptap with Metal1 over it; gaps maps a side to its cuts through every layer."""
    gaps = gaps or {}
    for side in ("bottom", "top", "left", "right"):
        pieces = side_pieces(side, gaps.get(side, ()), inner)
        for left, bottom, right, top in pieces:
            box(cell, "Activ", left, bottom, right, top)
            box(cell, "Metal1", left, bottom, right, top)
            box(cell, "pSD", left - PSD_OVER_ACTIV, bottom - PSD_OVER_ACTIV,
                right + PSD_OVER_ACTIV, top + PSD_OVER_ACTIV)
        x0, y0, x1, y1 = side_box(side, inner)
        across = (y0 + y1) / 2 if side in ("bottom", "top") else (x0 + x1) / 2
        for along in ring_contacts(side, inner):
            a, b = along - CONT / 2, along + CONT / 2
            if side in ("bottom", "top"):
                cont = (a, across - CONT / 2, b, across + CONT / 2)
                inside = [p for p in pieces if p[0] <= a and b <= p[2]]
            else:
                cont = (across - CONT / 2, a, across + CONT / 2, b)
                inside = [p for p in pieces if p[1] <= a and b <= p[3]]
            if inside:
                box(cell, "Cont", *cont)
    # Labels on both halves, for the cases cut on the left and the right
    if net is not None:
        for side, along in (("bottom", 0.5), ("top", 0.25)):
            left, bottom, right, top = side_box(side, inner)
            label(cell, text_layer, net, left + along * (right - left), (bottom + top) / 2)


def draw(gates=ROW, gaps=None, net="VSS", inner=INNER, ring=True, last_contacts=True):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    draw_row(cell, gates, last_contacts=last_contacts)
    if ring:
        draw_ring(cell, gaps, net, inner)
    return layout, cell


# Cases

def _case(folder, name, **options):
    return write(draw(**options)[0], folder, name)


def closed_ring(folder):
    return _case(folder, "closed_ring")


def gap_one_pitch(folder):
    return _case(folder, "gap_one_pitch", gaps=GAP_ONE_PITCH)


def no_ring(folder):
    return _case(folder, "no_ring", ring=False)


def finger_outside(folder):
    """The right SLB finger drawn as a row of its own to the right of the ring."""
    layout, cell = draw(gates=ROW[:4] + (None,) + ROW[5:])
    draw_row(cell, ("SLB",), x0=OUTSIDE_ROW_X)
    return write(layout, folder, "finger_outside")


def ring_on_other_net(folder):
    return _case(folder, "ring_on_other_net", net="TAIL")


def ring_unlabelled(folder):
    return _case(folder, "ring_unlabelled", net=None)


def gap_ten_nm(folder):
    return _case(folder, "gap_ten_nm", gaps=GAP_TEN_NM)


def finger_inner_edge(offset):
    """Inner edge of a ring whose right side stands offset um right of the last SLB gate."""
    left, bottom, _, top = INNER
    return (left, bottom, round(gate_box(4)[2] + offset, 6), top)


def finger_just_inside(folder):
    """The right dummy left out and the ring's right side 0.01 um from the last SLB gate, over
    the last source and drain."""
    return _case(folder, "finger_just_inside", gates=ROW[:5], inner=finger_inner_edge(0.01),
                 last_contacts=False)


def finger_overlapping(folder):
    """As finger_just_inside, with the ring's right side 0.01 um over the last SLB gate."""
    return _case(folder, "finger_overlapping", gates=ROW[:5], inner=finger_inner_edge(-0.01),
                 last_contacts=False)


def two_gaps_left_wider(folder):
    return _case(folder, "two_gaps_left_wider", gaps=TWO_GAPS_LEFT_WIDER)


def two_gaps_right_wider(folder):
    return _case(folder, "two_gaps_right_wider", gaps=TWO_GAPS_RIGHT_WIDER)


def gap_at_bound(folder):
    return _case(folder, "gap_at_bound", gaps=GAP_AT_BOUND)


def gap_past_bound(folder):
    return _case(folder, "gap_past_bound", gaps=GAP_PAST_BOUND)


def in_subcells(folder):
    """The closed ring with the row in a subcell placed at an offset, its labels on the
    Metal1 drawing layer, and the ring's VSS label on Metal2 over a Via1."""
    layout = new_layout()
    cell = layout.create_cell(CELL)
    row = layout.create_cell("finger_row")
    draw_row(row, text_layer="Metal1")
    dx, dy = ROW_OFFSET
    cell.insert(db.CellInstArray(row.cell_index(), db.Trans(um(dx), um(dy))))
    left, bottom, right, top = INNER
    draw_ring(cell, net=None, inner=(left + dx, bottom + dy, right + dx, top + dy))
    x = left + dx - RING_WIDTH / 2
    y = (bottom + top) / 2 + dy
    half = VIA_SIZE / 2
    box(cell, "Via1", x - half, y - half, x + half, y + half)
    box(cell, "Metal2", x - 0.1, y - 0.5, x + 0.1, y + 0.5)
    label(cell, "Metal2.text", "VSS", x, y + 0.3)
    return write(layout, folder, "in_subcells")


def two_top_cells(folder):
    layout, _ = draw()
    draw_row(layout.create_cell("spare_row"))
    return write(layout, folder, "two_top_cells")


def no_pair_gates(folder):
    """The ring, and the SL and SLB straps without their gates."""
    layout = new_layout()
    cell = layout.create_cell(CELL)
    draw_ring(cell)
    for net, y in (("SLB", 0.79), ("SL", -0.29)):
        box(cell, "Metal1", 1.0, y - 0.13, 3.0, y + 0.13)
        label(cell, "Metal1.text", net, 2.0, y)
    return write(layout, folder, "no_pair_gates")


def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(bytes(range(7, 250, 3)) * 8)
    return path


def truncated(folder):
    whole = closed_ring(folder).read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


GAP_ONE_PITCH = {"top": [gap_on_contact("top", 0.34)]}
GAP_TEN_NM = {"top": [gap_between_contacts("top", 0.01)]}
TWO_GAPS_LEFT_WIDER = {"left": [gap_between_contacts("left", 0.68)],
                       "right": [gap_on_contact("right", 0.34)]}
TWO_GAPS_RIGHT_WIDER = {"left": [gap_on_contact("left", 0.34)],
                        "right": [gap_between_contacts("right", 0.68)]}
GAP_AT_BOUND = {"top": [gap_on_contact("top", 2.0)]}
GAP_PAST_BOUND = {"top": [gap_on_contact("top", 2.01)]}
ROW_OFFSET = (1.0, 2.0)

CASES = [closed_ring, gap_one_pitch, no_ring, finger_outside, ring_on_other_net, ring_unlabelled,
         gap_ten_nm, finger_just_inside, finger_overlapping, two_gaps_left_wider,
         two_gaps_right_wider, gap_at_bound, gap_past_bound, in_subcells, two_top_cells,
         no_pair_gates, garbled, truncated]


def write_all(folder):
    """{case name: path} of every case, written into folder."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {case.__name__: case(folder) for case in CASES}
