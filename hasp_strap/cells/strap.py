"""hs_strap: the ground-strap and tap column, one bitcell row tall."""

from hasp_strap import devices, tech
from hasp_strap.cells.bitcell import SUPPLY

TAP_LENGTH = 0.78
NTIE_WIDTH = 1.0
NTIE_CONTACTS = 3
STRAP_WIDTH = 0.38
STRAP_HALF_HEIGHT = 0.35
VIA_PITCH = tech.VIA_SIZE + tech.VIA_SPACE
KNEE_METAL = tech.CONT_SIZE / 2


def width():
    """Clear of the bitcells' P+ heads, which reach 0.15 um into the strap, by Activ space."""
    reach = 0.15 + tech.ACTIV_SPACE
    return round(NTIE_WIDTH + 2 * max(reach, 0.33 + tech.PSD_TO_NACTIV_NWELL), 3)


def strap_x(total):
    vss_left = KNEE_METAL + tech.M1_WIDE_SPACE
    vdd_right = total - KNEE_METAL - tech.M1_WIDE_SPACE
    return (vss_left, vss_left + STRAP_WIDTH), (vdd_right - STRAP_WIDTH, vdd_right)


def place_taps(layout, cell, total, g):
    """Both ties sit on the row's edge, so the mirrored row above or below shares them."""
    ptap = devices.ptap(layout, TAP_LENGTH, TAP_LENGTH)
    devices.place(cell, ptap, total / 2 - TAP_LENGTH / 2, -TAP_LENGTH / 2)
    # Draw the NWell tie ourselves: the kit's ntap1 always adds nBuLay, and Magic's extraction
    # deck then takes the neighbouring pull-up source heads for pnpMPA emitters.
    devices.well_tie(layout, cell, total / 2, g.height, NTIE_WIDTH, NTIE_CONTACTS)


def run_supply_lines(layout, cell, total, g):
    devices.box(layout, cell, "Metal1", 0, 0, total, SUPPLY)
    devices.box(layout, cell, "Metal1", 0, g.height - SUPPLY, total, g.height)


def drop_to_straps(layout, cell, total, g):
    vss, vdd = strap_x(total)
    for (left, right), y in ((vss, 0.0), (vdd, g.height)):
        devices.box(layout, cell, "Metal1", left, y - STRAP_HALF_HEIGHT, right, y + STRAP_HALF_HEIGHT)
        for offset in (-VIA_PITCH / 2, VIA_PITCH / 2):
            half = tech.VIA_SIZE / 2
            centre = (left + right) / 2
            devices.box(layout, cell, "Via1", centre - half, y + offset - half,
                        centre + half, y + offset + half)
        devices.box(layout, cell, "Metal2", left, -STRAP_HALF_HEIGHT, right,
                    g.height + STRAP_HALF_HEIGHT)
    return vss, vdd


def join_wells(layout, cell, total, g):
    top = g.height + tech.CONT_SIZE / 2 + tech.ACTIV_OVER_CONT + tech.NWELL_OVER_NTIE
    devices.box(layout, cell, "NWell", 0, g.pmos_bottom - tech.NWELL_OVER_PACTIV, total, top)


def draw(layout, g, name="hs_strap"):
    cell = layout.create_cell(name)
    total = width()
    place_taps(layout, cell, total, g)
    run_supply_lines(layout, cell, total, g)
    vss, vdd = drop_to_straps(layout, cell, total, g)
    join_wells(layout, cell, total, g)
    devices.box(layout, cell, "prBoundary", 0, 0, total, g.height)
    devices.pin(layout, cell, "Metal2", "VSS", vss[0], g.height / 2 - 0.2, vss[1], g.height / 2 + 0.2)
    devices.pin(layout, cell, "Metal2", "VDD", vdd[0], g.height / 2 - 0.2, vdd[1], g.height / 2 + 0.2)
    return cell
