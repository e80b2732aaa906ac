"""hs_row_driver: the row decoder NAND3 and the word-line inverter, one per row."""

from dataclasses import dataclass

from hasp_strap import devices, tech
from hasp_strap.cells import bitcell

# Sizes from cells/hs_row_driver.spice
NAND_N = 0.6
NAND_P = 0.5
INVERTER_N = 1.0
INVERTER_N_FINGERS = 2
INVERTER_P = 2.0
INVERTER_P_FINGERS = 4
LENGTH = 0.13

# Offsets inside the kit's nmos and pmos PCells
HEAD = 0.30
GATE_ENDCAP = 0.18
PSD_OVERHANG = 0.30             # the pmos PCell's pSD beyond the ends of its Activ

SUPPLY = bitcell.SUPPLY
PAD = 0.30                      # poly pad around one contact
TIE = 0.42                      # Activ width of the substrate and well ties, for Act.d
TAP_LENGTH = 0.30
WORD_LINE_HALF = 0.15
WORD_LINE_STUB = 0.75           # Metal2 of the word-line via stack, long enough for M2.d

# Columns, left to right: the ties and the WLI contact, the NAND, the inverter
TIE_X = tech.NWELL_OVER_NTIE
NAND_X = TIE_X + TIE + tech.ACTIV_SPACE
INVERTER_X = NAND_X + 3 * devices.FINGER_PITCH + HEAD + tech.ACTIV_SPACE
WIDTH = round(INVERTER_X + INVERTER_P_FINGERS * devices.FINGER_PITCH + HEAD
              + tech.NWELL_OVER_PACTIV, 3)
WLI_X = NAND_X - 0.28              # WLI contact, its Metal1 pad clear of the NAND's VSS column
WLI_PAD = (WLI_X - 0.21, WLI_X + 0.17)  # Metal1 under the WLI via, wide enough for M1.d

# Heights, bottom up; the NMOS drains clear the VSS line, two tracks run between the rows
NMOS_Y = SUPPLY + tech.M1_SPACE
NMOS_TOP = NMOS_Y + NAND_N
INVERTER_N_Y = NMOS_TOP - INVERTER_N / INVERTER_N_FINGERS
LOW_TRACK = NMOS_TOP + tech.M1_SPACE + tech.CONT_SIZE / 2
HIGH_TRACK = LOW_TRACK + tech.CONT_SIZE + tech.M1_SPACE
PMOS_Y = HIGH_TRACK + tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT + tech.M1_SPACE
PMOS_TOP = PMOS_Y + NAND_P
WLI_Y = 0.72                    # WLI contact, clear of the substrate tie's Metal1 below

MIN_PITCH = round(PMOS_TOP + tech.M1_WIDE_SPACE + SUPPLY, 3)
WORD_LINE_RANGE = (round(SUPPLY + tech.M1_SPACE + tech.VIA_SIZE / 2 + tech.M1_ENDCAP_VIA1, 3),
                   round(PMOS_TOP - tech.VIA_SIZE / 2 - tech.M1_ENDCAP_VIA1, 3))


@dataclass(frozen=True)
class Geometry:
    pitch: float
    word_line_y: float

    @property
    def width(self):
        return WIDTH

    @property
    def boundary(self):
        return 0.0, 0.0, WIDTH, self.pitch

    @property
    def word_line_x(self):
        """Centre of the Via1 and Via2 stack on the inverter's NMOS drain column."""
        return devices.contact_centre(INVERTER_X, 1)

    @property
    def word_line(self):
        """The Metal3 line from the via stack to the right edge."""
        left = self.word_line_x - tech.VIA_SIZE / 2 - tech.MN_ENDCAP_VIA
        return (left, self.word_line_y - WORD_LINE_HALF, WIDTH,
                self.word_line_y + WORD_LINE_HALF)

    @property
    def vdd_line(self):
        return self.pitch - SUPPLY

    @property
    def well_tie_y(self):
        return self.pitch - tech.NWELL_OVER_NTIE - TIE / 2


def geometry(pitch=bitcell.geometry().height, word_line_y=bitcell.geometry().strap_y):
    if round(pitch, 3) < MIN_PITCH:
        raise ValueError(f"row pitch {pitch} um is below the driver's smallest, {MIN_PITCH} um")
    lowest, highest = WORD_LINE_RANGE
    if not lowest <= round(word_line_y, 3) <= highest:
        raise ValueError(f"word line at {word_line_y} um is outside {lowest} to {highest} um")
    return Geometry(pitch, word_line_y)


def contact(layout, cell, x, y):
    half = tech.CONT_SIZE / 2
    devices.box(layout, cell, "Cont", x - half, y - half, x + half, y + half)


def poly_contact(layout, cell, left, right, x, y):
    """A poly pad from left to right around a contact at (x, y)."""
    devices.box(layout, cell, "GatPoly", left, y - PAD / 2, right, y + PAD / 2)
    contact(layout, cell, x, y)


def track(layout, cell, left, right, y):
    half = tech.CONT_SIZE / 2
    devices.box(layout, cell, "Metal1", left, y - half, right, y + half)


def place_transistors(layout, cell):
    nand_n = devices.mosfet(layout, "nmos", NAND_N, LENGTH)
    nand_p = devices.mosfet(layout, "pmos", NAND_P, LENGTH)
    for index in range(3):
        x = NAND_X + devices.FINGER_PITCH * index
        devices.place(cell, nand_n, x, NMOS_Y)
        devices.place(cell, nand_p, x, PMOS_Y)
    devices.place(cell, devices.mosfet(layout, "nmos", INVERTER_N, LENGTH, INVERTER_N_FINGERS),
                  INVERTER_X, INVERTER_N_Y)
    devices.place(cell, devices.mosfet(layout, "pmos", INVERTER_P, LENGTH, INVERTER_P_FINGERS),
                  INVERTER_X, PMOS_Y)


def nand_gates(layout, cell):
    """Gate 0 is WLI, gate 1 PB and gate 2 PA, so that WLB sits beside the inverter."""
    bottom, top = NMOS_TOP + GATE_ENDCAP, PMOS_Y - GATE_ENDCAP
    for index in range(3):
        left, right = devices.gate(NAND_X, index)
        devices.box(layout, cell, "GatPoly", left, bottom, right, top)

    # WLI: a branch over the NMOS to a contact left of it
    left, right = devices.gate(NAND_X, 0)
    branch = NMOS_TOP + tech.POLY_TO_ACTIV
    pad_left = WLI_X - PAD / 2
    devices.box(layout, cell, "GatPoly", pad_left, branch, right, branch + tech.POLY_WIDTH)
    devices.box(layout, cell, "GatPoly", pad_left, WLI_Y - PAD / 2, pad_left + PAD,
                branch + tech.POLY_WIDTH)
    contact(layout, cell, WLI_X, WLI_Y)
    devices.via(layout, cell, 1, WLI_X, WLI_Y)
    reach = tech.VIA_SIZE / 2 + tech.M1_ENDCAP_VIA1
    devices.box(layout, cell, "Metal1", WLI_PAD[0], WLI_Y - reach, WLI_PAD[1], WLI_Y + reach)

    # PB on the low track, its pad flush with the gate's right edge to clear the PA pad
    left, right = devices.gate(NAND_X, 1)
    x = right - PAD / 2
    poly_contact(layout, cell, right - PAD, right, x, LOW_TRACK)
    pb_end = x + tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT
    track(layout, cell, 0, pb_end, LOW_TRACK)

    # PA on the high track, its contact pushed left to clear the WLB column by M1.b
    left, right = devices.gate(NAND_X, 2)
    x = devices.contact_column(NAND_X, 3)[0] - tech.M1_SPACE - tech.CONT_SIZE / 2
    poly_contact(layout, cell, right - PAD, right, x, HIGH_TRACK)
    half = tech.CONT_SIZE / 2
    reach = half + tech.M1_ENDCAP_CONT
    devices.box(layout, cell, "Metal1", x - half, HIGH_TRACK - reach, x + half, HIGH_TRACK + reach)
    track(layout, cell, 0, x + half, HIGH_TRACK)


def nand_output(layout, cell):
    """WLB: the NMOS drain straight up to the right PMOS drain, the left PMOS drain over Metal2,
    and the low track to the inverter gate."""
    left, right = devices.contact_column(NAND_X, 3)
    devices.box(layout, cell, "Metal1", left, NMOS_TOP, right, PMOS_Y)
    y = PMOS_Y + NAND_P / 2
    first, last = devices.contact_centre(NAND_X, 1), devices.contact_centre(NAND_X, 3)
    for x in (first, last):
        devices.via(layout, cell, 1, x, y)
    half = tech.VIA_SIZE / 2 + tech.MN_ENDCAP_VIA
    devices.box(layout, cell, "Metal2", first - half, y - tech.VIA_SIZE / 2 - tech.MN_OVER_VIA,
                last + half, y + tech.VIA_SIZE / 2 + tech.MN_OVER_VIA)
    return left


def inverter_gates(layout, cell, wlb_left):
    """The four PMOS gates on a bar along the low track, contacted left of the inverter."""
    for index in range(INVERTER_P_FINGERS):
        left, right = devices.gate(INVERTER_X, index)
        bottom = NMOS_TOP + GATE_ENDCAP if index < INVERTER_N_FINGERS else LOW_TRACK
        devices.box(layout, cell, "GatPoly", left, bottom, right, PMOS_Y - GATE_ENDCAP)
    first = devices.gate(INVERTER_X, 0)
    last = devices.gate(INVERTER_X, INVERTER_P_FINGERS - 1)
    half = tech.POLY_WIDTH / 2
    devices.box(layout, cell, "GatPoly", first[0], LOW_TRACK - half, last[1], LOW_TRACK + half)
    x = devices.contact_centre(INVERTER_X, 0)
    poly_contact(layout, cell, INVERTER_X, first[1], x, LOW_TRACK)
    track(layout, cell, wlb_left, x + tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT, LOW_TRACK)


def inverter_output(layout, cell, g):
    """WL: the NMOS drain straight up to the first PMOS drain, the second PMOS drain across the
    high track, and the via stack to Metal3."""
    left, right = devices.contact_column(INVERTER_X, 1)
    devices.box(layout, cell, "Metal1", left, NMOS_TOP, right, PMOS_Y)
    far = devices.contact_column(INVERTER_X, 3)
    devices.box(layout, cell, "Metal1", far[0], HIGH_TRACK, far[1], PMOS_Y)
    track(layout, cell, left, far[1], HIGH_TRACK)

    x, y = g.word_line_x, g.word_line_y
    devices.via(layout, cell, 1, x, y)
    devices.via(layout, cell, 2, x, y)
    half = tech.VIA_SIZE / 2 + tech.MN_OVER_VIA
    bottom = min(y - tech.VIA_SIZE / 2 - tech.MN_ENDCAP_VIA, PMOS_TOP - WORD_LINE_STUB)
    devices.box(layout, cell, "Metal2", x - half, bottom, x + half, bottom + WORD_LINE_STUB)
    devices.box(layout, cell, "Metal3", *g.word_line)


def ground(layout, cell):
    devices.box(layout, cell, "Metal1", 0, 0, WIDTH, SUPPLY)
    left, right = devices.contact_column(NAND_X, 0)
    devices.box(layout, cell, "Metal1", left, 0, right, NMOS_Y)
    for index in range(0, INVERTER_N_FINGERS + 1, 2):
        left, right = devices.contact_column(INVERTER_X, index)
        devices.box(layout, cell, "Metal1", left, 0, right, INVERTER_N_Y)

    # Substrate tie; its pSD runs to the bottom edge, to merge with the next row's, and to the left
    # edge for pSD.k
    y = tech.ACTIV_SPACE / 2
    devices.place(cell, devices.ptap(layout, TIE, TAP_LENGTH), TIE_X, y)
    devices.box(layout, cell, "pSD", 0, 0, TIE_X + TIE + tech.PSD_OVER_PACTIV,
                y + TAP_LENGTH + tech.PSD_OVER_PACTIV)
    centre = TIE_X + TIE / 2
    devices.box(layout, cell, "Metal1", centre - tech.CONT_SIZE / 2, 0, centre + tech.CONT_SIZE / 2,
                y + TAP_LENGTH / 2)


def supply(layout, cell, g):
    devices.box(layout, cell, "Metal1", 0, g.vdd_line, WIDTH, g.pitch)
    for x, indices in ((NAND_X, (0, 2)), (INVERTER_X, range(0, INVERTER_P_FINGERS + 1, 2))):
        for index in indices:
            left, right = devices.contact_column(x, index)
            devices.box(layout, cell, "Metal1", left, PMOS_TOP, right, g.vdd_line)

    # Well tie at the top left, NW.e inside the cell's own NWell
    x, y = TIE_X + TIE / 2, g.well_tie_y
    devices.well_tie(layout, cell, x, y, TIE, 1)
    half = tech.CONT_SIZE / 2
    devices.box(layout, cell, "Metal1", x - half, y, x + half, g.vdd_line)


def wells(layout, cell, g):
    devices.box(layout, cell, "NWell", 0, PMOS_Y - tech.NWELL_OVER_PACTIV, WIDTH, g.pitch)

    # One pSD over both PMOS rows up to the edge, to avoid a pSD.b gap to the next row's
    right = (INVERTER_X + INVERTER_P_FINGERS * devices.FINGER_PITCH + HEAD
             + tech.PSD_OVER_PACTIV_NWELL)
    devices.box(layout, cell, "pSD", NAND_X - tech.PSD_OVER_PACTIV_NWELL, PMOS_Y - PSD_OVERHANG,
                right, g.pitch)


def wli(layout, cell, g):
    half = tech.VIA_SIZE / 2 + tech.MN_OVER_VIA
    devices.pin(layout, cell, "Metal2", "WLI", WLI_X - half, 0, WLI_X + half, g.pitch)


def pins(layout, cell, g):
    half = tech.CONT_SIZE / 2
    devices.pin(layout, cell, "Metal1", "PA", 0, HIGH_TRACK - half, 0.30, HIGH_TRACK + half)
    devices.pin(layout, cell, "Metal1", "PB", 0, LOW_TRACK - half, 0.30, LOW_TRACK + half)
    left, bottom, right, top = g.word_line
    devices.pin(layout, cell, "Metal3", "WL", right - 0.40, bottom, right, top)
    devices.pin(layout, cell, "Metal1", "VSS", 0, 0, WIDTH, SUPPLY)
    devices.pin(layout, cell, "Metal1", "VDD", 0, g.vdd_line, WIDTH, g.pitch)


def draw(layout, name="hs_row_driver", pitch=bitcell.geometry().height,
         word_line_y=bitcell.geometry().strap_y):
    g = geometry(pitch, word_line_y)
    cell = layout.create_cell(name)
    place_transistors(layout, cell)
    nand_gates(layout, cell)
    wlb_left = nand_output(layout, cell)
    inverter_gates(layout, cell, wlb_left)
    inverter_output(layout, cell, g)
    ground(layout, cell)
    supply(layout, cell, g)
    wells(layout, cell, g)
    wli(layout, cell, g)
    devices.box(layout, cell, "prBoundary", *g.boundary)
    pins(layout, cell, g)
    return cell
