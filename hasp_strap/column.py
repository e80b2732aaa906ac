"""One bit column cut out of the extracted hs_sram16x16, and the replica bitline built on its wire.

Magic names the pieces of a net NET__something, so a piece belongs to bit column c when its net
is BLc or BLBc, or to a cell of that column when it starts with xbit_rR_cC_. The slice keeps every
device that touches the column, the access devices of the word lines that a bench opens (so
that each word line carries its whole row of gates), and the whole R and C network of VDD, VSS
and the word lines. Every other net is an unselected bitline or a cell node of another column,
held at a supply during a read, so its coupling capacitance goes to VSS and its devices and
wires are left out."""

import re
from dataclasses import dataclass, field

from hasp_strap import netlist
from hasp_strap.rowdeck import BITS, WORDS, BenchError
from hasp_strap.tile import spread

GLOBAL = re.compile(r"(VDD|VSS|WL\d+)(__.*)?$")


def net(node):
    return node.split("__", 1)[0]


def column_node(node, column):
    name = net(node)
    return (name in (f"BL{column}", f"BLB{column}")
            or re.match(rf"xbit_r\d+_c{column}_", name) is not None)


@dataclass
class Extracted:
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def parse(text):
    """Ports, devices (name, four nodes, rest) and R and C elements of the flat extracted tile."""
    logical = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not logical:
                raise BenchError(f"line {number}: continuation with nothing to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + stripped[1:].strip())
        else:
            logical.append((number, stripped))
    subckts = [fields for _, fields in logical if fields.lower().startswith(".subckt")]
    if len(subckts) != 1 or not any(fields.lower().startswith(".ends") for _, fields in logical):
        raise BenchError("the extracted tile must hold exactly one complete .subckt")
    result = Extracted(ports=subckts[0].split()[2:])
    for number, fields in logical:
        head = fields[0].upper()
        words = fields.split()
        if head == ".":
            continue
        if head == "X":
            if len(words) < 6 or "=" in "".join(words[1:6]):
                raise BenchError(f"line {number}: device without four nodes and a model")
            result.devices.append((words[0], words[1:5], " ".join(words[5:])))
        elif head in "RC":
            if len(words) != 4:
                raise BenchError(f"line {number}: {head} element without two nodes and a value")
            (result.resistors if head == "R" else result.capacitors).append(
                (words[0], words[1], words[2], words[3]))
        else:
            raise BenchError(f"line {number}: unexpected element {words[0]}")
    missing = [port for port in netlist.tile_ports(BITS, WORDS) if port not in result.ports]
    if missing:
        raise BenchError(f"the extracted tile has no port {', '.join(missing[:3])}")
    return result


def column_ports():
    return ["BL", "BLB"] + [f"WL{w}" for w in range(WORDS)] + ["VDD", "VSS"]


def slice_column(extracted, column, open_rows, name="hs_column"):
    """Subcircuit NAME (BL BLB WL0..WL15 VDD VSS) holding bit column `column` of the tile."""
    if not 0 <= column < BITS:
        raise BenchError(f"column {column} is outside 0 to {BITS - 1}")
    opened = {f"WL{row}" for row in open_rows}

    def kept(node):
        return column_node(node, column) or GLOBAL.match(node) is not None

    def rename(node):
        if node in (f"BL{column}", f"BLB{column}"):
            return node[:-len(str(column))]
        return node if kept(node) else "VSS"

    lines = [f".subckt {name} " + " ".join(column_ports())]
    count = {"devices": 0, "gates": 0}
    for device, nodes, rest in extracted.devices:
        own = any(column_node(node, column) for node in nodes)
        gate = net(nodes[1]) in opened
        if own or gate:
            lines.append(f"{device} " + " ".join(rename(node) for node in nodes) + f" {rest}")
            count["devices" if own else "gates"] += 1
    for element, a, b, value in extracted.resistors:
        if kept(a) and kept(b):
            lines.append(f"{element} {rename(a)} {rename(b)} {value}")
        elif kept(a) or kept(b):
            raise BenchError(f"{element} joins the column to another net")
    for element, a, b, value in extracted.capacitors:
        if kept(a) or kept(b):
            lines.append(f"{element} {rename(a)} {rename(b)} {value}")
    lines.append(f".ends {name}")
    if count["devices"] == 0:
        raise BenchError(f"no device of column {column} in the extracted tile")
    return "\n".join(lines) + "\n", count


def replica_column(extracted, column, active, cells=WORDS, scale=1.0, name="hs_replica_column"):
    """hs_replica cells hung on the BL wire of a bit column, where its bitcells' access devices sat.

    The subcircuit has the ports RBL, RBLB, RWL, VDD and VSS. `cells` of the 16 taps carry a
    replica cell, spread evenly, and `active` of those take their word line from RWL while the
    rest have it at VSS. scale multiplies every R and C of the wire; the halved replica load
    uses 0.5 with 8 cells."""
    if not 0 < active <= cells <= WORDS:
        raise BenchError(f"{active} active of {cells} replica cells do not fit {WORDS} rows")
    bitline = f"BL{column}"
    taps = {}
    for device, nodes, rest in extracted.devices:
        drain, gate, source = nodes[:3]
        if net(gate).startswith("WL") and net(gate)[2:].isdigit():
            for terminal in (drain, source):
                if net(terminal) == bitline:
                    taps.setdefault(int(net(gate)[2:]), terminal)
    if sorted(taps) != list(range(WORDS)):
        raise BenchError(f"column {column} has access devices on rows {sorted(taps)}, "
                         f"not on every row")

    def rename(node):
        if net(node) != bitline:
            return "VSS"
        return "RBL" if node == bitline else node.replace(bitline + "__", "rbl__", 1)

    rows = spread(WORDS, cells)
    on = {rows[k] for k in spread(cells, active)}
    lines = [f".subckt {name} RBL RBLB RWL VDD VSS"]
    for row in rows:
        word = "RWL" if row in on else "VSS"
        lines.append(f"Xreplica{row} {rename(taps[row])} RBLB {word} VDD VSS hs_replica")
    for element, a, b, value in extracted.resistors:
        if net(a) == bitline and net(b) == bitline:
            lines.append(f"{element} {rename(a)} {rename(b)} {scaled(value, scale)}")
    for element, a, b, value in extracted.capacitors:
        if bitline in (net(a), net(b)):
            lines.append(f"{element} {rename(a)} {rename(b)} {scaled(value, scale)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value_of(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise BenchError(f"unreadable value {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def scaled(text, scale):
    return text if scale == 1.0 else f"{value_of(text) * scale:.6g}"
