"""hs_replica_trim: the 3-bit switched gate-capacitor load on the replica bitline."""

from hasp_strap import devices, tech

WIDTH = 5.34                    # two bitcell column pitches
RAIL = 0.30

SWITCH_WIDTH = 1.0
SWITCH_LENGTH = 0.13
CAPACITOR_WIDTH = 1.0
CAPACITOR_LENGTH = 1.35
FIXED_LOAD_LENGTH = 0.3
INVERTER_NMOS_WIDTH = 0.3
INVERTER_PMOS_WIDTH = 0.6
INVERTER_LENGTH = 0.13

# Offsets inside the kit's one-gate PCells
HEAD = 0.30                     # source or drain Activ beside the gate
CONT_IN_HEAD = 0.07
GATE_OFFSET = 0.34
FINGER_PITCH = 0.51
POLY_ENDCAP = 0.18
CONT_ON_POLY_TO_ACTIV = 0.14    # Cnt.e
GATE_CONT_CLEARANCE = 0.20      # gate contact beyond Activ, clear of the source and drain Metal1

# Capacitors, turned on their side and stacked so that neighbours share a VSS head
CAPACITOR_ACTIV = 2 * GATE_OFFSET + CAPACITOR_LENGTH
CAPACITOR_PITCH = CAPACITOR_ACTIV - HEAD
CAPACITOR_BOTTOM = 0.20
CAPACITOR_LEFT = (0.39, 3.95)   # Activ left edge of the left and right stacks
SPINE = 0.30

# Switches: two-finger PMOS with a shared RBL drain, one source to each stack
SWITCH_LEFT = 2.01
SWITCH_ACTIV = 2 * FINGER_PITCH + HEAD

# Inverters: NMOS over the capacitors, PMOS under the VDD rail
INVERTER_LEFT = (0.31, 1.33, 3.47)
INVERTER_ACTIV = 0.81
INVERTER_NMOS_BOTTOM = 7.67
INVERTER_PMOS_BOTTOM = 8.59
TIE_X = 4.80
TIE_WIDTH = 0.50
HEIGHT = 9.67

TAP_LENGTH = 0.78               # two rows of contacts


def capacitor_gate_centre(row):
    return CAPACITOR_BOTTOM + row * CAPACITOR_PITCH + CAPACITOR_ACTIV / 2


def switch_bottoms():
    """Rows 0 to 2 face their capacitors; the single TRIM0 switch clears the TRIM1 gate pad."""
    bottoms = [capacitor_gate_centre(row) - SWITCH_WIDTH / 2 for row in range(3)]
    pad_top = bottoms[2] + SWITCH_WIDTH + GATE_CONT_CLEARANCE + tech.CONT_SIZE + tech.POLY_OVER_CONT
    bottoms.append(round(pad_top + tech.POLY_SPACE + POLY_ENDCAP, 3))
    return bottoms


def contact(layout, cell, x, y):
    half = tech.CONT_SIZE / 2
    devices.box(layout, cell, "Cont", x - half, y - half, x + half, y + half)


def contact_metal(layout, cell, x, y):
    """Metal1 over a contact, with the endcaps on the left and right."""
    half = tech.CONT_SIZE / 2
    reach = half + tech.M1_ENDCAP_CONT
    devices.box(layout, cell, "Metal1", x - reach, y - half, x + reach, y + half)


def poly_contact(layout, cell, x, y):
    half = tech.CONT_SIZE / 2 + tech.POLY_OVER_CONT
    devices.box(layout, cell, "GatPoly", x - half, y - half, x + half, y + half)
    contact(layout, cell, x, y)
    contact_metal(layout, cell, x, y)


def place_gate_capacitor(layout, cell, device, left, bottom, length, side, contact_y=None):
    """One capacitor, Activ running upwards, gate pad towards the switches; returns its gate contact.

    The contact sits halfway up the gate unless contact_y is given."""
    devices.place(cell, device, left + CAPACITOR_WIDTH, bottom, rotation=1)
    gate_bottom = bottom + GATE_OFFSET
    reach = CONT_ON_POLY_TO_ACTIV + tech.CONT_SIZE + tech.POLY_OVER_CONT
    if side == 0:
        pad = (left + CAPACITOR_WIDTH, left + CAPACITOR_WIDTH + reach)
        x = left + CAPACITOR_WIDTH + CONT_ON_POLY_TO_ACTIV + tech.CONT_SIZE / 2
    else:
        pad = (left - reach, left)
        x = left - CONT_ON_POLY_TO_ACTIV - tech.CONT_SIZE / 2
    devices.box(layout, cell, "GatPoly", pad[0], gate_bottom, pad[1], gate_bottom + length)
    y = gate_bottom + length / 2 if contact_y is None else contact_y
    contact(layout, cell, x, y)
    contact_metal(layout, cell, x, y)
    return x, y


def place_capacitors(layout, cell):
    """Returns each unit's gate contact as (x, y), and the names in each stack from the bottom."""
    capacitor = devices.mosfet(layout, "nmos", CAPACITOR_WIDTH, CAPACITOR_LENGTH)
    gates = {}
    stacks = (["L2A", "L2C", "L1A", "L0"], ["L2B", "L2D", "L1B"])
    for side, (left, names) in enumerate(zip(CAPACITOR_LEFT, stacks)):
        for row, name in enumerate(names):
            bottom = CAPACITOR_BOTTOM + row * CAPACITOR_PITCH
            gates[name] = place_gate_capacitor(layout, cell, capacitor, left, bottom,
                                               CAPACITOR_LENGTH, side)
    return gates, stacks


def place_fixed_load(layout, cell, stacks):
    """The fixed load tops the right stack, an Activ space above its last capacitor; returns
    the top of its Activ.

    Its gate contact sits level with the single TRIM0 switch, so a Metal1 strap reaches that
    switch's drain column, which is RBL."""
    load = devices.mosfet(layout, "nmos", CAPACITOR_WIDTH, FIXED_LOAD_LENGTH)
    below = CAPACITOR_BOTTOM + (len(stacks[1]) - 1) * CAPACITOR_PITCH + CAPACITOR_ACTIV
    bottom = below + tech.ACTIV_SPACE

    # Contact the gate at its top, so that the strap meets the drain column alongside the RBL
    # via's Metal1. Halfway up, it would leave an M1.b notch under that via.
    gate_top = bottom + GATE_OFFSET + FIXED_LOAD_LENGTH
    contact_y = gate_top - tech.POLY_OVER_CONT - tech.CONT_SIZE / 2
    x, y = place_gate_capacitor(layout, cell, load, CAPACITOR_LEFT[1], bottom, FIXED_LOAD_LENGTH, 1,
                                contact_y)
    _, drain, _ = track_x()
    half = tech.CONT_SIZE / 2
    devices.box(layout, cell, "Metal1", drain - half, y - half, x, y + half)
    return bottom + 2 * GATE_OFFSET + FIXED_LOAD_LENGTH


def tie_capacitors_to_ground(layout, cell, stacks):
    """VSS heads of each stack join a Metal1 spine on the cell's outer edge."""
    left_top = CAPACITOR_BOTTOM + (len(stacks[0]) - 1) * CAPACITOR_PITCH + CAPACITOR_ACTIV
    inset = 0.10
    devices.box(layout, cell, "Metal1", inset, 0, CAPACITOR_LEFT[0] + 0.01, left_top)
    right = CAPACITOR_LEFT[1] + CAPACITOR_WIDTH
    devices.box(layout, cell, "Metal1", right - 0.01, 0, right + SPINE, INVERTER_NMOS_BOTTOM + HEAD)


def place_switches(layout, cell):
    """Returns the source Metal1 x of each unit and the switch rows' bottoms."""
    pair = devices.mosfet(layout, "pmos", 2 * SWITCH_WIDTH, SWITCH_LENGTH, fingers=2)
    single = devices.mosfet(layout, "pmos", SWITCH_WIDTH, SWITCH_LENGTH)
    bottoms = switch_bottoms()
    for row, bottom in enumerate(bottoms):
        devices.place(cell, pair if row < 3 else single, SWITCH_LEFT, bottom)
    left_source = SWITCH_LEFT + CONT_IN_HEAD + tech.CONT_SIZE / 2
    right_source = left_source + 2 * FINGER_PITCH
    return left_source, right_source, bottoms


def finger_x(index):
    return SWITCH_LEFT + GATE_OFFSET + index * FINGER_PITCH + SWITCH_LENGTH / 2


def track_x():
    """Metal2 tracks over the left sources (T2B), the drains (RBL) and the right sources (T1B)."""
    left = SWITCH_LEFT + CONT_IN_HEAD + tech.CONT_SIZE / 2
    return left, left + FINGER_PITCH, left + 2 * FINGER_PITCH


def via_metal1(layout, cell, x, y):
    """Via1 with its Metal1 endcaps on the left and right, Metal2 endcaps above and below."""
    half = tech.VIA_SIZE / 2
    devices.box(layout, cell, "Via1", x - half, y - half, x + half, y + half)
    reach = half + tech.M1_ENDCAP_VIA1
    side = half + tech.M1_OVER_VIA1
    devices.box(layout, cell, "Metal1", x - reach, y - side, x + reach, y + side)
    devices.box(layout, cell, "Metal2", x - half - tech.MN_OVER_VIA, y - half - tech.MN_ENDCAP_VIA,
                x + half + tech.MN_OVER_VIA, y + half + tech.MN_ENDCAP_VIA)


def join_switch_gates(layout, cell, bottoms):
    """Gate contacts of the switch groups; returns each as (x, y) of its Via1 or contact."""
    top = [bottom + SWITCH_WIDTH for bottom in bottoms]
    left_track, _, right_track = track_x()
    pad_y = top[2] + GATE_CONT_CLEARANCE + tech.CONT_SIZE / 2
    for index in (0, 1):
        x = finger_x(index) - SWITCH_LENGTH / 2
        # TRIM2: both pairs share their fingers, contacted between them
        devices.box(layout, cell, "GatPoly", x, top[0], x + SWITCH_LENGTH, bottoms[1])
        # TRIM1: both fingers joined by a bar above the pair
        devices.box(layout, cell, "GatPoly", x, top[2], x + SWITCH_LENGTH, pad_y)
    devices.box(layout, cell, "GatPoly", finger_x(0) - SWITCH_LENGTH / 2, pad_y - tech.POLY_WIDTH / 2,
                finger_x(1) + SWITCH_LENGTH / 2, pad_y + tech.POLY_WIDTH / 2)

    t2 = (finger_x(0), (top[0] + bottoms[1]) / 2)
    devices.box(layout, cell, "GatPoly", finger_x(0) - SWITCH_LENGTH / 2, t2[1] - tech.POLY_WIDTH / 2,
                finger_x(1) + SWITCH_LENGTH / 2, t2[1] + tech.POLY_WIDTH / 2)
    poly_contact(layout, cell, *t2)
    via_metal1(layout, cell, left_track, t2[1])
    devices.box(layout, cell, "Metal1", left_track, t2[1] - tech.CONT_SIZE / 2, t2[0],
                t2[1] + tech.CONT_SIZE / 2)

    # Raise the TRIM1 via to clear the right source Metal1 by M1.b
    t1 = (finger_x(1), pad_y)
    poly_contact(layout, cell, *t1)
    t1_via = (right_track, pad_y + 0.05)
    via_metal1(layout, cell, *t1_via)
    devices.box(layout, cell, "Metal1", t1[0], pad_y - tech.CONT_SIZE / 2, right_track,
                pad_y + tech.CONT_SIZE / 2)

    t0 = (finger_x(0), top[3] + GATE_CONT_CLEARANCE + tech.CONT_SIZE / 2)
    devices.box(layout, cell, "GatPoly", finger_x(0) - SWITCH_LENGTH / 2, top[3],
                finger_x(0) + SWITCH_LENGTH / 2, t0[1])
    poly_contact(layout, cell, *t0)
    return {"T2B": (left_track, t2[1]), "T1B": t1_via, "T0B": t0}


def wire_units(layout, cell, gates, stacks, sources):
    """Each switch source to its capacitor gate, straight across on Metal1."""
    left_source, right_source = sources
    half = tech.CONT_SIZE / 2
    for name, (x, y) in gates.items():
        source = right_source if name in stacks[1] else left_source
        left, right = sorted((x, source))
        devices.box(layout, cell, "Metal1", left - half, y - half, right + half, y + half)


def bitline(layout, cell, bottoms):
    _, drain, _ = track_x()
    for bottom in bottoms:
        devices.via(layout, cell, 1, drain, bottom + SWITCH_WIDTH / 2)
    half = tech.VIA_SIZE / 2 + tech.MN_OVER_VIA
    first = bottoms[0] + SWITCH_WIDTH / 2 - tech.VIA_SIZE / 2 - tech.MN_ENDCAP_VIA
    devices.box(layout, cell, "Metal2", drain - half, first, drain + half, HEIGHT)
    devices.pin(layout, cell, "Metal2", "RBL", drain - half, HEIGHT - RAIL, drain + half, HEIGHT)


def input_pad(layout, cell, x, y):
    """Contact, Via1 and a Metal2 pin pad that rises over the PMOS, large enough for M1.d and M2.d."""
    half = tech.VIA_SIZE / 2
    devices.box(layout, cell, "Via1", x - half, y - half, x + half, y + half)
    devices.box(layout, cell, "Metal1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)
    bottom = y - half - tech.MN_OVER_VIA
    devices.box(layout, cell, "Metal2", x - 0.15, bottom, x + 0.15, bottom + 0.56)


def place_inverters(layout, cell):
    """Returns each inverter's drain x, source x and gate contact (x, y)."""
    nmos = devices.mosfet(layout, "nmos", INVERTER_NMOS_WIDTH, INVERTER_LENGTH)
    pmos = devices.mosfet(layout, "pmos", INVERTER_PMOS_WIDTH, INVERTER_LENGTH)
    nmos_top = INVERTER_NMOS_BOTTOM + INVERTER_NMOS_WIDTH
    pmos_top = INVERTER_PMOS_BOTTOM + INVERTER_PMOS_WIDTH
    gap_centre = (nmos_top + INVERTER_PMOS_BOTTOM) / 2
    inverters = []
    for index, left in enumerate(INVERTER_LEFT):
        devices.place(cell, nmos, left, INVERTER_NMOS_BOTTOM)
        devices.place(cell, pmos, left, INVERTER_PMOS_BOTTOM)
        near = left + CONT_IN_HEAD + tech.CONT_SIZE / 2
        far = near + FINGER_PITCH
        source, drain = (far, near) if index == 2 else (near, far)
        gate = left + GATE_OFFSET
        devices.box(layout, cell, "GatPoly", gate, nmos_top, gate + INVERTER_LENGTH,
                    INVERTER_PMOS_BOTTOM)

        # input contact on the source side, between the devices
        pad = (min(source - tech.CONT_SIZE / 2 - tech.POLY_OVER_CONT, gate),
               max(source + tech.CONT_SIZE / 2 + tech.POLY_OVER_CONT, gate + INVERTER_LENGTH))
        half = tech.CONT_SIZE / 2 + tech.POLY_OVER_CONT
        devices.box(layout, cell, "GatPoly", pad[0], gap_centre - half, pad[1], gap_centre + half)
        contact(layout, cell, source, gap_centre)
        input_pad(layout, cell, source, gap_centre)

        # output
        half = tech.CONT_SIZE / 2
        devices.box(layout, cell, "Metal1", drain - half, INVERTER_NMOS_BOTTOM, drain + half, pmos_top)
        inverters.append((drain, source, (source, gap_centre)))
    return inverters


def wire_inverters(layout, cell, inverters, switch_gates, stacks):
    half = tech.CONT_SIZE / 2
    nmos_top = INVERTER_NMOS_BOTTOM + INVERTER_NMOS_WIDTH
    pmos_top = INVERTER_PMOS_BOTTOM + INVERTER_PMOS_WIDTH
    left_stack_top = CAPACITOR_BOTTOM + (len(stacks[0]) - 1) * CAPACITOR_PITCH + CAPACITOR_ACTIV
    head_bottom = left_stack_top - HEAD + CONT_IN_HEAD
    (drain0, source0, _), (drain1, source1, _), (drain2, source2, _) = inverters

    # sources: left pair to the top VSS head of the left stack, right one to the spine
    devices.box(layout, cell, "Metal1", CAPACITOR_LEFT[0], head_bottom, source1 + half,
                head_bottom + tech.CONT_SIZE)
    for source in (source0, source1):
        devices.box(layout, cell, "Metal1", source - half, head_bottom, source + half, nmos_top)
    devices.box(layout, cell, "Metal1", source2 - half, INVERTER_NMOS_BOTTOM,
                CAPACITOR_LEFT[1] + CAPACITOR_WIDTH, nmos_top)
    for source in (source0, source1, source2):
        devices.box(layout, cell, "Metal1", source - half, pmos_top, source + half, HEIGHT - RAIL)

    # T0B: switch gate contact to the middle inverter on Metal1
    x, y = switch_gates["T0B"]
    devices.box(layout, cell, "Metal1", drain1 - half, y - half, x, y + half)
    devices.box(layout, cell, "Metal1", drain1 - half, y - half, drain1 + half, INVERTER_NMOS_BOTTOM)

    # T2B: left track up, then over to the left inverter on Metal2
    row = INVERTER_NMOS_BOTTOM + INVERTER_NMOS_WIDTH / 2
    x, y = switch_gates["T2B"]
    wire = tech.VIA_SIZE / 2 + tech.MN_OVER_VIA
    devices.box(layout, cell, "Metal2", x - wire, y, x + wire, row + wire)
    devices.box(layout, cell, "Metal2", drain0, row - wire, x + wire, row + wire)
    devices.via(layout, cell, 1, drain0, row)

    # T1B: right track up, then across to the right inverter on Metal1
    x, y = switch_gates["T1B"]
    devices.box(layout, cell, "Metal2", x - wire, y, x + wire, row)
    via_metal1(layout, cell, x, row)
    devices.box(layout, cell, "Metal1", x, row - half, drain2, row + half)


def supplies(layout, cell, load_top):
    devices.pin(layout, cell, "Metal1", "VSS", 0, 0, WIDTH, RAIL)
    devices.pin(layout, cell, "Metal1", "VDD", 0, HEIGHT - RAIL, WIDTH, HEIGHT)

    # Substrate tie above the fixed load, out to the spine's outer edge
    clearance = tech.PSD_TO_NACTIV + tech.PSD_OVER_PACTIV
    x = INVERTER_LEFT[2] + INVERTER_ACTIV + clearance
    y = load_top + clearance
    spine_right = CAPACITOR_LEFT[1] + CAPACITOR_WIDTH + SPINE
    devices.place(cell, devices.ptap(layout, spine_right - x, TAP_LENGTH), x, y)

    tie_y = INVERTER_PMOS_BOTTOM + INVERTER_PMOS_WIDTH / 2
    devices.well_tie(layout, cell, TIE_X, tie_y, TIE_WIDTH, 1)
    half = tech.CONT_SIZE / 2
    devices.box(layout, cell, "Metal1", TIE_X - half, tie_y, TIE_X + half, HEIGHT - RAIL)


def wells(layout, cell, bottoms):
    """The switch column's NWell rises through the inverter NMOS row to the PMOS band."""
    column = (SWITCH_LEFT - tech.NWELL_OVER_PACTIV, SWITCH_LEFT + SWITCH_ACTIV + tech.NWELL_OVER_PACTIV)
    column_top = INVERTER_NMOS_BOTTOM - tech.NWELL_TO_NACTIV
    devices.box(layout, cell, "NWell", column[0], bottoms[0] - tech.NWELL_OVER_PACTIV, column[1],
                column_top)
    band_bottom = INVERTER_NMOS_BOTTOM + INVERTER_NMOS_WIDTH + tech.NWELL_TO_NACTIV
    neck = (INVERTER_LEFT[1] + INVERTER_ACTIV + tech.NWELL_TO_NACTIV,
            INVERTER_LEFT[2] - tech.NWELL_TO_NACTIV)
    devices.box(layout, cell, "NWell", neck[0], column_top - 0.01, neck[1], band_bottom + 0.01)
    devices.box(layout, cell, "NWell", 0, band_bottom, WIDTH, HEIGHT)

    # one pSD over the switch column, to avoid pSD.b slivers between rows
    extent = tech.PSD_OVER_PACTIV_NWELL
    devices.box(layout, cell, "pSD", SWITCH_LEFT - extent, bottoms[0] - 0.30,
                SWITCH_LEFT + SWITCH_ACTIV + extent, bottoms[-1] + SWITCH_WIDTH + 0.30)


def pins(layout, cell, inverters):
    bottom_offset = tech.VIA_SIZE / 2 + tech.MN_OVER_VIA
    for name, (_, _, (x, y)) in zip(("TRIM2", "TRIM0", "TRIM1"), inverters):
        devices.pin(layout, cell, "Metal2", name, x - 0.15, y - bottom_offset, x + 0.15,
                    y - bottom_offset + 0.56)


def draw(layout, name="hs_replica_trim"):
    cell = layout.create_cell(name)
    gates, stacks = place_capacitors(layout, cell)
    tie_capacitors_to_ground(layout, cell, stacks)
    left_source, right_source, bottoms = place_switches(layout, cell)
    switch_gates = join_switch_gates(layout, cell, bottoms)
    wire_units(layout, cell, gates, stacks, (left_source, right_source))
    load_top = place_fixed_load(layout, cell, stacks)
    bitline(layout, cell, bottoms)
    inverters = place_inverters(layout, cell)
    wire_inverters(layout, cell, inverters, switch_gates, stacks)
    supplies(layout, cell, load_top)
    wells(layout, cell, bottoms)
    devices.box(layout, cell, "prBoundary", 0, 0, WIDTH, HEIGHT)
    pins(layout, cell, inverters)
    return cell
