"""Kit PCells, contacts and vias, drawn into klayout.db cells."""

import klayout.db as db

from hasp_strap import tech

PCELL_LIBRARY = "SG13_dev"


def um(value):
    return int(round(value / tech.DBU))


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def box(layout, cell, name, left, bottom, right, top):
    shape = db.Box(um(left), um(bottom), um(right), um(top))
    cell.shapes(layer(layout, name)).insert(shape)
    return shape


def label(layout, cell, metal, text, x, y):
    """Pin text on the metal's text layer; the metal under it is drawn by the caller."""
    cell.shapes(layer(layout, metal + ".text")).insert(db.Text(text, db.Trans(um(x), um(y))))


def pin(layout, cell, metal, text, left, bottom, right, top):
    box(layout, cell, metal, left, bottom, right, top)
    box(layout, cell, metal + ".pin", left, bottom, right, top)
    label(layout, cell, metal, text, (left + right) / 2, (bottom + top) / 2)


def pcell(layout, name, **parameters):
    """A variant of a kit PCell; parameters are given as strings ('0.15u')."""
    library = db.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise RuntimeError(
            f"PCell library {PCELL_LIBRARY} is not loaded: run under `klayout -zz -r` "
            "with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise RuntimeError(f"{PCELL_LIBRARY} has no PCell {name}")
    known = {p.name for p in declaration.get_parameters()}
    unknown = set(parameters) - known
    if unknown:
        raise ValueError(f"{name} has no parameter {sorted(unknown)}")
    variant = layout.create_cell(name, PCELL_LIBRARY, {k: str(v) for k, v in parameters.items()})
    if variant is None:
        raise RuntimeError(f"{PCELL_LIBRARY}/{name} could not be made with {parameters}")
    return variant


def place(cell, child, x, y, rotation=0, mirror=False):
    transform = db.Trans(rotation, mirror, um(x), um(y))
    return cell.insert(db.CellInstArray(child.cell_index(), transform))


# Offsets inside the kit's nmos and pmos PCells at L = 0.13 um, from the left edge of the Activ
FINGER_PITCH = 0.51


def contact_column(x, index):
    """Metal1 over the contact column `index` of a device whose Activ starts at x."""
    left = x + 0.07 + FINGER_PITCH * index
    return left, left + tech.CONT_SIZE


def contact_centre(x, index):
    return x + 0.15 + FINGER_PITCH * index


def gate(x, index=0):
    left = x + 0.34 + FINGER_PITCH * index
    return left, left + 0.13


def mosfet(layout, kind, width, length, fingers=1):
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[kind]
    return pcell(layout, kind, model=model, w=f"{width:.3f}u", l=f"{length:.3f}u",
                 ng=str(fingers))


def ptap(layout, width, length):
    return pcell(layout, "ptap1", w=f"{width:.3f}u", l=f"{length:.3f}u")


def well_tie(layout, cell, x, y, width, contacts):
    """N+ Activ with a row of contacts and Metal1, centred on (x, y); the caller draws the NWell."""
    half = tech.CONT_SIZE / 2 + tech.ACTIV_OVER_CONT
    box(layout, cell, "Activ", x - width / 2, y - half, x + width / 2, y + half)
    pitch = tech.CONT_SIZE + tech.CONT_SPACE
    first = x - (contacts - 1) * pitch / 2
    for index in range(contacts):
        centre = first + index * pitch
        box(layout, cell, "Cont", centre - tech.CONT_SIZE / 2, y - tech.CONT_SIZE / 2,
            centre + tech.CONT_SIZE / 2, y + tech.CONT_SIZE / 2)
    reach = (contacts - 1) * pitch / 2 + tech.CONT_SIZE / 2
    endcap = tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT
    box(layout, cell, "Metal1", x - reach, y - endcap, x + reach, y + endcap)


def via(layout, cell, lower, x, y, vertical_endcap=True):
    """Via from Metal(n) to Metal(n+1) centred on (x, y), with enclosing pads on both metals.

    lower is 1, 2 or 3. The endcap enclosure goes on the top and bottom when vertical_endcap
    is set, else on the left and right."""
    cut = {1: "Via1", 2: "Via2", 3: "Via3"}[lower]
    half = tech.VIA_SIZE / 2
    box(layout, cell, cut, x - half, y - half, x + half, y + half)
    for metal, side, endcap in (
            (f"Metal{lower}", tech.M1_OVER_VIA1 if lower == 1 else tech.MN_OVER_VIA,
             tech.M1_ENDCAP_VIA1 if lower == 1 else tech.MN_ENDCAP_VIA),
            (f"Metal{lower + 1}", tech.MN_OVER_VIA, tech.MN_ENDCAP_VIA)):
        dx, dy = (side, endcap) if vertical_endcap else (endcap, side)
        box(layout, cell, metal, x - half - dx, y - half - dy, x + half + dx, y + half + dy)
