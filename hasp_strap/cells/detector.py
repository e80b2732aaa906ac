"""hs_rbl_detect: the replica bitline detector, the sense-enable driver and the DONE buffer."""

from hasp_strap import devices, tech

WIDTH = 5.34                    # two bitcell column pitches
RAIL = 0.30
PAD = 0.30                      # poly pad around one contact
TRACK = 0.29                    # Metal1 height of a Via1 pad with its endcaps
ENDCAP = 0.18                   # Gat.c, drawn by the PCells
PSD_OVERHANG = 0.30             # the pmos PCell's pSD beyond the ends of its Activ

# Sizes from cells/hs_rbl_detect.spice
DETECTOR_N = 0.5
DETECTOR_P = 4.0
GATE_N = 2.0
GATE_P = 1.0
DRIVER_N = 5.0
DRIVER_N_FINGERS = 5
DRIVER_P = 14.0
DRIVER_P_FINGERS = 5
BUFFER1_N = 0.3
BUFFER1_P = 0.6
BUFFER2_N = 1.0
BUFFER2_P = 2.0
LENGTH = 0.13

# Column origins of the strip, and of the driver halves
DETECTOR_X = tech.NWELL_OVER_PACTIV
BUFFER1_X = DETECTOR_X + 2 * devices.FINGER_PITCH
BUFFER2_X = BUFFER1_X + 2 * devices.FINGER_PITCH
NAND_X = BUFFER2_X + 2 * devices.FINGER_PITCH
DRIVER_N_X = DETECTOR_X
DRIVER_P_X = BUFFER1_X

# Heights, bottom up
DRIVER_N_Y = RAIL + 0.20
VSS_STRAP = DRIVER_N_Y + DRIVER_N / DRIVER_N_FINGERS + tech.M1_SPACE
STRIP_N_TOP = VSS_STRAP + RAIL + tech.M1_SPACE + BUFFER2_N
LOW_TRACK = STRIP_N_TOP + tech.M1_SPACE + TRACK / 2
HIGH_TRACK = LOW_TRACK + TRACK + tech.M1_SPACE
STRIP_P_Y = HIGH_TRACK + TRACK / 2 + tech.M1_SPACE
DRIVER_P_Y = STRIP_P_Y + BUFFER2_P + ENDCAP + tech.POLY_SPACE + tech.POLY_WIDTH + tech.POLY_TO_ACTIV
VDD_RAIL = DRIVER_P_Y + DRIVER_P / DRIVER_P_FINGERS + tech.M1_SPACE
HEIGHT = round(VDD_RAIL + RAIL, 3)

SEB_VIA_N = STRIP_N_TOP - 0.21
SEB_VIA_P = STRIP_P_Y + 0.50
SE_VIA_N = DRIVER_N_Y + DRIVER_N / DRIVER_N_FINGERS / 2
SE_VIA_P = DRIVER_P_Y + DRIVER_P / DRIVER_P_FINGERS / 2
SE_TRUNK = (5.05, 5.25)


def place_transistors(layout, cell):
    def put(kind, width, x, y, fingers=1):
        devices.place(cell, devices.mosfet(layout, kind, width, LENGTH, fingers), x, y)

    put("nmos", DRIVER_N, DRIVER_N_X, DRIVER_N_Y, DRIVER_N_FINGERS)
    put("nmos", DETECTOR_N, DETECTOR_X, STRIP_N_TOP - DETECTOR_N)
    put("nmos", BUFFER1_N, BUFFER1_X, STRIP_N_TOP - BUFFER1_N)
    put("nmos", BUFFER2_N, BUFFER2_X, STRIP_N_TOP - BUFFER2_N)
    put("nmos", GATE_N, NAND_X, STRIP_N_TOP - GATE_N)
    put("nmos", GATE_N, NAND_X + devices.FINGER_PITCH, STRIP_N_TOP - GATE_N)

    # The NAND pairs overlap by one contact column: GM between the NMOS, SEB between the PMOS
    put("pmos", DETECTOR_P, DETECTOR_X, STRIP_P_Y)
    put("pmos", BUFFER1_P, BUFFER1_X, STRIP_P_Y)
    put("pmos", BUFFER2_P, BUFFER2_X, STRIP_P_Y)
    put("pmos", GATE_P, NAND_X, STRIP_P_Y)
    put("pmos", GATE_P, NAND_X + devices.FINGER_PITCH, STRIP_P_Y)
    put("pmos", DRIVER_P, DRIVER_P_X, DRIVER_P_Y, DRIVER_P_FINGERS)


def poly_contact(layout, cell, left, y):
    devices.box(layout, cell, "GatPoly", left, y - PAD / 2, left + PAD, y + PAD / 2)
    half = tech.CONT_SIZE / 2
    inset = tech.POLY_OVER_CONT
    devices.box(layout, cell, "Cont", left + inset, y - half, left + inset + tech.CONT_SIZE, y + half)


def track(layout, cell, left, right, y):
    devices.box(layout, cell, "Metal1", left, y - TRACK / 2, right, y + TRACK / 2)


def strip_gates(layout, cell):
    """Join each NMOS gate of the strip to its PMOS gate, and contact the inputs."""
    for x in (DETECTOR_X, BUFFER1_X, BUFFER2_X, NAND_X, NAND_X + devices.FINGER_PITCH):
        left, right = devices.gate(x)
        devices.box(layout, cell, "GatPoly", left, STRIP_N_TOP, right, STRIP_P_Y)

    # Pads sit beside the gate, away from the drain column that crosses the gap
    inward = tech.POLY_WIDTH - PAD
    poly_contact(layout, cell, devices.gate(DETECTOR_X)[0] + inward, HIGH_TRACK)
    poly_contact(layout, cell, devices.gate(BUFFER1_X)[0] + inward, LOW_TRACK)
    poly_contact(layout, cell, devices.gate(BUFFER2_X)[0] + inward, HIGH_TRACK)
    poly_contact(layout, cell, devices.gate(NAND_X)[0], LOW_TRACK)
    poly_contact(layout, cell, devices.gate(NAND_X + devices.FINGER_PITCH)[0], HIGH_TRACK)


def detector_output(layout, cell):
    """DET: the detector drains, and one low track to the first buffer and the NAND."""
    drain = devices.contact_column(DETECTOR_X, 1)
    devices.box(layout, cell, "Metal1", drain[0], STRIP_N_TOP, drain[1], STRIP_P_Y)
    nand_contact = devices.gate(NAND_X)[0] + tech.POLY_OVER_CONT + tech.CONT_SIZE
    track(layout, cell, drain[0], nand_contact, LOW_TRACK)


def buffer_outputs(layout, cell):
    # DETB: first buffer drains on Metal2, down to the second buffer's gate on the high track
    x = devices.contact_centre(BUFFER1_X, 1)
    low = STRIP_N_TOP - BUFFER1_N
    devices.box(layout, cell, "Metal1", x - 0.105, low - 0.26, x + 0.105, STRIP_N_TOP - 0.005)
    for y in (low + BUFFER1_N / 2, HIGH_TRACK, STRIP_P_Y + BUFFER1_P / 2):
        devices.via(layout, cell, 1, x, y)
    devices.box(layout, cell, "Metal2", x - 0.1, low + BUFFER1_N / 2, x + 0.1,
                STRIP_P_Y + BUFFER1_P / 2)
    contact_right = devices.gate(BUFFER2_X)[1] - tech.POLY_OVER_CONT
    track(layout, cell, x - 0.105, contact_right, HIGH_TRACK)

    # DONE: second buffer drains on Metal2
    x = devices.contact_centre(BUFFER2_X, 1)
    bottom, top = STRIP_N_TOP - BUFFER2_N + 0.29, STRIP_P_Y + 0.47
    for y in (bottom, top):
        devices.via(layout, cell, 1, x, y)
    devices.box(layout, cell, "Metal2", x - 0.1, bottom - 0.145, x + 0.1, top + 0.145)
    return x, bottom, top


def nand_output(layout, cell):
    """SEB: NMOS drain to the driver NMOS gate bar on Metal1, to the PMOS drain and the driver
    PMOS gate bar on Metal2."""
    n_drain, p_drain = devices.contact_centre(NAND_X, 0), devices.contact_centre(NAND_X, 1)
    devices.via(layout, cell, 1, n_drain, SEB_VIA_N)
    devices.via(layout, cell, 1, p_drain, SEB_VIA_P)
    devices.box(layout, cell, "Metal2", n_drain - 0.1, SEB_VIA_N - 0.145, n_drain + 0.1,
                SEB_VIA_P + 0.145)
    devices.box(layout, cell, "Metal2", n_drain - 0.1, SEB_VIA_P - 0.145, p_drain + 0.1,
                SEB_VIA_P + 0.145)

    # driver NMOS gate bar, contacted past the last finger
    bar_top = DRIVER_N_Y - tech.POLY_TO_ACTIV
    end = DRIVER_N_X + 0.30 + devices.FINGER_PITCH * DRIVER_N_FINGERS
    pad_left = end + tech.POLY_TO_ACTIV
    pad_y = RAIL + tech.M1_SPACE + tech.M1_ENDCAP_CONT + tech.CONT_SIZE / 2
    devices.box(layout, cell, "GatPoly", devices.gate(DRIVER_N_X)[0], bar_top - tech.POLY_WIDTH,
                pad_left + PAD, bar_top)
    devices.box(layout, cell, "GatPoly", pad_left, bar_top - tech.POLY_WIDTH, pad_left + PAD,
                pad_y + PAD / 2)
    devices.box(layout, cell, "Cont", pad_left + 0.07, pad_y - 0.08, pad_left + 0.23, pad_y + 0.08)
    devices.box(layout, cell, "Metal1", pad_left + 0.07, pad_y - 0.13,
                devices.contact_column(NAND_X, 0)[1], STRIP_N_TOP - GATE_N)

    # driver PMOS gate bar, contacted past the last finger
    bar_bottom = DRIVER_P_Y - tech.POLY_TO_ACTIV - tech.POLY_WIDTH
    end = DRIVER_P_X + 0.30 + devices.FINGER_PITCH * DRIVER_P_FINGERS
    pad_left = end + tech.POLY_TO_ACTIV
    pad_y = bar_bottom + tech.POLY_WIDTH / 2
    devices.box(layout, cell, "GatPoly", devices.gate(DRIVER_P_X)[0], bar_bottom, pad_left + PAD,
                bar_bottom + tech.POLY_WIDTH)
    poly_contact(layout, cell, pad_left, pad_y)
    via_x = pad_left + PAD / 2
    devices.box(layout, cell, "Metal1", via_x - 0.105, pad_y - 0.145, via_x + 0.40, pad_y + 0.145)
    devices.via(layout, cell, 1, via_x, pad_y)
    devices.box(layout, cell, "Metal2", p_drain - 0.1, SEB_VIA_P - 0.145, p_drain + 0.1,
                pad_y + 0.145)
    devices.box(layout, cell, "Metal2", p_drain - 0.1, pad_y - 0.145, via_x + 0.1, pad_y + 0.145)


def driver_output(layout, cell):
    """SE: the driver drains strapped on Metal2 and joined by a trunk on the right."""
    for first, fingers, y in ((DRIVER_N_X, DRIVER_N_FINGERS, SE_VIA_N),
                              (DRIVER_P_X, DRIVER_P_FINGERS, SE_VIA_P)):
        drains = [devices.contact_centre(first, index) for index in range(1, fingers + 1, 2)]
        for x in drains:
            devices.via(layout, cell, 1, x, y)
        devices.box(layout, cell, "Metal2", drains[0] - 0.1, y - 0.145, SE_TRUNK[1], y + 0.145)
    devices.box(layout, cell, "Metal2", SE_TRUNK[0], SE_VIA_N - 0.145, SE_TRUNK[1], SE_VIA_P + 0.145)


def ground(layout, cell):
    devices.box(layout, cell, "Metal1", 0, 0, WIDTH, RAIL)

    # driver NMOS sources, on to the strip's sources over a strap
    strap_top = VSS_STRAP + RAIL
    for index in range(0, DRIVER_N_FINGERS + 1, 2):
        left, right = devices.contact_column(DRIVER_N_X, index)
        devices.box(layout, cell, "Metal1", left, 0, right, strap_top)
    devices.box(layout, cell, "Metal1", devices.contact_column(DRIVER_N_X, 0)[0], VSS_STRAP,
                devices.contact_column(DRIVER_N_X, 4)[1], strap_top)
    for x, width in ((DETECTOR_X, DETECTOR_N), (BUFFER1_X, BUFFER1_N), (BUFFER2_X, BUFFER2_N)):
        left, right = devices.contact_column(x, 0)
        devices.box(layout, cell, "Metal1", left, strap_top, right, STRIP_N_TOP - width)

    # NAND source and the substrate tie
    left, right = devices.contact_column(NAND_X, 2)
    devices.box(layout, cell, "Metal1", left, 0, right, STRIP_N_TOP - GATE_N)
    tie_x = NAND_X + 1.03
    devices.place(cell, devices.ptap(layout, 0.7, 0.3), tie_x, RAIL + 0.10)
    devices.box(layout, cell, "Metal1", tie_x, 0, tie_x + 0.7, RAIL + 0.40)


def supply(layout, cell):
    devices.box(layout, cell, "Metal1", 0, VDD_RAIL, WIDTH, HEIGHT)

    # driver PMOS sources, down to the strip's sources
    driver_top = DRIVER_P_Y + DRIVER_P / DRIVER_P_FINGERS
    stops = {0: STRIP_P_Y + BUFFER1_P, 2: STRIP_P_Y + BUFFER2_P, 4: STRIP_P_Y + GATE_P}
    for index, bottom in stops.items():
        left, right = devices.contact_column(DRIVER_P_X, index)
        devices.box(layout, cell, "Metal1", left, bottom, right, DRIVER_P_Y)
        devices.box(layout, cell, "Metal1", left, driver_top, right, VDD_RAIL)

    # second NAND PMOS source, over the SEB column
    strap = STRIP_P_Y + GATE_P + tech.M1_SPACE
    left, right = devices.contact_column(NAND_X, 2)
    devices.box(layout, cell, "Metal1", left, STRIP_P_Y + GATE_P, right, strap + RAIL)
    devices.box(layout, cell, "Metal1", devices.contact_column(NAND_X, 0)[0], strap, right,
                strap + RAIL)

    # detector PMOS source and the NWell tie above it
    left, right = devices.contact_column(DETECTOR_X, 0)
    devices.box(layout, cell, "Metal1", left, STRIP_P_Y + DETECTOR_P, right, VDD_RAIL)
    tie_half = tech.CONT_SIZE / 2 + tech.ACTIV_OVER_CONT
    tie_y = STRIP_P_Y + DETECTOR_P + PSD_OVERHANG + tech.PSD_TO_NACTIV_NWELL + tie_half + 0.07
    tie_x = DETECTOR_X + 0.39
    devices.well_tie(layout, cell, tie_x, tie_y, 0.66, 2)
    devices.box(layout, cell, "Metal1", tie_x - 0.25, tie_y - 0.13, tie_x + 0.25, VDD_RAIL)


def wells(layout, cell):
    devices.box(layout, cell, "NWell", 0, STRIP_P_Y - tech.NWELL_OVER_PACTIV, WIDTH, HEIGHT)


def inputs(layout, cell):
    """RBL from the top edge to the detector gate, PCHB to the NAND's second gate."""
    x = DETECTOR_X + 0.14
    contact_right = devices.gate(DETECTOR_X)[1] - tech.POLY_OVER_CONT
    track(layout, cell, DETECTOR_X, contact_right, HIGH_TRACK)
    devices.via(layout, cell, 1, x, HIGH_TRACK)
    devices.box(layout, cell, "Metal2", x - 0.1, HIGH_TRACK - 0.145, x + 0.1, HEIGHT)
    devices.pin(layout, cell, "Metal2", "RBL", x - 0.1, HEIGHT - 0.6, x + 0.1, HEIGHT)

    left = devices.gate(NAND_X + devices.FINGER_PITCH)[0] + tech.POLY_OVER_CONT
    x = left + 0.31
    track(layout, cell, left, x + 0.15, HIGH_TRACK)
    devices.via(layout, cell, 1, x, HIGH_TRACK)
    devices.pin(layout, cell, "Metal2", "PCHB", x - 0.1, HIGH_TRACK - 0.35, x + 0.1,
                HIGH_TRACK + 0.45)


def draw(layout, name="hs_rbl_detect"):
    cell = layout.create_cell(name)
    place_transistors(layout, cell)
    strip_gates(layout, cell)
    detector_output(layout, cell)
    done_x, done_bottom, done_top = buffer_outputs(layout, cell)
    nand_output(layout, cell)
    driver_output(layout, cell)
    ground(layout, cell)
    supply(layout, cell)
    wells(layout, cell)
    inputs(layout, cell)
    devices.box(layout, cell, "prBoundary", 0, 0, WIDTH, HEIGHT)
    devices.pin(layout, cell, "Metal1", "VSS", 0, 0, WIDTH, RAIL)
    devices.pin(layout, cell, "Metal1", "VDD", 0, VDD_RAIL, WIDTH, HEIGHT)
    devices.pin(layout, cell, "Metal2", "SE", SE_TRUNK[0], SE_VIA_N + 1.0, SE_TRUNK[1],
                SE_VIA_N + 2.0)
    devices.pin(layout, cell, "Metal2", "DONE", done_x - 0.1, done_bottom + 0.4, done_x + 0.1,
                done_bottom + 1.0)
    return cell
