"""Read-path decks: one extracted bit column with the periphery schematics and the replica path."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from hasp_strap import column, rowdeck, tile

CELLS = Path(__file__).resolve().parents[1] / "cells"
PERIPHERY = ["hs_bl_pad", "hs_precharge", "hs_write_driver", "hs_sense_amp", "hs_out_latch",
             "hs_replica", "hs_replica_trim", "hs_rbl_detect", "hs_wlen_buffer", "hs_row_driver"]

# Extracted cells that replace their schematics with --drawn
DRAWN = ("hs_replica2x16", "hs_replica_trim", "hs_rbl_detect", "hs_wlen_buffer", "hs_row_driver",
         "hs_bl_pad")

# Active replica cells and the replica bitline's precharge instances
REPLICA_ACTIVE = tile.REPLICA_ACTIVE
REPLICA_PRECHARGE = 3

# Column under study and the rows read, first A and then B
COLUMN = 3
ROWS = (0, 15)

CODES = range(8)
LOADS = ("normal", "halved", "column_halved")
WLEN_EDGES_PS = (20, 100)

# Bench controller times in ps. An edge is the 10 to 90% time of a linear ramp.
EDGE_PS = 50
START_PS = 300
SETUP_PS = 150
ADDRESS_AFTER_PS = 100
TAIL_PS = 100
STEP_PS = 1

# Hold the time step to this, because a longer step that lands just before a delayed
# XSPICE event has collapsed the step to 1e-24 s at the slow corner.
MAX_STEP_PS = 5

# Keep the analog trtol. ngspice lowers it to 1 once XSPICE devices are present, and the
# controller's events are breakpoints of their own.
XSPICE_TRTOL = 7

# The bench drops WLEN this long after DONE rises, sooner than the clock-to-output of the kit's
# flip-flops at any corner, so that the write pulse is the shortest a controller could give.
RESPONSE_PS = 100

# Controller clock and the minimum precharge time, counted from DONE low
CLOCK_PS = 1500
PRECHARGE_CYCLES = 1

# PCHB falls one clock after WLEN, because SE falls with PCHB and the output latch needs SE
# high until it has taken the sense amplifier's result
PCHB_AFTER_PS = CLOCK_PS

# A run that has not reached its idle cycle by then has lost a DONE edge
STOP_PS = 30000

# Bitlines and the replica bitline count as precharged within this of VDD
PRECHARGED_V = 0.05

# The bitline slew is taken over this window before SE
SLEW_WINDOW_PS = 50

# Other sense amplifiers on SE see this input difference, so that they resolve at once
OTHER_SPLIT_V = 0.1

# Each read must leave DOUT, and the write the cell, within this fraction of the supply of its data
DOUT_SETTLED = 0.1


def precharge_ps():
    return PRECHARGE_CYCLES * CLOCK_PS


def ramp_ps(edge_ps):
    return edge_ps / 0.8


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


def drawn_replica_column(text, name="hs_replica_column"):
    """The extracted hs_replica2x16 as the bench's replica column.

    Its bit column idles with every word line at VSS and both bitlines at VDD, as the right dummy
    column beside the replica column does in the tile."""
    match = re.search(r"^\.subckt\s+hs_replica2x16\s+(.*)$", text, re.M | re.I)
    if not match:
        raise rowdeck.BenchError("the drawn replica column holds no .subckt hs_replica2x16")
    nodes = []
    for port in match.group(1).split():
        if re.fullmatch(r"WL\d+", port):
            nodes.append("VSS")
        elif port in ("BL", "BLB"):
            nodes.append("VDD")
        elif port in ("RBL", "RBLB", "RWL", "VDD", "VSS"):
            nodes.append(port)
        else:
            raise rowdeck.BenchError(f"the drawn replica column has an unknown port {port}")
    missing = {"RBL", "RBLB", "RWL", "VDD", "VSS"} - set(nodes)
    if missing:
        raise rowdeck.BenchError(f"the drawn replica column has no port {', '.join(sorted(missing))}")
    return "\n".join([f".subckt {name} RBL RBLB RWL VDD VSS",
                      "Xdrawn " + " ".join(nodes) + " hs_replica2x16", f".ends {name}"]) + "\n"


def load_netlists(extracted, variant, folder, drawn=None, drawn_cells=DRAWN):
    """Write the column slice, the replica column and any scaled schematics; returns the includes.

    The halved load takes half of every load on the replica bitline: 8 replica cells on the wire
    at half its R and C, half the padding and half of each trim unit. The column's halved load
    takes the first two only. With drawn, a folder of extracted netlists, the drawn replica
    column, trim, detector, word-line paths and padding replace their schematics, at the
    design's own load. drawn_cells names the ones that do, so that a run can tell what each
    drawn cell moves."""
    variant.check()
    folder = Path(folder)
    slice_text, _ = column.slice_column(extracted, COLUMN, ROWS)
    paths = {}
    if drawn:
        if variant.load != "normal" or variant.active != REPLICA_ACTIVE or variant.pad_scale != 1:
            raise rowdeck.BenchError("the drawn replica path runs only at the design's own load")
        unknown = sorted(set(drawn_cells) - set(DRAWN))
        if unknown or not drawn_cells:
            raise rowdeck.BenchError(f"no drawn cell named {', '.join(unknown) or 'at all'}")
        paths = {name: Path(drawn).resolve() / f"{name}.spice" for name in drawn_cells}
        for path in paths.values():
            if not path.is_file():
                raise rowdeck.BenchError(f"{path}: no such file")
    if "hs_replica2x16" in paths:
        replica = drawn_replica_column(paths["hs_replica2x16"].read_text())
    elif variant.load == "normal":
        replica = column.replica_column(extracted, COLUMN, variant.active)
    else:
        replica = column.replica_column(extracted, COLUMN, variant.active, cells=8, scale=0.5)
    (folder / "column.spice").write_text(slice_text + replica)
    includes = [f".include {paths.get(name) or schematic(name)}" for name in PERIPHERY]
    if "hs_replica2x16" in paths:
        includes.append(f".include {paths['hs_replica2x16']}")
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
    lines += [f"Xpad_bl bl vdd vss {cells['bitline_pad']}",
              f"Xpad_blb blb vdd vss {cells['bitline_pad']}",
              "Xprecharge bl blb pchb vdd hs_precharge",
              "Xwrite bl blb wlw we d vdd vss hs_write_driver",
              "Xsense bl blb se pchb sl slb vdd vss hs_sense_amp",
              "Xlatch sl slb se we dout vdd vss hs_out_latch",
              "Xdout_load_n dout_load dout vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
              "Xdout_load_p dout_load dout vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1"]

    # replica path
    lines += ["Xreplica rbl rblb wli vdd vss hs_replica_column",
              f"Xpad_rbl rbl vdd vss {cells['replica_pad']}",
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
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0", f"VBLX blx 0 {vdd}",
             f"VBLBX blbx 0 {vdd - OTHER_SPLIT_V:.4f}"]
    for bit in range(3):
        lines.append(f"VTRIM{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}")
    return lines


def title(variant, what):
    return (f"* read path, {what}: column {COLUMN}, rows {ROWS[0]} then {ROWS[1]}, code {variant.code}, "
            f"load {variant.load}, {variant.active} active replica cells, padding x{variant.pad_scale:g}")


def controller_lines(vdd, wlen_edge_ps, write=True):
    """An event-driven controller in XSPICE logic: read row A, read row B, write row B, then idle.

    A cycle raises PCHB, then WLEN after the setup time. WLEN falls RESPONSE_PS after DONE rises
    and PCHB PCHB_AFTER_PS after that. The next cycle starts the minimum precharge time after
    DONE falls. WE is high from the start of the write until DONE falls. The last cycle raises
    PCHB only, and the run stops TAIL_PS later. Without the write the third cycle is the idle one."""
    idle = "c4" if write else "c3"
    half = vdd / 2
    first = START_PS
    models = [
        f".model ctl_adc adc_bridge in_low={half:.6g} in_high={half:.6g} rise_delay=1p fall_delay=1p",
        f".model ctl_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 "
        f"t_rise={ramp_ps(EDGE_PS):.1f}p t_fall={ramp_ps(EDGE_PS):.1f}p",
        f".model ctl_dac_wlen dac_bridge out_low=0 out_high={vdd} out_undef=0 "
        f"t_rise={ramp_ps(wlen_edge_ps):.1f}p t_fall={ramp_ps(wlen_edge_ps):.1f}p",
        ".model ctl_high d_pullup load=0",
        ".model ctl_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0",
        ".model ctl_or d_or rise_delay=1p fall_delay=1p",
        ".model ctl_and d_and rise_delay=1p fall_delay=1p",
        ".model ctl_not d_inverter rise_delay=1p fall_delay=1p"]
    delays = {"precharge": (precharge_ps(), 1), "setup": (SETUP_PS, 1),
              "response": (RESPONSE_PS, RESPONSE_PS),
              "pchb_after": (PCHB_AFTER_PS, 1),
              "address": (ADDRESS_AFTER_PS, 1), "tail": (TAIL_PS, 1)}
    for name, (rise, fall) in delays.items():
        models.append(f".model ctl_{name} d_buffer rise_delay={rise}p fall_delay={fall}p")

    lines = ["* bench controller", *models,
             f"VKICK kick 0 pwl(0 0 {first}p 0 {first + 1}p {vdd} {first + 100}p {vdd} {first + 101}p 0)",
             "Ainputs [kick done] [kick_d done_d] ctl_adc",
             "Ahigh one ctl_high",
             "Adone_low done_d done_n ctl_not"]

    # cycle count
    lines += ["Acount1 one start NULL NULL c1 c1n ctl_flop",
              "Acount2 c1 start NULL NULL c2 c2n ctl_flop",
              "Acount3 c2 start NULL NULL c3 c3n ctl_flop",
              "Acount4 c3 start NULL NULL c4 c4n ctl_flop"]

    # next start after the minimum precharge time
    lines += ["Arestart_clear [p c1n] restart_clear ctl_or",
              "Arestart one done_n NULL restart_clear restart NULL ctl_flop",
              "Arestart_wait restart restart_due ctl_precharge",
              "Astart [kick_d restart_due] start ctl_or"]

    # PCHB and WLEN
    lines += ["Awlen_low w w_n ctl_not",
              "Awlen_fell_clear [restart c1n] wlen_fell_clear ctl_or",
              "Awlen_fell one w_n NULL wlen_fell_clear wlen_fell NULL ctl_flop",
              "Apchb_end wlen_fell pchb_end ctl_pchb_after",
              "Apchb one start NULL pchb_end p p_n ctl_flop",
              "Awlen_due p wlen_due ctl_setup",
              "Awlen_end done_d wlen_end ctl_response",
              f"Awlen {idle}n wlen_due NULL wlen_end w NULL ctl_flop"]

    # WE in the third cycle until DONE falls
    if write:
        lines += ["Awrite_next [c2 c3n] write_next ctl_and",
                  "Awrite_end_due done_n write_end_clock ctl_response",
                  "Awrite_end we_d write_end_clock NULL c1n write_end NULL ctl_flop",
                  "Awe write_next start NULL write_end we_d NULL ctl_flop",
                  "Aout_we [we_d] [we] ctl_dac"]
    else:
        lines.append("VWE we 0 0")

    # address moves to row B after the first PCHB fall
    lines += ["Aaddress_due p_n address_due ctl_address",
              "Aselect one address_due NULL c1n row_b row_a ctl_flop",
              f"Afinish {idle} finish_d ctl_tail"]

    # outputs
    lines += ["Aout_pchb [p] [pchb] ctl_dac",
              "Aout_finished [finish_d] [finished] ctl_dac", "Aout_wlen [w] [wlen] ctl_dac_wlen"]
    row_a, row_b = ROWS
    for kind, position in (("pa", 0), ("pb", 1)):
        for line in range(4):
            on_a = address(row_a)[position] == line
            on_b = address(row_b)[position] == line
            node = f"{kind}{line}"
            if on_a == on_b:
                lines.append(f"V{node.upper()} {node} 0 {vdd if on_a else 0}")
            else:
                lines.append(f"Aout_{node} [{'row_b' if on_b else 'row_a'}] [{node}] ctl_dac")
    return lines


def deck(header, includes, cells, vdd, variant, wlen_edge_ps, data, write=True):
    """Read row A, which holds `data`, read row B, which holds its opposite, then write `data`
    into row B, each at the shortest cycle the controller allows."""
    variant.check()
    if data not in (0, 1):
        raise rowdeck.BenchError(f"data {data} is not 0 or 1")
    if not 0 < wlen_edge_ps <= 1000:
        raise rowdeck.BenchError(f"WLEN edge {wlen_edge_ps} ps is outside 0 to 1000 ps")
    row_b = ROWS[1]
    lines = [title(variant, f"WLEN edge {wlen_edge_ps:g} ps and the other sources' {EDGE_PS} ps, "
                            "10 to 90%"), f".include {header}", *includes]
    lines += static_lines(vdd, variant.code)
    lines.append(f"VD d 0 {data * vdd}")
    lines += controller_lines(vdd, wlen_edge_ps, write)
    lines += circuit_lines(cells)

    # stored data
    lines.append(".ic")
    for word in range(rowdeck.WORDS):
        stored = (1 - data) if word == row_b else data
        q, qb = (vdd, 0) if stored else (0, vdd)
        cell = f"xcolumn.xbit_r{word}_c{COLUMN}"
        lines.append(f"+ v({cell}_q)={q} v({cell}_qb)={qb}")
    lines.append(f"+ v(xlatch.o)={(1 - data) * vdd} v(xlatch.ob)={data * vdd}")

    lines += [".control", "set num_threads=1", "option klu", f"option xtrtol={XSPICE_TRTOL}",
              f"let half = {vdd / 2:.6g}",
              f"stop when v(finished) > {vdd / 2:.6g}",
              f"tran {STEP_PS}p {STOP_PS}p 0 {MAX_STEP_PS}p"]
    lines += measures(row_b, data, vdd, write)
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
    lines += ["VPCHB pchb 0 {vdd}", "VWLEN wlen 0 0", "VWE we 0 0", "VD d 0 0"]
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


def measures(row_b, data, vdd, write=True):
    """Control lines that print the raw values of the second read, the write and each PCHB rise."""
    low, high = ("bl", "blb") if data else ("blb", "bl")
    out = "fall" if data else "rise"
    cell = f"xcolumn.xbit_r{row_b}_c{COLUMN}"
    lines = [
        f"meas tran t_finished when v(finished)=$&half rise=1",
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
        "print t_finished t_wl t_rwl t_det t_se t_dout v_high_se v_low_se v_low_before v_rbl_det"]
    for number in cycles(write):
        lines += [f"meas tran t_rise_{number} when v(pchb)={0.01 * vdd:.6g} rise={number + 1}",
                  f"let t_ramp_{number} = t_rise_{number} + {ramp_ps(EDGE_PS):.1f}e-12",
                  f"meas tran rbl_{number} find v(rbl) at=t_rise_{number}",
                  f"meas tran bl_{number} find v(bl) at=t_rise_{number}",
                  f"meas tran blb_{number} find v(blb) at=t_rise_{number}",
                  f"meas tran rbl_end_{number} find v(rbl) at=$&t_ramp_{number}",
                  f"meas tran dout_{number} find v(dout) at=t_rise_{number}",
                  f"print t_rise_{number} rbl_{number} bl_{number} blb_{number} rbl_end_{number} "
                  f"dout_{number}"]
    if not write:
        return lines

    # write of row B
    lines += [
        "meas tran t_wlen_rise when v(wlen)=$&half rise=3",
        "meas tran t_wlen_fall when v(wlen)=$&half fall=3",
        f"let cell_difference = v({cell}_q) - v({cell}_qb)",
        "meas tran t_flip when cell_difference=0 cross=1",
        "meas tran t_pchb_fall when v(pchb)=$&half fall=3",
        "meas tran t_done_fall when v(done)=$&half fall=3",
    ]
    for node in ("bl", "blb", "rbl"):
        lines.append(f"meas tran t_back_{node} when v({node})={vdd - PRECHARGED_V:.6g} rise=last")
    lines.append("print t_wlen_rise t_wlen_fall t_flip t_pchb_fall t_done_fall "
                 "t_back_bl t_back_blb t_back_rbl")

    lines += [f"meas tran q_written find v({cell}_q) at=t_rise_3", "print q_written"]
    return lines


def cycles(write):
    """Cycles after which a PCHB rise is judged: both reads, and the write when there is one."""
    return (1, 2, 3) if write else (1, 2)


READ_RAW = ["t_finished", "t_wl", "t_rwl", "t_det", "t_se", "t_dout", "v_high_se", "v_low_se",
            "v_low_before", "v_rbl_det"]
WRITE_RAW = ["t_wlen_rise", "t_wlen_fall", "t_flip", "t_pchb_fall", "t_done_fall", "t_back_bl",
             "t_back_blb", "t_back_rbl", "q_written"]
WRITE_FIGURES = ["write_pulse_ps", "write_done_ps", "precharge_ps", "precharge_after_done_ps"]


def raw_names(write=True):
    names = READ_RAW + [f"{node}_{number}" for number in cycles(write)
                        for node in ("t_rise", "rbl", "bl", "blb", "rbl_end", "dout")]
    return names + (WRITE_RAW if write else [])


def figures(values, vdd, data, write=True):
    """Figures of the second read, of the write and of the PCHB rise after each cycle.

    Without the write, its figures and those of the third PCHB rise are NaN."""
    for number in cycles(write):
        expected = data if number == 1 else 1 - data
        level = values[f"dout_{number}"]
        if abs(level - expected * vdd) > DOUT_SETTLED * vdd:
            what = "the write" if number == 3 else f"read {number}"
            raise rowdeck.BenchError(f"{what} left DOUT at {level:.3f} V, not at {expected}")
    result = {
        "split_mv": 1e3 * (values["v_high_se"] - values["v_low_se"]),
        "wl_to_se_ps": 1e12 * (values["t_se"] - values["t_wl"]),
        "wl_to_dout_ps": 1e12 * (values["t_dout"] - values["t_wl"]),
        "lead_ps": 1e12 * (values["t_wl"] - values["t_rwl"]),
        "untracked_ps": 1e12 * (values["t_se"] - values["t_det"]),
        "detector_mv": 1e3 * (vdd - values["v_rbl_det"]),
        "slew_mv_per_ps": 1e3 * (values["v_low_before"] - values["v_low_se"]) / SLEW_WINDOW_PS,
        "cycle_ps": 1e12 * (values["t_rise_2"] - values["t_rise_1"]),
    }
    if result["split_mv"] <= 0:
        raise rowdeck.BenchError(f"the split at SE is {result['split_mv']:.1f} mV, "
                                 "of the wrong sign")
    result.update(write_figures(values, vdd, data) if write
                  else {name: math.nan for name in WRITE_FIGURES})
    for number in (1, 2, 3):
        if number not in cycles(write):
            for name in PCHB_FIGURES:
                result[f"{name}_{number}"] = math.nan
            continue
        bl, blb = values[f"bl_{number}"], values[f"blb_{number}"]
        result[f"rbl_low_mv_{number}"] = 1e3 * (vdd - values[f"rbl_{number}"])
        result[f"rbl_kick_mv_{number}"] = 1e3 * (values[f"rbl_end_{number}"] - values[f"rbl_{number}"])
        result[f"bitline_diff_mv_{number}"] = 1e3 * abs(bl - blb)
        result[f"bitline_low_mv_{number}"] = 1e3 * (vdd - min(bl, blb))
    return result


PCHB_FIGURES = ["rbl_low_mv", "rbl_kick_mv", "bitline_diff_mv", "bitline_low_mv"]


def write_figures(values, vdd, data):
    """The write pulse, when the cell flipped, and the precharge after the write.

    The precharge ends when the last of BL, BLB and RBL rises through VDD less PRECHARGED_V."""
    if abs(values["q_written"] - data * vdd) > DOUT_SETTLED * vdd:
        raise rowdeck.BenchError(f"the write left row {ROWS[1]} at Q = {values['q_written']:.3f} V, "
                                 f"not at {data}")

    # A node still low at the next PCHB rise would leave its last crossing in an earlier cycle
    low = [node for node in ("bl", "blb", "rbl") if values[f"{node}_3"] < vdd - PRECHARGED_V]
    if low:
        raise rowdeck.BenchError(f"{', '.join(low)} not back within {1e3 * PRECHARGED_V:g} mV of VDD "
                                 "when PCHB rose after the write")
    back = max(values[f"t_back_{node}"] for node in ("bl", "blb", "rbl"))
    result = {
        "write_pulse_ps": 1e12 * (values["t_wlen_fall"] - values["t_wlen_rise"]),
        "write_done_ps": 1e12 * (values["t_flip"] - values["t_wlen_rise"]),
        "precharge_ps": 1e12 * (back - values["t_pchb_fall"]),
        "precharge_after_done_ps": 1e12 * (back - values["t_done_fall"]),
    }
    if result["write_done_ps"] <= 0:
        raise rowdeck.BenchError(f"row {ROWS[1]} flipped before the write's WLEN rose")
    if result["precharge_ps"] <= 0:
        raise rowdeck.BenchError("the bitlines were back at VDD before PCHB fell after the write")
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


# The lumped precharge must land within this fraction of the bench's precharge time
LUMPED_TOLERANCE = 0.25

# Nominal capacitance of hs_bl_pad in inversion
PAD_FF = 120


def lumped_precharge_deck(header, vdd, c_bl_ff):
    """One hs_precharge on two lumped bitlines, BL at VDD and BLB at 0 V as a write leaves them,
    from PCHB falling at the bench's edge to BLB within PRECHARGED_V of VDD.

    Each bitline is an hs_bl_pad and a linear capacitor for the rest of c_bl_ff. The pad stays
    a MOS gate because its capacitance drops below threshold, which a linear capacitor of the
    whole c_bl_ff would miss by about a third."""
    fall = 100
    lines = ["* lumped precharge of one bitline pair after a write", f".include {header}",
             f".include {schematic('hs_precharge')}", f".include {schematic('hs_bl_pad')}",
             f"VDD vdd 0 {vdd}",
             f"VPCHB pchb 0 pwl(0 {vdd} {fall}p {vdd} {fall + ramp_ps(EDGE_PS):.1f}p 0)",
             "Xprecharge bl blb pchb vdd hs_precharge",
             "Xpad_bl bl vdd vss hs_bl_pad", "Xpad_blb blb vdd vss hs_bl_pad", "VSS vss 0 0",
             f"CBL bl 0 {c_bl_ff - PAD_FF:.4g}f", f"CBLB blb 0 {c_bl_ff - PAD_FF:.4g}f",
             f".ic v(bl)={vdd} v(blb)=0",
             ".control", "set num_threads=1", "option klu", "tran 1p 5n",
             f"meas tran t_pchb_fall when v(pchb)={vdd / 2:.6g} fall=1",
             f"meas tran t_back when v(blb)={vdd - PRECHARGED_V:.6g} rise=1",
             "print t_pchb_fall t_back", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lumped_precharge_ps(folder, header, vdd, c_bl_ff):
    if not c_bl_ff > PAD_FF:
        raise rowdeck.BenchError(f"a bitline of {c_bl_ff} fF cannot hold a pad of {PAD_FF} fF")
    output = rowdeck.run(lumped_precharge_deck(header, vdd, c_bl_ff), folder, "lumped_precharge")
    values = rowdeck.printed(output, ["t_pchb_fall", "t_back"])
    return 1e12 * (values["t_back"] - values["t_pchb_fall"])
