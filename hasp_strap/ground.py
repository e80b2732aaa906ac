"""Hand model of a row's ground network (Kato et al., "SRAM Cell Stability Under the
Influence of Parasitic Resistances and Data Holding Voltage as a Stability Prober", section II-A).

Magic's extraction leaves out the resistance of the silicided Activ, so this model leaves it out
too, and R_k is the knee contacts plus the Metal1 run to the ground line."""

import argparse
import math
import numbers
import sys

# Kit figures (SG13G2 Process Specification, sections 2.13 and 2.14).
METAL1_SHEET_OHM_PER_SQ = 0.110  # Metal1 sheet resistance, 110 mohm/sq
CONTACT_OHM = 17.0  # one Metal1-to-silicide contact (Cont)
VIA1_OHM = 9.0  # one Via1


def _real(name, value):
    """Return value as a finite float, or raise ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _real(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be above zero, got {value!r}")
    return value


def _not_negative(name, value):
    value = _real(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return value


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value!r}")
    return int(value)


def knee_resistance(contacts, m1_squares, vias=0):
    """R_k in ohm.

    contacts: knee contacts in parallel from the pull-down source to Metal1
    (at least 1).  m1_squares: squares of the Metal1 run from the knee
    contact to the ground line (0 when the contact sits on the line).
    vias: Via1 cuts in series on that path, each adding VIA1_OHM (default 0).
    """
    contacts = _count("contacts", contacts, 1)
    m1_squares = _not_negative("m1_squares", m1_squares)
    vias = _count("vias", vias, 0)
    return (CONTACT_OHM / contacts
            + METAL1_SHEET_OHM_PER_SQ * m1_squares
            + VIA1_OHM * vias)


def ground_line_resistance(length_um, width_um):
    """R_g in ohm: the Metal1 ground line across one cell, length over width."""
    length_um = _positive("length_um", length_um)
    width_um = _positive("width_um", width_um)
    return METAL1_SHEET_OHM_PER_SQ * length_um / width_um


def effective_resistance(r_k, r_g, span):
    """R_eff = 2 R_k + N/2 R_g in ohm (equation (2)); span is N, in bit columns."""
    r_k = _not_negative("r_k", r_k)
    r_g = _not_negative("r_g", r_g)
    span = _count("span", span, 1)
    return 2.0 * r_k + span / 2.0 * r_g


def edge_voltage(i_cell, r_eff):
    """V_edge = I_cell R_eff in volt (equation (1)); i_cell in ampere, r_eff in ohm."""
    i_cell = _positive("i_cell", i_cell)
    r_eff = _not_negative("r_eff", r_eff)
    return i_cell * r_eff


def layout_resistances(geometry):
    """R_k and R_g in ohm of the drawn row, from a bitcell Geometry.

    The knee is the pull-down source head with its one contact and the Metal1 stub down to the
    ground line. In the array the ground line is shared by two mirrored rows, so it is twice the
    cell's half-line wide."""
    from hasp_strap.cells import bitcell

    stub_length = geometry.nmos_bottom + bitcell.HEAD / 2 - bitcell.SUPPLY
    r_k = knee_resistance(bitcell.KNEE_CONTACTS, stub_length / bitcell.KNEE_STUB_WIDTH)
    r_g = ground_line_resistance(geometry.width, 2 * bitcell.SUPPLY)
    return r_k, r_g


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hasp_strap.ground",
        description="R_eff and V_edge of the ground hand model "
                    "(Kato et al., section II-A, equations (1) and (2)).")
    parser.add_argument("--rk", type=float, help="knee resistance R_k, ohm")
    parser.add_argument("--rg", type=float, help="ground-line resistance R_g per cell, ohm")
    parser.add_argument("--from-layout", action="store_true",
                        help="take R_k and R_g from the drawn bitcell row")
    parser.add_argument("--span", type=int, required=True, help="strap span N, bit columns")
    parser.add_argument("--icell-ua", type=float, required=True, help="cell read current I_cell, uA")
    args = parser.parse_args(argv)
    if args.from_layout == (args.rk is not None or args.rg is not None):
        parser.error("give either --rk and --rg, or --from-layout")
    try:
        if args.from_layout:
            from hasp_strap.cells import bitcell
            r_k, r_g = layout_resistances(bitcell.geometry())
            print(f"r_k_ohm = {r_k:.6g}")
            print(f"r_g_ohm = {r_g:.6g}")
        elif args.rk is None or args.rg is None:
            parser.error("give both --rk and --rg")
        else:
            r_k, r_g = args.rk, args.rg
        r_eff = effective_resistance(r_k, r_g, args.span)
        v_edge = edge_voltage(args.icell_ua * 1e-6, r_eff)
    except ValueError as err:
        parser.error(str(err))
    print(f"r_eff_ohm = {r_eff:.6g}")
    print(f"v_edge_mv = {v_edge * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
