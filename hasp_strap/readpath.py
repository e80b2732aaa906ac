"""Read-path decks: one extracted bit column with the periphery schematics and the replica path.

A deck reads row A of the column and then row B, which holds the opposite data, at the shortest
cycle, and the figures come from the second read. The bench sources stand in for the controller,
with fixed times. The replica bitline is the column's extracted BL wire with hs_replica cells
where the bitcells' access devices sat, so it carries the same wire as a bit column."""

import re
from dataclasses import dataclass
from pathlib import Path

from hasp_strap import column, rowdeck

CELLS = Path(__file__).resolve().parents[1] / "cells"
PERIPHERY = ["hs_bl_pad", "hs_precharge", "hs_write_driver", "hs_sense_amp", "hs_out_latch",
             "hs_replica", "hs_replica_trim", "hs_rbl_detect", "hs_wlen_buffer", "hs_row_driver"]

# Active replica cells and the replica bitline's precharge instances
REPLICA_ACTIVE = 7
REPLICA_PRECHARGE = 3

# Column under study and the rows read, first A and then B
COLUMN = 3
ROWS = (0, 15)

CODES = range(8)
LOADS = ("normal", "halved", "column_halved")
WLEN_EDGES_PS = (20, 100)

# Bench controller, times in ps; an edge is the 10 to 90% time of a linear ramp
EDGE_PS = 50
START_PS = 300
SETUP_PS = 150
WIDTH_PS = 900
PCHB_AFTER_PS = 50
PRECHARGE_PS = 700
TAIL_PS = 100
STEP_PS = 1

# The bitline slew is taken over this window before SE
SLEW_WINDOW_PS = 50

# Other sense amplifiers on SE see this input difference, so that they resolve at once
OTHER_SPLIT_V = 0.1

# Each read must leave DOUT within this fraction of the supply of its data
DOUT_SETTLED = 0.1


# The address moves to row B this long after the first PCHB fall
ADDRESS_AFTER_PS = 100


def cycle_start(number):
    """Time of the PCHB rise that starts cycle number, in ps; cycle 2 is the rise after read 2."""
    return START_PS + number * (SETUP_PS + WIDTH_PS + PCHB_AFTER_PS + PRECHARGE_PS)


def wlen_rise(number):
    return cycle_start(number) + SETUP_PS


def wlen_fall(number):
    return wlen_rise(number) + WIDTH_PS


def pchb_fall(number):
    return wlen_fall(number) + PCHB_AFTER_PS


def end():
    return cycle_start(2) + TAIL_PS


def pwl(levels, edge_ps):
    """PWL text from (time in ps, level) steps; each step ramps over the edge's full ramp."""
    ramp = edge_ps / 0.8
    points = [f"0 {levels[0][1]}"]
    for time, level in levels[1:]:
        points.append(f"{time:.1f}p {previous(points)}")
        points.append(f"{time + ramp:.1f}p {level}")
    return "pwl(" + " ".join(points) + ")"


def previous(points):
    return points[-1].split()[1]


def header_supply(header):
    """The supply of a corner header, from its .param vdd line."""
    text = Path(header).read_text()
    match = re.search(r"^\.param\s+vdd\s*=\s*([\d.]+)\s*$", text, re.M | re.I)
    if not match:
        raise rowdeck.BenchError(f"{header} has no .param vdd line")
    return float(match.group(1))


def scaled_capacitors(text, name, factor):
    """A copy of a schematic, renamed, whose capacitor devices (named XC) have factor times their width."""
    def scale(match):
        return f"w={float(match.group(1)) * factor:.4g}u"

    lines = []
    for line in text.splitlines():
        if re.match(r"\s*XC", line):
            if not re.search(r"\bw=([\d.]+)u\b", line):
                raise rowdeck.BenchError(f"capacitor without a width in um: {line!r}")
            line = re.sub(r"\bw=([\d.]+)u\b", scale, line)
        lines.append(line)
    result = "\n".join(lines) + "\n"
    match = re.search(r"^\.subckt\s+(\S+)", result, re.M | re.I)
    if not match or not re.search(rf"^\.ends\s+{match.group(1)}\s*$", result, re.M | re.I):
        raise rowdeck.BenchError("a capacitor schematic must hold one .subckt with its .ends")
    return re.sub(rf"\b{match.group(1)}\b", name, result)


def schematic(name):
    path = CELLS / f"{name}.spice"
    if not path.is_file():
        raise rowdeck.BenchError(f"{path}: no such file")
    return path


@dataclass(frozen=True)
class Variant:
    """What a deck reads: the trim code, the replica load, the active replica cells and the padding."""
    code: int = 0
    load: str = "normal"
    active: int = REPLICA_ACTIVE
    pad_scale: float = 1.0

    def check(self):
        if self.code not in CODES:
            raise rowdeck.BenchError(f"trim code {self.code} is outside 0 to 7")
        if self.load not in LOADS:
            raise rowdeck.BenchError(f"unknown load {self.load}")
        if not 0 < self.pad_scale <= 4:
            raise rowdeck.BenchError(f"padding scale {self.pad_scale} is outside 0 to 4")


def load_netlists(extracted, variant, folder):
    """Write the column slice, the replica column and any scaled schematics; returns the includes.

    The halved load takes half of every load on the replica bitline: 8 replica cells on the wire
    at half its R and C, half the padding and half of each trim unit. The column's halved load
    takes the first two only."""
    variant.check()
    folder = Path(folder)
    slice_text, _ = column.slice_column(extracted, COLUMN, ROWS)
    if variant.load == "normal":
        replica = column.replica_column(extracted, COLUMN, variant.active)
    else:
        replica = column.replica_column(extracted, COLUMN, variant.active, cells=8, scale=0.5)
    (folder / "column.spice").write_text(slice_text + replica)
    includes = [f".include {schematic(name)}" for name in PERIPHERY]
    half = 0.5 if variant.load == "halved" else 1.0
    roles = {"bitline_pad": ("hs_bl_pad", variant.pad_scale),
             "replica_pad": ("hs_bl_pad", variant.pad_scale * half),
             "trim": ("hs_replica_trim", half)}
    cells = {}
    for role, (source, factor) in roles.items():
        cells[role] = source
        if factor != 1:
            cells[role] = f"{source}_{role}"
            path = folder / f"{cells[role]}.spice"
            path.write_text(scaled_capacitors(schematic(source).read_text(), cells[role], factor))
            includes.append(f".include {path}")
    includes.append(f".include {folder / 'column.spice'}")
    return includes, cells


def address(row):
    """PA and PB line of a row: rows 4i + j use PA[j] and PB[i]."""
    return row % 4, row // 4


def circuit_lines(cells):
    """The column, its periphery and the replica path; cells names the pad and trim subcircuits."""
    lines = ["Xcolumn bl blb " + " ".join(f"wl{w}" for w in range(rowdeck.WORDS))
             + " vdd vss hs_column"]
    lines += [f"Xpad_bl bl vss {cells['bitline_pad']}", f"Xpad_blb blb vss {cells['bitline_pad']}",
              "Xprecharge bl blb pchb vdd hs_precharge",
              "Xwrite bl blb wlw we d vdd vss hs_write_driver",
              "Xsense bl blb se pchb sl slb vdd vss hs_sense_amp",
              "Xlatch sl slb se we dout vdd vss hs_out_latch",
              "Xdout_load_n dout_load dout vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
              "Xdout_load_p dout_load dout vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1"]

    # replica path
    lines += ["Xreplica rbl rblb wli vdd vss hs_replica_column",
              f"Xpad_rbl rbl vss {cells['replica_pad']}",
              f"Xtrim rbl trim0 trim1 trim2 vdd vss {cells['trim']}",
              "Xdetect rbl pchb se done vdd vss hs_rbl_detect",
              "Xwlen wlen wli wlw vdd vss hs_wlen_buffer"]
    for k in range(REPLICA_PRECHARGE):
        lines.append(f"Xreplica_precharge{k} rbl rblb pchb vdd hs_precharge")
    for word in range(rowdeck.WORDS):
        pa, pb = address(word)
        lines.append(f"Xrow{word} pa{pa} pb{pb} wli wl{word} vdd vss hs_row_driver")

    # the other fifteen columns' periphery on SE and WLW
    for other in range(1, rowdeck.BITS):
        lines += [f"Xwrite{other} blx blbx wlw we d vdd vss hs_write_driver",
                  f"Xsense{other} blx blbx se pchb sl{other} slb{other} vdd vss hs_sense_amp",
                  f"Xlatch{other} sl{other} slb{other} se we dout{other} vdd vss hs_out_latch"]
    return lines


def static_lines(vdd, code):
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0", "VWE we 0 0", "VD d 0 0",
             f"VBLX blx 0 {vdd}", f"VBLBX blbx 0 {vdd - OTHER_SPLIT_V:.4f}"]
    for bit in range(3):
        lines.append(f"VTRIM{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}")
    return lines


def title(variant, what):
    return (f"* read path, {what}: column {COLUMN}, rows {ROWS[0]} then {ROWS[1]}, code {variant.code}, "
            f"load {variant.load}, {variant.active} active replica cells, padding x{variant.pad_scale:g}")


def deck(header, includes, cells, vdd, variant, wlen_edge_ps, data):
    """Two reads of the column: row A holds `data`, row B its opposite."""
    variant.check()
    if data not in (0, 1):
        raise rowdeck.BenchError(f"data {data} is not 0 or 1")
    row_a, row_b = ROWS
    lines = [title(variant, f"WLEN edge {wlen_edge_ps:g} ps and the other sources' {EDGE_PS} ps, "
                            "10 to 90%"), f".include {header}", *includes]
    lines += static_lines(vdd, variant.code)

    # controller
    pchb = [(0, 0)]
    for number in range(2):
        pchb += [(cycle_start(number), vdd), (pchb_fall(number), 0)]
    pchb.append((cycle_start(2), vdd))
    wlen = [(0, 0)]
    for number in range(2):
        wlen += [(wlen_rise(number), vdd), (wlen_fall(number), 0)]
    lines.append(f"VPCHB pchb 0 {pwl(pchb, EDGE_PS)}")
    lines.append(f"VWLEN wlen 0 {pwl(wlen, wlen_edge_ps)}")
    switch = pchb_fall(0) + ADDRESS_AFTER_PS
    for kind, position in (("pa", 0), ("pb", 1)):
        for line in range(4):
            level_a = vdd if address(row_a)[position] == line else 0
            level_b = vdd if address(row_b)[position] == line else 0
            lines.append(f"V{kind.upper()}{line} {kind}{line} 0 "
                         f"{pwl([(0, level_a), (switch, level_b)], EDGE_PS)}")
    lines += circuit_lines(cells)

    # stored data
    lines.append(".ic")
    for word in range(rowdeck.WORDS):
        stored = (1 - data) if word == row_b else data
        q, qb = (vdd, 0) if stored else (0, vdd)
        cell = f"xcolumn.xbit_r{word}_c{COLUMN}"
        lines.append(f"+ v({cell}_q)={q} v({cell}_qb)={qb}")
    lines.append(f"+ v(xlatch.o)={(1 - data) * vdd} v(xlatch.ob)={data * vdd}")

    lines += [".control", "set num_threads=1", "option klu",
              f"tran {STEP_PS}p {end():.0f}p",
              f"let half = {vdd / 2:.6g}"]
    lines += measures(row_b, data)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Step of the detector's DC sweep
DETECTOR_STEP_V = 0.001

# Small-signal frequency of the capacitance deck, low enough that no wire resistance matters
CAPACITANCE_HZ = 1e6


def capacitance_deck(header, includes, cells, vdd, variant):
    """BL and RBL held at VDD by sources with an AC part, precharge off and every word line low.

    BLB and the replica bitline's partner stay at VDD without an AC part, so each figure is the
    whole capacitance of its node in a read, coupling to its partner included. A DC sweep of
    the replica bitline then finds the detector's switching point."""
    variant.check()
    lines = [title(variant, "bitline capacitances"), f".include {header}", *includes]
    lines += static_lines(vdd, variant.code)
    lines += ["VPCHB pchb 0 {vdd}", "VWLEN wlen 0 0"]
    for kind in ("pa", "pb"):
        for line in range(4):
            lines.append(f"V{kind.upper()}{line} {kind}{line} 0 0")
    lines += [f"VCBL bl 0 dc {vdd} ac 1", f"VCBLB blb 0 dc {vdd}",
              f"VCRBL rbl 0 dc {vdd} ac 1"]
    lines += circuit_lines(cells)
    lines += [".control", "set num_threads=1", "option klu",
              f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
              f"let c_bl_ff = -1e15*imag(i(vcbl))/(2*pi*{CAPACITANCE_HZ:g})",
              f"let c_rbl_ff = -1e15*imag(i(vcrbl))/(2*pi*{CAPACITANCE_HZ:g})",
              "print c_bl_ff c_rbl_ff",
              f"dc vcrbl {vdd:.6g} 0 -{DETECTOR_STEP_V}",
              f"meas dc v_switch when v(xdetect.det)={vdd / 2:.6g} rise=1",
              "print v_switch", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures(row_b, data):
    """Control lines that print the raw values of the second read and of each PCHB rise."""
    low, high = ("bl", "blb") if data else ("blb", "bl")
    out = "fall" if data else "rise"
    lines = [
        f"meas tran t_wl when v(wl{row_b})=$&half rise=1",
        "meas tran t_rwl when v(wli)=$&half rise=2",
        "meas tran t_det when v(xdetect.det)=$&half rise=2",
        "meas tran t_se when v(se)=$&half rise=2",
        f"meas tran t_dout when v(dout)=$&half {out}=1",
        f"meas tran v_high_se find v({high}) at=t_se",
        f"meas tran v_low_se find v({low}) at=t_se",
        f"let t_before = t_se - {SLEW_WINDOW_PS}e-12",
        f"meas tran v_low_before find v({low}) at=$&t_before",
        "meas tran v_rbl_det find v(rbl) at=t_det",
        "print t_wl t_rwl t_det t_se t_dout v_high_se v_low_se v_low_before v_rbl_det",
    ]
    # Precharge is judged where the PCHB ramp starts. The ramp then couples RBL upwards.
    for number in (1, 2):
        rise = cycle_start(number)
        at, ramp_end = f"{rise:.1f}p", f"{rise + EDGE_PS / 0.8:.1f}p"
        lines += [f"meas tran rbl_{number} find v(rbl) at={at}",
                  f"meas tran bl_{number} find v(bl) at={at}",
                  f"meas tran blb_{number} find v(blb) at={at}",
                  f"meas tran rbl_end_{number} find v(rbl) at={ramp_end}",
                  f"print rbl_{number} bl_{number} blb_{number} rbl_end_{number}"]
    for number, at in ((1, wlen_rise(1)), (2, end())):
        lines += [f"meas tran dout_{number} find v(dout) at={at:.1f}p", f"print dout_{number}"]
    return lines


RAW = (["t_wl", "t_rwl", "t_det", "t_se", "t_dout", "v_high_se", "v_low_se", "v_low_before",
        "v_rbl_det"] + [f"{node}_{n}" for n in (1, 2) for node in ("rbl", "bl", "blb", "rbl_end")]
       + ["dout_1", "dout_2"])


def figures(values, vdd, data):
    """Figures of the second read and of the two PCHB rises after the first read."""
    for number, expected in ((1, data), (2, 1 - data)):
        level = values[f"dout_{number}"]
        if abs(level - expected * vdd) > DOUT_SETTLED * vdd:
            raise rowdeck.BenchError(f"read {number} left DOUT at {level:.3f} V, "
                                     f"not at its data {expected}")
    result = {
        "split_mv": 1e3 * (values["v_high_se"] - values["v_low_se"]),
        "wl_to_se_ps": 1e12 * (values["t_se"] - values["t_wl"]),
        "wl_to_dout_ps": 1e12 * (values["t_dout"] - values["t_wl"]),
        "lead_ps": 1e12 * (values["t_wl"] - values["t_rwl"]),
        "untracked_ps": 1e12 * (values["t_se"] - values["t_det"]),
        "detector_mv": 1e3 * (vdd - values["v_rbl_det"]),
        "slew_mv_per_ps": 1e3 * (values["v_low_before"] - values["v_low_se"]) / SLEW_WINDOW_PS,
    }
    for number in (1, 2):
        bl, blb = values[f"bl_{number}"], values[f"blb_{number}"]
        result[f"rbl_low_mv_{number}"] = 1e3 * (vdd - values[f"rbl_{number}"])
        result[f"rbl_kick_mv_{number}"] = 1e3 * (values[f"rbl_end_{number}"] - values[f"rbl_{number}"])
        result[f"bitline_diff_mv_{number}"] = 1e3 * abs(bl - blb)
        result[f"bitline_low_mv_{number}"] = 1e3 * (vdd - min(bl, blb))
    if result["split_mv"] <= 0:
        raise rowdeck.BenchError(f"the split at SE is {result['split_mv']:.1f} mV, "
                                 "of the wrong sign")
    return result


CAPACITANCE_RAW = ["c_bl_ff", "c_rbl_ff", "v_switch"]


def capacitances(values, vdd):
    """Bitline capacitances and the detector threshold, the RBL drop at its DC switching point."""
    for name in ("c_bl_ff", "c_rbl_ff"):
        if not 1 < values[name] < 2000:
            raise rowdeck.BenchError(f"{name} = {values[name]:.4g} fF is not a bitline's capacitance")
    if not 0 < values["v_switch"] < vdd:
        raise rowdeck.BenchError(f"the detector switches at {values['v_switch']:.3f} V, "
                                 f"outside 0 to {vdd} V")
    return {"c_bl_ff": values["c_bl_ff"], "c_rbl_ff": values["c_rbl_ff"],
            "detector_threshold_mv": 1e3 * (vdd - values["v_switch"])}


# The hand split must land within this fraction of the simulated split
HAND_TOLERANCE = 0.25
HAND_TERMS = ("split_mv", "detector_mv", "c_rbl_ff", "c_bl_ff", "slew_mv_per_ps", "untracked_ps",
              "lead_ps")


def hand_split(detector_mv, c_rbl_ff, c_bl_ff, active, slew_mv_per_ps, untracked_ps, lead_ps):
    """split = dV_det C_rbl / (k C_bl) + slew (t_untracked - t_lead)."""
    return detector_mv * c_rbl_ff / (active * c_bl_ff) + slew_mv_per_ps * (untracked_ps - lead_ps)


def hand_check(row, active, tolerance=HAND_TOLERANCE):
    """The hand split of one run beside the simulated one; returns (hand, simulated, passed)."""
    missing = [term for term in HAND_TERMS if not isinstance(row.get(term), (int, float))]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the run")
    for term in ("split_mv", "detector_mv", "c_rbl_ff", "c_bl_ff", "slew_mv_per_ps"):
        if not row[term] > 0:
            raise ValueError(f"{term} = {row[term]} is not positive")
    if not active > 0:
        raise ValueError(f"{active} active replica cells")
    hand = hand_split(row["detector_mv"], row["c_rbl_ff"], row["c_bl_ff"], active,
                      row["slew_mv_per_ps"], row["untracked_ps"], row["lead_ps"])
    return hand, row["split_mv"], abs(hand / row["split_mv"] - 1) <= tolerance
