"""hs_bitcell: the 6T cell, drawn to tile mirrored about both axes."""

from dataclasses import dataclass

import klayout.db as db

from hasp_strap import devices, tech

# Sizing chosen by the sizing study (doc/bitcell.md)
PULLDOWN_WIDTH = 0.30
PULLDOWN_LENGTH = 0.13
ACCESS_WIDTH = 0.15
ACCESS_LENGTH = 0.13
PULLUP_WIDTH = 0.15
PULLUP_LENGTH = 0.13

# Offsets inside the kit's one-gate nmos and pmos PCells, whose contact heads are 0.3 um square
HEAD = 0.30
GATE_OFFSET_WIDE = 0.34
GATE_OFFSET_NARROW = 0.37
HEAD_GAP_WIDE = 0.04
HEAD_GAP_NARROW = 0.07
ENDCAP_NARROW = 0.105
CONT_IN_HEAD = 0.07
PAD = 0.30                      # poly pad around one contact
SUPPLY = 0.16                   # the cell's half of a shared supply line
KNEE_CONTACTS = 1
KNEE_STUB_WIDTH = tech.CONT_SIZE
STRAP_M1_HALF = 0.145           # half height of the Metal1 pad under Via1


@dataclass(frozen=True)
class Geometry:
    """Coordinates of the cell in um; x on the A side, from the cell's left edge."""

    access_length: float = ACCESS_LENGTH
    pullup_length: float = PULLUP_LENGTH

    @property
    def gate_a(self):
        left = -HEAD / 2 + GATE_OFFSET_WIDE
        return left, max(left + PULLDOWN_LENGTH, -HEAD / 2 + GATE_OFFSET_NARROW + self.pullup_length)

    @property
    def q_head(self):
        left = -HEAD / 2 + GATE_OFFSET_WIDE + PULLDOWN_LENGTH + HEAD_GAP_WIDE
        return left, left + HEAD

    @property
    def q_metal(self):
        left = self.q_head[0] + CONT_IN_HEAD
        return left, left + tech.CONT_SIZE

    @property
    def access_gate(self):
        left = self.q_head[0] + GATE_OFFSET_NARROW
        return left, left + self.access_length

    @property
    def bl_head(self):
        left = self.access_gate[1] + HEAD_GAP_NARROW
        return left, left + HEAD

    @property
    def width(self):
        return round(2 * self.bl_head[1] + tech.ACTIV_SPACE, 3)

    @property
    def pmos_drain_metal(self):
        left = -HEAD / 2 + GATE_OFFSET_NARROW + self.pullup_length + HEAD_GAP_NARROW + CONT_IN_HEAD
        return left, left + tech.CONT_SIZE

    @property
    def bitline_x(self):
        """Centre of the bitline via, pushed from the bitline head towards Q to clear the strap."""
        return self.q_metal[1] + tech.M1_SPACE + tech.M1_OVER_VIA1 + tech.VIA_SIZE / 2

    @property
    def pad_to_q(self):
        """Poly pad that ties gate B to Q, clear of gate A."""
        left = self.gate_a[1] + tech.POLY_SPACE
        return left, left + PAD

    @property
    def strap_y(self):
        return SUPPLY + tech.M1_WIDE_SPACE + STRAP_M1_HALF

    @property
    def nmos_bottom(self):
        bitline_pad_bottom = CONT_IN_HEAD - tech.M1_ENDCAP_VIA1 - tech.M1_OVER_VIA1 - 0.005
        return round(self.strap_y + STRAP_M1_HALF + tech.M1_SPACE - bitline_pad_bottom, 3)

    @property
    def nmos_top(self):
        return self.nmos_bottom + HEAD

    @property
    def branch_low(self):
        """Bottom of the poly branch from gate A to QB, clear of the access endcap."""
        return self.nmos_top + ENDCAP_NARROW + tech.POLY_SPACE

    @property
    def branch_high(self):
        """Bottom of the poly branch from gate B to Q, clear of the QB pad."""
        return self.branch_low + PAD + tech.POLY_SPACE

    @property
    def pmos_bottom(self):
        return round(max(self.branch_high + tech.POLY_WIDTH + tech.POLY_TO_ACTIV,
                         self.nmos_top + tech.NWELL_TO_NACTIV + tech.NWELL_OVER_PACTIV), 3)

    @property
    def height(self):
        return round(self.pmos_bottom + HEAD - 0.02 + tech.M1_WIDE_SPACE + SUPPLY, 3)

    def mirror(self, left, right):
        return self.width - right, self.width - left


def geometry(access_length=ACCESS_LENGTH, pullup_length=PULLUP_LENGTH):
    if not 0.13 <= access_length <= 0.26:
        raise ValueError(f"access length {access_length} um is outside 0.13 to 0.26 um")
    if not 0.13 <= pullup_length <= 0.26:
        raise ValueError(f"pull-up length {pullup_length} um is outside 0.13 to 0.26 um")
    return Geometry(access_length, pullup_length)


class Painter:
    """Boxes drawn on the A side (DA, TA, PA, Q, BL on the left) and mirrored onto the B side."""

    def __init__(self, layout, cell, g):
        self.layout, self.cell, self.g = layout, cell, g

    def one(self, name, left, bottom, right, top):
        devices.box(self.layout, self.cell, name, left, bottom, right, top)

    def both(self, name, left, bottom, right, top):
        self.one(name, left, bottom, right, top)
        mirrored = self.g.mirror(left, right)
        self.one(name, mirrored[0], bottom, mirrored[1], top)

    def place(self, device, x, y):
        devices.place(self.cell, device, x, y)
        devices.place(self.cell, device, self.g.width - x, y, rotation=2, mirror=True)


def place_transistors(layout, paint, g):
    pulldown = devices.mosfet(layout, "nmos", PULLDOWN_WIDTH, PULLDOWN_LENGTH)
    access = devices.mosfet(layout, "nmos", ACCESS_WIDTH, g.access_length)
    pullup = devices.mosfet(layout, "pmos", PULLUP_WIDTH, g.pullup_length)
    paint.place(pulldown, -HEAD / 2, g.nmos_bottom)
    paint.place(access, g.q_head[0], g.nmos_bottom)
    paint.place(pullup, -HEAD / 2, g.pmos_bottom)


def connect_inverter_gates(paint, g):
    paint.both("GatPoly", g.gate_a[0], g.nmos_top + tech.POLY_TO_ACTIV,
               g.gate_a[1], g.pmos_bottom - tech.POLY_TO_ACTIV)


def cross_couple(paint, g, layout, cell):
    low, high = g.branch_low, g.branch_high
    pad_q = g.pad_to_q
    pad_qb = g.mirror(*pad_q)

    # gate A to QB, low branch
    paint.one("GatPoly", g.gate_a[0], low, pad_qb[0], low + tech.POLY_WIDTH)
    paint.one("GatPoly", pad_qb[0], low, pad_qb[1], low + PAD)
    enclosure, cont = tech.POLY_OVER_CONT, tech.CONT_SIZE
    devices.box(layout, cell, "Cont", pad_qb[0] + enclosure, low + enclosure,
                pad_qb[1] - enclosure, low + enclosure + cont)

    # gate B to Q, high branch
    gate_b = g.mirror(*g.gate_a)
    paint.one("GatPoly", pad_q[1], high, gate_b[1], high + tech.POLY_WIDTH)
    pad_top = high + tech.POLY_WIDTH
    paint.one("GatPoly", pad_q[0], pad_top - PAD, pad_q[1], pad_top)
    devices.box(layout, cell, "Cont", pad_q[0] + enclosure, pad_top - enclosure - cont,
                pad_q[1] - enclosure, pad_top - enclosure)

    # storage node metal: NMOS drain, poly pad, PMOS drain
    q, drain = g.q_metal, g.pmos_drain_metal
    strip = g.nmos_bottom + 0.02
    pmos_metal_top = g.pmos_bottom + HEAD - 0.02
    for pad, cont_bottom, mirrored in ((pad_q, pad_top - enclosure - cont, False),
                                       (pad_qb, low + enclosure, True)):
        shapes = [
            (q[0], strip, q[1], cont_bottom + tech.CONT_SIZE + tech.M1_ENDCAP_CONT),
            (q[0], cont_bottom - tech.M1_ENDCAP_CONT, (pad if not mirrored else g.mirror(*pad))[1]
             - enclosure, cont_bottom + tech.CONT_SIZE + tech.M1_ENDCAP_CONT),
            (drain[0], cont_bottom - tech.M1_ENDCAP_CONT, drain[1], pmos_metal_top),
        ]
        for left, bottom, right, top in shapes:
            if mirrored:
                left, right = g.mirror(left, right)
            paint.one("Metal1", left, bottom, right, top)


def word_line(paint, g, layout, cell, dummy, inset=0.0):
    """Poly bar, contact and the Metal3 line, which runs inset from both cell edges."""
    centre, y = g.width / 2, g.strap_y
    bar_top = g.nmos_bottom - ENDCAP_NARROW
    paint.one("GatPoly", g.access_gate[0], bar_top - tech.POLY_WIDTH,
              g.width - g.access_gate[0], bar_top)
    paint.one("GatPoly", centre - PAD / 2, y - PAD / 2, centre + PAD / 2, y + PAD / 2)
    paint.one("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
    paint.one("Metal1", centre - 0.16, y - STRAP_M1_HALF, centre + 0.16, y + STRAP_M1_HALF)
    if dummy:
        paint.one("Metal1", centre - 0.08, 0, centre + 0.08, y)
        return
    devices.via(layout, cell, 1, centre, y)
    paint.one("Metal2", centre - 0.1, y - STRAP_M1_HALF, centre + 0.1, y - STRAP_M1_HALF + 0.73)
    devices.via(layout, cell, 2, centre, y)
    paint.one("Metal3", inset, y - 0.15, g.width - inset, y + 0.15)


def bitlines(paint, g, layout, cell):
    x, y = g.bitline_x, g.nmos_bottom + HEAD / 2
    bl_metal_right = g.bl_head[0] + CONT_IN_HEAD + tech.CONT_SIZE
    half = STRAP_M1_HALF
    paint.both("Metal1", x - tech.VIA_SIZE / 2 - tech.M1_OVER_VIA1, y - half, bl_metal_right, y + half)
    paint.both("Via1", x - tech.VIA_SIZE / 2, y - tech.VIA_SIZE / 2, x + tech.VIA_SIZE / 2,
               y + tech.VIA_SIZE / 2)
    paint.both("Metal2", x - 0.1, 0, x + 0.1, g.height)


def supplies(paint, g):
    edge = KNEE_STUB_WIDTH / 2
    paint.one("Metal1", -edge, 0, g.width + edge, SUPPLY)
    paint.both("Metal1", -edge, 0, edge, g.nmos_bottom + HEAD - 0.02)
    paint.one("Metal1", -edge, g.height - SUPPLY, g.width + edge, g.height)
    paint.both("Metal1", -edge, g.pmos_bottom + 0.02, edge, g.height)


def wells(paint, g):
    nwell_bottom = g.pmos_bottom - tech.NWELL_OVER_PACTIV
    reach = HEAD / 2 + tech.NWELL_OVER_PACTIV
    paint.one("NWell", -reach, nwell_bottom, g.width + reach, g.height)
    implant = HEAD / 2 + tech.PSD_OVER_PACTIV_NWELL
    paint.one("pSD", -implant, g.pmos_bottom - 0.225, g.width + implant, g.height)


def tie_q_low(paint, g):
    q = g.q_metal
    paint.one("Metal1", q[0], 0, q[1], g.nmos_bottom + 0.02)


def tie_qb_high(paint, g):
    drain = g.mirror(*g.pmos_drain_metal)
    paint.one("Metal1", drain[0], g.pmos_bottom + HEAD - 0.02, drain[1], g.height)


def pins(layout, cell, g, names=("BL", "BLB", "WL"), word_x=0.1):
    """Bitlines, the word line unless names has none, supplies, well and substrate."""
    width, height = g.width, g.height
    x = g.bitline_x
    mid = g.pmos_bottom - 0.5
    devices.pin(layout, cell, "Metal2", names[0], x - 0.1, mid - 0.1, x + 0.1, mid + 0.1)
    devices.pin(layout, cell, "Metal2", names[1], width - x - 0.1, mid - 0.1, width - x + 0.1,
                mid + 0.1)
    if len(names) > 2:
        devices.pin(layout, cell, "Metal3", names[2], word_x, g.strap_y - 0.1, word_x + 0.2,
                    g.strap_y + 0.1)
    devices.pin(layout, cell, "Metal1", "VSS", 0.4, 0, 0.6, SUPPLY)
    devices.pin(layout, cell, "Metal1", "VDD", 0.4, height - SUPPLY, 0.6, height)
    well_pin(layout, cell, width / 2, height - 0.1)
    substrate_pin(layout, cell, width / 2, g.nmos_top + 0.2)


def well_pin(layout, cell, x, y):
    """VDD on the NWell: the well is tied by the taps of the level above."""
    devices.box(layout, cell, "NWell.pin", x - 0.05, y - 0.05, x + 0.05, y + 0.05)
    cell.shapes(devices.layer(layout, "NWell.pin")).insert(
        db.Text("VDD", db.Trans(devices.um(x), devices.um(y))))


def substrate_pin(layout, cell, x, y):
    """VSS on the substrate: it is tied by the taps of the level above."""
    devices.box(layout, cell, "Substrate", x - 0.05, y - 0.05, x + 0.05, y + 0.05)
    cell.shapes(devices.layer(layout, "Substrate.text")).insert(
        db.Text("VSS", db.Trans(devices.um(x), devices.um(y))))


def start(layout, name, g):
    """The cell with everything but its word line, storage-node ties and pins."""
    cell = layout.create_cell(name)
    paint = Painter(layout, cell, g)
    place_transistors(layout, paint, g)
    connect_inverter_gates(paint, g)
    cross_couple(paint, g, layout, cell)
    bitlines(paint, g, layout, cell)
    supplies(paint, g)
    wells(paint, g)
    paint.one("prBoundary", 0, 0, g.width, g.height)
    return cell, paint


def draw(layout, name="hs_bitcell", access_length=ACCESS_LENGTH, pullup_length=PULLUP_LENGTH,
         dummy=False):
    g = geometry(access_length, pullup_length)
    cell, paint = start(layout, name, g)
    word_line(paint, g, layout, cell, dummy)
    if dummy:
        tie_q_low(paint, g)
        tie_qb_high(paint, g)
        pins(layout, cell, g, names=("BL", "BLB"))
    else:
        pins(layout, cell, g)
    return cell, g
