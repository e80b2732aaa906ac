"""hs_wlen_buffer: the WLEN input inverter and its two output branches, WLI and WLW."""

from hasp_strap import devices, tech

WIDTH = 5.34                    # two bitcell column pitches
HEAD = 0.30                     # source or drain Activ beside a gate
RAIL = 0.30
PAD = 0.30                      # poly pad around one contact
TRACK = 0.29                    # Metal1 height of a Via1 pad with its endcaps
PSD_OVERHANG = 0.30             # the pmos PCell's pSD beyond the ends of its Activ
INPUT_PAD_WIDTH = 0.36          # Metal1 under each WLEN via, wide enough for M1.d
TIE_WIDTH = 0.66

# Sizes from cells/hs_wlen_buffer.spice
INPUT_N = 1.0
INPUT_P = 2.0
BRANCH_N = 2.0
BRANCH_P = 4.0
LENGTH = 0.13
FINGERS = 2                     # every device, its drain between the two fingers

# Activ left edges, mirrored about the middle of the cell
ACTIV = FINGERS * devices.FINGER_PITCH + HEAD
INPUT_X = (WIDTH - ACTIV) / 2
ROW_X = INPUT_X - ACTIV - tech.ACTIV_SPACE
WRITE_X = INPUT_X + ACTIV + tech.ACTIV_SPACE

# Heights, bottom up
NMOS_BOTTOM = RAIL + tech.M1_SPACE
NMOS_TOP = NMOS_BOTTOM + BRANCH_N / FINGERS
INPUT_TRACK = NMOS_TOP + tech.M1_SPACE + TRACK / 2
WLN_TRACK = INPUT_TRACK + TRACK / 2 + tech.M1_SPACE + tech.CONT_SIZE / 2
PMOS_BOTTOM = WLN_TRACK + tech.CONT_SIZE / 2 + tech.M1_SPACE
PMOS_TOP = PMOS_BOTTOM + BRANCH_P / FINGERS
VDD_RAIL = PMOS_TOP + tech.M1_SPACE
HEIGHT = round(VDD_RAIL + RAIL, 3)


def place_transistors(layout, cell):
    def put(kind, width, x, y):
        devices.place(cell, devices.mosfet(layout, kind, width, LENGTH, FINGERS), x, y)

    # NMOS tops and PMOS bottoms line up on the gap between the rows
    put("nmos", BRANCH_N, ROW_X, NMOS_BOTTOM)
    put("nmos", INPUT_N, INPUT_X, NMOS_TOP - INPUT_N / FINGERS)
    put("nmos", BRANCH_N, WRITE_X, NMOS_BOTTOM)
    put("pmos", BRANCH_P, ROW_X, PMOS_BOTTOM)
    put("pmos", INPUT_P, INPUT_X, PMOS_BOTTOM)
    put("pmos", BRANCH_P, WRITE_X, PMOS_BOTTOM)


def poly_contact(layout, cell, left, y):
    devices.box(layout, cell, "GatPoly", left, y - PAD / 2, left + PAD, y + PAD / 2)
    half = tech.CONT_SIZE / 2
    inset = tech.POLY_OVER_CONT
    devices.box(layout, cell, "Cont", left + inset, y - half, left + inset + tech.CONT_SIZE,
                y + half)
    return left + PAD / 2


def gate_bar(layout, cell, x, y):
    """Join both fingers of the device at x on poly, centred on y."""
    half = tech.POLY_WIDTH / 2
    devices.box(layout, cell, "GatPoly", devices.gate(x, 0)[0], y - half,
                devices.gate(x, FINGERS - 1)[1], y + half)


def gates(layout, cell):
    """Returns the x of the two WLEN contacts, and of the two WLN contacts, row branch first."""
    for x in (ROW_X, INPUT_X, WRITE_X):
        for index in range(FINGERS):
            left, right = devices.gate(x, index)
            devices.box(layout, cell, "GatPoly", left, NMOS_TOP, right, PMOS_BOTTOM)
        gate_bar(layout, cell, x, INPUT_TRACK if x == INPUT_X else WLN_TRACK)

    # Contact the input on both sides, so that each branch sees the same WLEN pad beside it
    wlen = (poly_contact(layout, cell, devices.gate(INPUT_X, 0)[0] - PAD, INPUT_TRACK),
            poly_contact(layout, cell, devices.gate(INPUT_X, FINGERS - 1)[1], INPUT_TRACK))
    row = poly_contact(layout, cell, devices.gate(ROW_X, FINGERS - 1)[1], WLN_TRACK)
    write = poly_contact(layout, cell, devices.gate(WRITE_X, 0)[0] - PAD, WLN_TRACK)
    return wlen, row, write


def drain_across(layout, cell, x):
    """Metal1 across the gap from the NMOS drain to the PMOS drain of the device at x."""
    left, right = devices.contact_column(x, 1)
    devices.box(layout, cell, "Metal1", left, NMOS_TOP, right, PMOS_BOTTOM)


def internal_node(layout, cell, row, write):
    """WLN: the input drains, on one track to the gate contacts of both branches."""
    drain_across(layout, cell, INPUT_X)
    reach = tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT
    half = tech.CONT_SIZE / 2
    devices.box(layout, cell, "Metal1", row - reach, WLN_TRACK - half, write + reach,
                WLN_TRACK + half)


def outputs(layout, cell):
    """WLI and WLW: drains joined on Metal1, and Metal2 from the PMOS drain to the top edge.

    Returns each output's Metal2 as (name, left, bottom, right, top)."""
    wires = []
    for name, x in (("WLI", ROW_X), ("WLW", WRITE_X)):
        drain_across(layout, cell, x)
        via_x, via_y = devices.contact_centre(x, 1), PMOS_TOP - TRACK / 2
        devices.via(layout, cell, 1, via_x, via_y)
        wire = (via_x - 0.1, via_y - TRACK / 2, via_x + 0.1, HEIGHT)
        devices.box(layout, cell, "Metal2", *wire)
        wires.append((name, *wire))
    return wires


def input_pin(layout, cell, contacts):
    """WLEN: Via1 on both input contacts, joined on Metal2, down the middle to the bottom edge."""
    half = INPUT_PAD_WIDTH / 2
    for x in contacts:
        devices.via(layout, cell, 1, x, INPUT_TRACK)
        devices.box(layout, cell, "Metal1", x - half, INPUT_TRACK - TRACK / 2, x + half,
                    INPUT_TRACK + TRACK / 2)
    top = INPUT_TRACK + TRACK / 2
    devices.box(layout, cell, "Metal2", contacts[0] - 0.1, top - TRACK, contacts[1] + 0.1, top)
    wire = (WIDTH / 2 - 0.1, 0, WIDTH / 2 + 0.1, top)
    devices.box(layout, cell, "Metal2", *wire)
    return ("WLEN", *wire)


def ground(layout, cell):
    devices.box(layout, cell, "Metal1", 0, 0, WIDTH, RAIL)

    for x in (ROW_X, WRITE_X):
        for index in (0, FINGERS):
            left, right = devices.contact_column(x, index)
            devices.box(layout, cell, "Metal1", left, 0, right, NMOS_BOTTOM)

    # Substrate tie under the input NMOS, on one plate with its sources. Keep the tie down on the
    # rail, because pSD.j asks 0.30 um from its pSD to the input NMOS gates.
    tie_length = 0.30
    plate_top = RAIL + tie_length
    devices.place(cell, devices.ptap(layout, TIE_WIDTH, tie_length), (WIDTH - TIE_WIDTH) / 2, RAIL)
    devices.box(layout, cell, "Metal1", devices.contact_column(INPUT_X, 0)[0], 0,
                devices.contact_column(INPUT_X, FINGERS)[1], plate_top)
    input_bottom = NMOS_TOP - INPUT_N / FINGERS
    for index in (0, FINGERS):
        left, right = devices.contact_column(INPUT_X, index)
        devices.box(layout, cell, "Metal1", left, plate_top, right, input_bottom)


def supply(layout, cell):
    devices.box(layout, cell, "Metal1", 0, VDD_RAIL, WIDTH, HEIGHT)

    for x in (ROW_X, WRITE_X):
        for index in (0, FINGERS):
            left, right = devices.contact_column(x, index)
            devices.box(layout, cell, "Metal1", left, PMOS_TOP, right, VDD_RAIL)

    # Well tie above the input PMOS, on one plate with its sources
    input_top = PMOS_BOTTOM + INPUT_P / FINGERS
    tie_half = tech.CONT_SIZE / 2 + tech.ACTIV_OVER_CONT
    tie_y = input_top + PSD_OVERHANG + tech.PSD_TO_NACTIV_NWELL + tie_half
    devices.well_tie(layout, cell, WIDTH / 2, tie_y, TIE_WIDTH, 2)
    plate_bottom = tie_y - tech.CONT_SIZE / 2 - tech.M1_ENDCAP_CONT
    devices.box(layout, cell, "Metal1", devices.contact_column(INPUT_X, 0)[0], plate_bottom,
                devices.contact_column(INPUT_X, FINGERS)[1], VDD_RAIL)
    for index in (0, FINGERS):
        left, right = devices.contact_column(INPUT_X, index)
        devices.box(layout, cell, "Metal1", left, input_top, right, plate_bottom)


def wells(layout, cell):
    devices.box(layout, cell, "NWell", 0, PMOS_BOTTOM - tech.NWELL_OVER_PACTIV, WIDTH, HEIGHT)


def draw(layout, name="hs_wlen_buffer"):
    cell = layout.create_cell(name)
    place_transistors(layout, cell)
    wlen, row, write = gates(layout, cell)
    internal_node(layout, cell, row, write)
    wires = outputs(layout, cell) + [input_pin(layout, cell, wlen)]
    ground(layout, cell)
    supply(layout, cell)
    wells(layout, cell)
    devices.box(layout, cell, "prBoundary", 0, 0, WIDTH, HEIGHT)
    devices.pin(layout, cell, "Metal1", "VSS", 0, 0, WIDTH, RAIL)
    devices.pin(layout, cell, "Metal1", "VDD", 0, VDD_RAIL, WIDTH, HEIGHT)
    for name, left, bottom, right, top in wires:
        devices.pin(layout, cell, "Metal2", name, left, bottom, right, top)
    return cell
