"""hs_bl_pad: the gate-capacitor padding of one bitline, one column pitch wide."""

from hasp_strap import devices, tech
from hasp_strap.cells import bitcell

COLUMN = bitcell.geometry()
WIDTH = COLUMN.width
BITLINE_X = COLUMN.bitline_x
RAIL = 0.30
CONTACT_ROW = tech.CONT_SIZE + 2 * tech.ACTIV_OVER_CONT   # Activ around one row of contacts

# Two fingers of 2.0 um, turned so that the gate length runs along the bitline. Four fingers
# of 1.0 um would stack into an Activ of 11.02 um against the 5.66 um of two.
CAPACITOR_WIDTH = 4.0
CAPACITOR_LENGTH = 2.3
FINGERS = 2
FINGER_WIDTH = CAPACITOR_WIDTH / FINGERS

# Offsets inside the kit's nmos PCell, along its Activ
GATE_OFFSET = 0.34
CONT_TO_GATE = 0.11             # Cnt.f
FINGER_PITCH = CAPACITOR_LENGTH + 2 * CONT_TO_GATE + tech.CONT_SIZE
ACTIV_LENGTH = 2 * GATE_OFFSET + FINGERS * FINGER_PITCH - (FINGER_PITCH - CAPACITOR_LENGTH)

# Keep every layer half a spacing inside the left and right edges, because copies of the cell,
# plain or mirrored, abut on both sides. The bottom edge keeps the same margin. The NWell alone
# runs to the left edge. A mirrored neighbour's NWell merges with it, and a plain neighbour's
# substrate tie stays NW.f clear of it because the tie keeps that distance from the right edge.
ACTIV_MARGIN = tech.ACTIV_SPACE / 2
POLY_MARGIN = tech.POLY_SPACE / 2
NWELL_TO_PTAP = 0.24            # NW.f
CONT_ON_POLY_TO_ACTIV = 0.14    # Cnt.e

# Capacitor Activ, with the gate strap on its left
ACTIV_LEFT = POLY_MARGIN + tech.POLY_WIDTH + tech.POLY_TO_ACTIV
ACTIV_RIGHT = ACTIV_LEFT + FINGER_WIDTH
ACTIV_BOTTOM = ACTIV_MARGIN
ACTIV_TOP = ACTIV_BOTTOM + ACTIV_LENGTH
SPINE = 0.30

# Gate contact above the Activ, on the strap
GATE_CONTACT_Y = ACTIV_TOP + CONT_ON_POLY_TO_ACTIV + tech.CONT_SIZE / 2

# Substrate tie beside the gate contact, on the right
TAP_WIDTH = 0.70                # pSD.k wants 0.25 um2 of pSD
TAP_LENGTH = CONTACT_ROW
TAP_RIGHT = WIDTH - NWELL_TO_PTAP
TAP_LEFT = TAP_RIGHT - TAP_WIDTH
TAP_BOTTOM = ACTIV_TOP + tech.PSD_TO_NACTIV + tech.PSD_OVER_PACTIV

# The NWell covers the well tie only, so that the substrate tie sits level with it. A full-width
# NWell would have to clear the substrate tie from above and cost 0.44 um of height.
WELL_BOTTOM = ACTIV_TOP + tech.NWELL_TO_NACTIV
WELL_RIGHT = TAP_LEFT - NWELL_TO_PTAP
TIE_CONTACTS = 3
TIE_WIDTH = CONTACT_ROW + (TIE_CONTACTS - 1) * (tech.CONT_SIZE + tech.CONT_SPACE)
TIE_X = WELL_RIGHT / 2
TIE_Y = WELL_BOTTOM + tech.NWELL_OVER_NTIE + CONTACT_ROW / 2
HEIGHT = round(TIE_Y + CONTACT_ROW / 2 + tech.NWELL_OVER_NTIE, 3)


def gate_area():
    return FINGERS * FINGER_WIDTH * CAPACITOR_LENGTH


def capacitor(layout, cell):
    """The PCell turned by 90 degrees, its gates strapped to a contact past the Activ."""
    device = devices.mosfet(layout, "nmos", CAPACITOR_WIDTH, CAPACITOR_LENGTH, FINGERS)
    devices.place(cell, device, ACTIV_RIGHT, ACTIV_BOTTOM, rotation=1)

    strap = (ACTIV_LEFT - tech.POLY_TO_ACTIV - tech.POLY_WIDTH, ACTIV_LEFT - tech.POLY_TO_ACTIV)
    pad = tech.CONT_SIZE + 2 * tech.POLY_OVER_CONT
    pad_bottom = GATE_CONTACT_Y - pad / 2
    devices.box(layout, cell, "GatPoly", strap[0], ACTIV_BOTTOM + GATE_OFFSET, strap[1], pad_bottom)
    devices.box(layout, cell, "GatPoly", strap[0], pad_bottom, strap[0] + pad, pad_bottom + pad)

    x = strap[0] + pad / 2
    half = tech.CONT_SIZE / 2
    y = GATE_CONTACT_Y
    devices.box(layout, cell, "Cont", x - half, y - half, x + half, y + half)
    return x


def bitline(layout, cell, contact_x):
    """Gate contact across to the Via1 under BL, which runs the full height on Metal2."""
    half = tech.CONT_SIZE / 2
    via_half = tech.VIA_SIZE / 2
    y = GATE_CONTACT_Y
    devices.box(layout, cell, "Metal1", contact_x - half - tech.M1_ENDCAP_CONT, y - half,
                BITLINE_X, y + half)

    # Via1 endcaps on Metal1 left and right, on Metal2 above and below
    devices.box(layout, cell, "Via1", BITLINE_X - via_half, y - via_half, BITLINE_X + via_half,
                y + via_half)
    reach = via_half + tech.M1_ENDCAP_VIA1
    side = via_half + tech.M1_OVER_VIA1
    devices.box(layout, cell, "Metal1", BITLINE_X - reach, y - side, BITLINE_X + reach, y + side)

    line = via_half + tech.MN_OVER_VIA
    devices.pin(layout, cell, "Metal2", "BL", BITLINE_X - line, 0, BITLINE_X + line, HEIGHT)


def ground(layout, cell):
    devices.pin(layout, cell, "Metal1", "VSS", 0, 0, WIDTH, RAIL)

    # Substrate tie, and a spine over the right end of the source and drain rows
    devices.place(cell, devices.ptap(layout, TAP_WIDTH, TAP_LENGTH), TAP_LEFT, TAP_BOTTOM)
    devices.box(layout, cell, "Metal1", ACTIV_RIGHT - SPINE, 0, ACTIV_RIGHT,
                TAP_BOTTOM + TAP_LENGTH / 2)


def supply(layout, cell):
    devices.pin(layout, cell, "Metal1", "VDD", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    devices.well_tie(layout, cell, TIE_X, TIE_Y, TIE_WIDTH, TIE_CONTACTS)
    devices.box(layout, cell, "NWell", 0, WELL_BOTTOM, WELL_RIGHT, HEIGHT)


def draw(layout, name="hs_bl_pad"):
    cell = layout.create_cell(name)
    contact_x = capacitor(layout, cell)
    bitline(layout, cell, contact_x)
    ground(layout, cell)
    supply(layout, cell)
    devices.box(layout, cell, "prBoundary", 0, 0, WIDTH, HEIGHT)
    return cell
