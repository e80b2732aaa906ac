"""hs_sense_amp: the latch sense amplifier of one bit column, one column pitch wide."""

from hasp_strap import devices, tech
from hasp_strap.cells import bitcell, guard_ring

COLUMN = bitcell.geometry()
WIDTH = COLUMN.width
CENTRE = WIDTH / 2
BL_X = COLUMN.bitline_x
BLB_X = WIDTH - BL_X

# Sizes from cells/hs_sense_amp.spice
PAIR_FINGER = 0.5               # each of the pair's two fingers, and each dummy
PAIR_LENGTH = 0.26
TAIL_WIDTH = 1.0
PMOS_WIDTH = 0.5
LENGTH = 0.13

# Offsets inside the kit's nmos and pmos PCells, along the gate length direction
GATE_OFFSET = 0.34
CONT_OFFSET = 0.07
CONT_TO_GATE = 0.11             # Cnt.f
CONT_ON_POLY_TO_ACTIV = 0.14    # Cnt.e
POLY_ENDCAP = 0.18              # Gat.c
PAD = tech.CONT_SIZE + 2 * tech.POLY_OVER_CONT
PSD_OVERHANG = 0.30             # the pmos PCell's pSD beyond the sides of its Activ


def pitch(length):
    return length + 2 * CONT_TO_GATE + tech.CONT_SIZE


def column(x, index, length=LENGTH):
    """Centre of contact column `index` of an unturned PCell whose Activ starts at x."""
    return x + CONT_OFFSET + tech.CONT_SIZE / 2 + index * pitch(length)


# Matched pair: one vertical strip of three Activ segments, the gates across it, placed
# dummy A | B B | A dummy. A is XNL (drain SL, gate SLB) and B is XNR (drain SLB, gate SL).
# The breaks between segments put two drain heads on each device, so that SL and SLB carry
# equal junctions, and the dummies share the outer TAIL heads as in the schematic.
PAIR_PITCH = pitch(PAIR_LENGTH)
SEGMENT = 2 * GATE_OFFSET + 2 * PAIR_LENGTH + (PAIR_PITCH - PAIR_LENGTH)
SEGMENTS = (
    (("TAIL", "TAIL", "SL"), ("VSS", "SLB")),
    (("SLB", "TAIL", "SLB"), ("SL", "SL")),
    (("SL", "TAIL", "TAIL"), ("SLB", "VSS")),
)
PAIR_LEFT = CENTRE - PAIR_FINGER / 2
PAIR_RIGHT = CENTRE + PAIR_FINGER / 2

# Gate contacts sit on a bus beside the strip, one Metal1 space clear of its heads
GATE_GAP = tech.M1_SPACE
LEFT_BUS = (PAIR_LEFT - GATE_GAP - tech.CONT_SIZE, PAIR_LEFT - GATE_GAP)
RIGHT_BUS = (PAIR_RIGHT + GATE_GAP, PAIR_RIGHT + GATE_GAP + tech.CONT_SIZE)
BUS_X = {"SL": sum(LEFT_BUS) / 2, "SLB": sum(RIGHT_BUS) / 2}

# Ring clearance: the gate pads, and the Metal1 around the vias on each bus
RING_SIDE = 0.53
RING_END = tech.PSD_TO_NACTIV + tech.PSD_OVER_PACTIV
PAIR_BOTTOM = guard_ring.CELL_MARGIN + guard_ring.WIDTH + RING_END
PAIR_TOP = PAIR_BOTTOM + 3 * SEGMENT + 2 * tech.ACTIV_SPACE

RAIL = 0.26                     # VSS and VDD Metal1 rails, as tall as the ring's Metal1
STRIPE = 0.20                   # Metal2 and Metal3 lines
PIN = 0.40                      # pin boxes at the top and bottom edges

# Landing pads of the SE and PCHB via stacks, wide enough for M1.d and M2.d
METAL1_LANDING = (0.47, 0.21)
METAL2_LANDING = (0.40, 0.38)

# Tail above the ring, its drain under the TAIL line
PSD_TO_NFET_GATE = 0.30         # pSD.j
TAIL_BOTTOM = PAIR_TOP + RING_END + guard_ring.WIDTH + guard_ring.PSD_OVER_ACTIV + PSD_TO_NFET_GATE
TAIL_TOP = TAIL_BOTTOM + TAIL_WIDTH
TAIL_X = CENTRE - column(0, 1)
TAIL_VIA_Y = (TAIL_BOTTOM + TAIL_TOP) / 2

# PMOS rows, bottom up: isolation on SE, cross-coupled pair, reset on PCHB. The SL and SLB
# heads of every row stand on one column each, and the VDD heads on the middle one.
SL_X = CENTRE - pitch(LENGTH)
SLB_X = CENTRE + pitch(LENGTH)
WELL_BOTTOM = TAIL_TOP + tech.NWELL_TO_NACTIV
ISOLATION_BOTTOM = WELL_BOTTOM + tech.NWELL_OVER_PACTIV
ISOLATION_TOP = ISOLATION_BOTTOM + PMOS_WIDTH
ISOLATION_X = (SL_X - column(0, 1), SLB_X - column(0, 0))
ROW_X = SL_X - column(0, 0)
SE_Y = (TAIL_TOP + ISOLATION_BOTTOM) / 2
SE_BAR = (SE_Y - PAD / 2, SE_Y + PAD / 2)

# The cross-coupled gates are contacted between the rows, PL below its row and PR above
PL_CONTACT_LEFT = SL_X + tech.CONT_SIZE / 2 + tech.M1_SPACE + 0.005
PL_Y = ISOLATION_TOP + CONT_ON_POLY_TO_ACTIV + tech.CONT_SIZE / 2
CROSS_BOTTOM = PL_Y + tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT + tech.M1_SPACE
CROSS_TOP = CROSS_BOTTOM + PMOS_WIDTH
PR_CONTACT_RIGHT = SLB_X - tech.CONT_SIZE / 2 - tech.M1_SPACE - 0.005
PR_Y = CROSS_TOP + tech.M1_SPACE + tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT
PCHB_BAR = (PR_Y + PAD / 2 + tech.POLY_SPACE, PR_Y + PAD / 2 + tech.POLY_SPACE + LENGTH)
RESET_BOTTOM = PCHB_BAR[1] + tech.POLY_TO_ACTIV
RESET_TOP = RESET_BOTTOM + PMOS_WIDTH
PCHB_X = 2.35

# Well tie under the VDD rail
CONTACT_ROW = tech.CONT_SIZE + 2 * tech.ACTIV_OVER_CONT
TIE_Y = RESET_TOP + PSD_OVERHANG + tech.PSD_TO_NACTIV_NWELL + CONTACT_ROW / 2
TIE_CONTACTS = 4
TIE_WIDTH = CONTACT_ROW + (TIE_CONTACTS - 1) * (tech.CONT_SIZE + tech.CONT_SPACE)
HEIGHT = round(TIE_Y + CONTACT_ROW / 2 + tech.NWELL_OVER_NTIE, 3)

# Bitline jogs from the bitcell's tracks to the isolation heads, clear of the SL and SLB vias
VIA_PAD = tech.VIA_SIZE / 2 + tech.MN_ENDCAP_VIA       # half length of a via's Metal2 pad
M2_SPACE = 0.21                                        # M2.b
JOG_BOTTOM = (ISOLATION_BOTTOM + ISOLATION_TOP) / 2 + VIA_PAD + M2_SPACE
BITLINE_HEADS = (column(ISOLATION_X[0], 0), column(ISOLATION_X[1], 1))


def ring_box():
    """Inner edge of the guard ring's Activ."""
    return (round(PAIR_LEFT - RING_SIDE, 3), round(PAIR_BOTTOM - RING_END, 3),
            round(PAIR_RIGHT + RING_SIDE, 3), round(PAIR_TOP + RING_END, 3))


def square(layout, cell, name, x, y, size):
    devices.box(layout, cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def enclose(layout, cell, name, x, y, size, side, endcap, vertical):
    dx, dy = (side, endcap) if vertical else (endcap, side)
    devices.box(layout, cell, name, x - size / 2 - dx, y - size / 2 - dy, x + size / 2 + dx,
                y + size / 2 + dy)


def via1(layout, cell, x, y, vertical=True):
    square(layout, cell, "Via1", x, y, tech.VIA_SIZE)
    enclose(layout, cell, "Metal1", x, y, tech.VIA_SIZE, tech.M1_OVER_VIA1, tech.M1_ENDCAP_VIA1,
            vertical)
    enclose(layout, cell, "Metal2", x, y, tech.VIA_SIZE, tech.MN_OVER_VIA, tech.MN_ENDCAP_VIA, True)


def via2(layout, cell, x, y):
    square(layout, cell, "Via2", x, y, tech.VIA_SIZE)
    enclose(layout, cell, "Metal2", x, y, tech.VIA_SIZE, tech.MN_OVER_VIA, tech.MN_ENDCAP_VIA, True)
    enclose(layout, cell, "Metal3", x, y, tech.VIA_SIZE, tech.MN_OVER_VIA, tech.MN_ENDCAP_VIA,
            False)


def poly_contact(layout, cell, x, y, vertical=True):
    """Poly pad and contact centred on (x, y), with Metal1 endcaps above and below, or beside."""
    square(layout, cell, "GatPoly", x, y, PAD)
    square(layout, cell, "Cont", x, y, tech.CONT_SIZE)
    enclose(layout, cell, "Metal1", x, y, tech.CONT_SIZE, 0, tech.M1_ENDCAP_CONT, vertical)


def segment_bottoms():
    return [PAIR_BOTTOM + index * (SEGMENT + tech.ACTIV_SPACE) for index in range(3)]


def pair_nets():
    """(y, net) of every head and every gate of the strip."""
    heads, gates = [], []
    for bottom, (head_nets, gate_nets) in zip(segment_bottoms(), SEGMENTS):
        heads += [(bottom + CONT_OFFSET + tech.CONT_SIZE / 2 + i * PAIR_PITCH, net)
                  for i, net in enumerate(head_nets)]
        gates += [(bottom + GATE_OFFSET + PAIR_LENGTH / 2 + i * PAIR_PITCH, net)
                  for i, net in enumerate(gate_nets)]
    return heads, gates


def place_pair(layout, cell):
    """Dummy and A share a head in the outer segments; B is one two-finger PCell in the middle."""
    single = devices.mosfet(layout, "nmos", PAIR_FINGER, PAIR_LENGTH)
    double = devices.mosfet(layout, "nmos", 2 * PAIR_FINGER, PAIR_LENGTH, 2)
    first, middle, last = segment_bottoms()
    for y in (first, first + PAIR_PITCH, last, last + PAIR_PITCH):
        devices.place(cell, single, PAIR_RIGHT, y, rotation=1)
    devices.place(cell, double, PAIR_RIGHT, middle, rotation=1)


def wire_pair(layout, cell):
    heads, gates = pair_nets()
    half = tech.CONT_SIZE / 2
    ring_metal = ring_box()[0] - guard_ring.METAL_INSET

    # Gate pads on the buses, dummies on the left with a stub to the ring
    for y, net in gates:
        left = net in ("SL", "VSS")
        x = BUS_X["SL"] if left else BUS_X["SLB"]
        edge = PAIR_LEFT - POLY_ENDCAP if left else PAIR_RIGHT + POLY_ENDCAP
        poly_contact(layout, cell, x, y)
        devices.box(layout, cell, "GatPoly", min(x, edge), y - PAIR_LENGTH / 2, max(x, edge),
                    y + PAIR_LENGTH / 2)
        if net == "VSS":
            devices.box(layout, cell, "Metal1", ring_metal, y - half, x, y + half)

    # Drain heads to their bus and Metal2 line, TAIL heads to the middle line
    for y, net in heads:
        if net == "TAIL":
            via1(layout, cell, CENTRE, y, vertical=False)
            continue
        x = BUS_X[net]
        devices.box(layout, cell, "Metal1", min(x, CENTRE), y - half, max(x, CENTRE), y + half)
        via1(layout, cell, x, y)

    # Both buses span the A gates' pads, so that SL and SLB see the same length of ring
    ends = [y - half for y, n in heads if n in BUS_X] + [y - half - tech.M1_ENDCAP_CONT
                                                         for y, n in gates if n in BUS_X]
    tops = [y + half for y, n in heads if n in BUS_X] + [y + half + tech.M1_ENDCAP_CONT
                                                         for y, n in gates if n in BUS_X]
    for bus in (LEFT_BUS, RIGHT_BUS):
        devices.box(layout, cell, "Metal1", bus[0], min(ends), bus[1], max(tops))
    return min(y for y, net in heads if net == "TAIL")


def place_tail(layout, cell):
    devices.place(cell, devices.mosfet(layout, "nmos", TAIL_WIDTH, LENGTH), TAIL_X, TAIL_BOTTOM)

    # Source down to the ring, drain up to the TAIL line
    ring_top = ring_box()[3] + guard_ring.WIDTH - guard_ring.METAL_INSET
    source = column(TAIL_X, 0)
    half = tech.CONT_SIZE / 2
    devices.box(layout, cell, "Metal1", source - half, ring_top, source + half, TAIL_BOTTOM)
    via1(layout, cell, CENTRE, TAIL_VIA_Y)


def place_pmos(layout, cell):
    pmos = devices.mosfet(layout, "pmos", PMOS_WIDTH, LENGTH)
    for x in ISOLATION_X:
        devices.place(cell, pmos, x, ISOLATION_BOTTOM)
    for y in (CROSS_BOTTOM, RESET_BOTTOM):
        devices.place(cell, pmos, ROW_X, y)
        devices.place(cell, pmos, ROW_X + pitch(LENGTH), y)

    # Fill the pSD between the two rows, which would otherwise leave a notch under pSD.b
    right = column(ROW_X + pitch(LENGTH), 1) + tech.CONT_SIZE / 2 + tech.ACTIV_OVER_CONT
    devices.box(layout, cell, "pSD", ROW_X - tech.PSD_OVER_PACTIV_NWELL, CROSS_TOP,
                right + tech.PSD_OVER_PACTIV_NWELL, RESET_BOTTOM)


def gate_span(x, index=0):
    left = x + GATE_OFFSET + index * pitch(LENGTH)
    return left, left + LENGTH


def select_line(layout, cell, x, y, bottom, top, vertical):
    """Gate contact at (x, y) up through Via1 and Via2 to a Metal3 line across the cell."""
    via1(layout, cell, x, y, vertical)
    via2(layout, cell, x, y)
    for metal, (width, height) in (("Metal1", METAL1_LANDING[::-1] if vertical else METAL1_LANDING),
                                   ("Metal2", METAL2_LANDING)):
        devices.box(layout, cell, metal, x - width / 2, y - height / 2, x + width / 2,
                    y + height / 2)
    devices.box(layout, cell, "Metal3", 0, bottom, WIDTH, top)


def wire_se(layout, cell):
    """SE: one poly bar under both isolation gates, joined by the tail's gate from below."""
    left = gate_span(ISOLATION_X[0])[0]
    right = gate_span(ISOLATION_X[1])[1]
    devices.box(layout, cell, "GatPoly", left, SE_BAR[0], right, SE_BAR[1])
    poly_contact(layout, cell, CENTRE, SE_Y, vertical=False)
    select_line(layout, cell, CENTRE, SE_Y, SE_Y - STRIPE / 2, SE_Y + STRIPE / 2, False)
    return SE_Y - STRIPE / 2, SE_Y + STRIPE / 2


def wire_pchb(layout, cell):
    """PCHB: one poly bar over both reset gates, contacted at both ends to keep SL and SLB alike."""
    y = sum(PCHB_BAR) / 2
    ends = (WIDTH - PCHB_X, PCHB_X)
    devices.box(layout, cell, "GatPoly", ends[0], PCHB_BAR[0], ends[1], PCHB_BAR[1])
    for x in ends:
        poly_contact(layout, cell, x, y)
        select_line(layout, cell, x, y, y - STRIPE / 2, y + STRIPE / 2, True)
    return y - STRIPE / 2, y + STRIPE / 2


def wire_cross(layout, cell):
    """PL's gate to the SLB column below its row, PR's gate to the SL column above its row."""
    half = tech.CONT_SIZE / 2
    pl = gate_span(ROW_X)
    x = PL_CONTACT_LEFT + half
    poly_contact(layout, cell, x, PL_Y)
    devices.box(layout, cell, "GatPoly", pl[0], PL_Y - PAD / 2, pl[1], CROSS_BOTTOM)
    devices.box(layout, cell, "Metal1", x - half, PL_Y - half, SLB_X + half, PL_Y + half)

    pr = gate_span(ROW_X + pitch(LENGTH))
    x = PR_CONTACT_RIGHT - half
    poly_contact(layout, cell, x, PR_Y)
    devices.box(layout, cell, "GatPoly", pr[0], CROSS_TOP, pr[1], PR_Y + PAD / 2)
    devices.box(layout, cell, "Metal1", SL_X - half, PR_Y - half, x + half, PR_Y + half)


def wire_columns(layout, cell):
    """SL and SLB on Metal1 through every PMOS row, Metal2 down to the pair and the bottom edge."""
    half = tech.CONT_SIZE / 2
    middle = (ISOLATION_BOTTOM + ISOLATION_TOP) / 2
    for x in (SL_X, SLB_X):
        devices.box(layout, cell, "Metal1", x - half, ISOLATION_BOTTOM, x + half, RESET_TOP)
        via1(layout, cell, x, middle)
        line = BUS_X["SL"] if x == SL_X else BUS_X["SLB"]
        devices.box(layout, cell, "Metal2", line - STRIPE / 2, 0, line + STRIPE / 2,
                    middle + VIA_PAD)


def wire_bitlines(layout, cell):
    middle = (ISOLATION_BOTTOM + ISOLATION_TOP) / 2
    for head, track in zip(BITLINE_HEADS, (BL_X, BLB_X)):
        via1(layout, cell, head, middle)
        low, high = min(head, track) - STRIPE / 2, max(head, track) + STRIPE / 2
        devices.box(layout, cell, "Metal2", head - STRIPE / 2, middle - VIA_PAD, head + STRIPE / 2,
                    JOG_BOTTOM + STRIPE)
        devices.box(layout, cell, "Metal2", low, JOG_BOTTOM, high, JOG_BOTTOM + STRIPE)
        devices.box(layout, cell, "Metal2", track - STRIPE / 2, JOG_BOTTOM, track + STRIPE / 2,
                    HEIGHT)


def wire_tail_line(layout, cell, lowest):
    devices.box(layout, cell, "Metal2", CENTRE - STRIPE / 2, lowest - VIA_PAD, CENTRE + STRIPE / 2,
                TAIL_VIA_Y + VIA_PAD)


def wire_supply(layout, cell):
    """The cross-coupled row's VDD head joins the reset row's on Metal2, which rises to the rail."""
    half = tech.CONT_SIZE / 2
    cross = (CROSS_BOTTOM + CROSS_TOP) / 2
    reset = (RESET_BOTTOM + RESET_TOP) / 2
    via1(layout, cell, CENTRE, cross)
    via1(layout, cell, CENTRE, reset)
    devices.box(layout, cell, "Metal2", CENTRE - STRIPE / 2, cross - VIA_PAD, CENTRE + STRIPE / 2,
                reset + VIA_PAD)
    rail = TIE_Y - RAIL / 2
    devices.box(layout, cell, "Metal1", CENTRE - half, RESET_TOP, CENTRE + half, rail)
    devices.pin(layout, cell, "Metal1", "VDD", 0, rail, WIDTH, rail + RAIL)
    devices.well_tie(layout, cell, CENTRE, TIE_Y, TIE_WIDTH, TIE_CONTACTS)
    reach = tech.NWELL_OVER_PACTIV
    devices.box(layout, cell, "NWell", ISOLATION_X[0] - reach, WELL_BOTTOM,
                ISOLATION_X[1] + column(0, 1) + tech.CONT_SIZE / 2 + tech.ACTIV_OVER_CONT + reach,
                HEIGHT)


def ground(layout, cell):
    outer = guard_ring.ring(layout, cell, ring_box())
    bottom = outer[1] + guard_ring.METAL_INSET
    devices.pin(layout, cell, "Metal1", "VSS", 0, bottom, WIDTH, bottom + RAIL)


def pins(layout, cell, se, pchb):
    devices.pin(layout, cell, "Metal3", "SE", 0, se[0], WIDTH, se[1])
    devices.pin(layout, cell, "Metal3", "PCHB", 0, pchb[0], WIDTH, pchb[1])
    for name, x in (("BL", BL_X), ("BLB", BLB_X)):
        devices.pin(layout, cell, "Metal2", name, x - STRIPE / 2, HEIGHT - PIN, x + STRIPE / 2,
                    HEIGHT)
    for name in ("SL", "SLB"):
        x = BUS_X[name]
        devices.pin(layout, cell, "Metal2", name, x - STRIPE / 2, 0, x + STRIPE / 2, PIN)


def draw(layout, name="hs_sense_amp"):
    cell = layout.create_cell(name)
    place_pair(layout, cell)
    lowest = wire_pair(layout, cell)
    ground(layout, cell)
    place_tail(layout, cell)
    wire_tail_line(layout, cell, lowest)
    place_pmos(layout, cell)
    se = wire_se(layout, cell)
    pchb = wire_pchb(layout, cell)
    wire_cross(layout, cell)
    wire_columns(layout, cell)
    wire_bitlines(layout, cell)
    wire_supply(layout, cell)
    pins(layout, cell, se, pchb)
    devices.box(layout, cell, "prBoundary", 0, 0, WIDTH, HEIGHT)
    return cell
