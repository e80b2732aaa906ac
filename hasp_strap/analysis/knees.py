"""Knee nodes of the bitcells in a netlist extracted by Magic.

The knee of a bitcell is the source of each of its two pull-down NMOS (Kato et al., section
II-A). We find them by connectivity, never by node name: knee A is the far terminal of the NMOS
whose gate is on QB and whose channel touches Q, knee B the same with Q and QB exchanged. With
wire resistance Magic splits a net into pieces named NET__something, so nets are compared by
the part before the first "__" while the knees are returned as the exact pieces.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

NMOS_MODEL = "sg13_lv_nmos"
PMOS_MODEL = "sg13_lv_pmos"
MOS_MODELS = (NMOS_MODEL, PMOS_MODEL)


class KneeError(ValueError):
    """The netlist cannot be read, or a bitcell has no single knee on ground."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    line: int
    parameters: dict[str, str] = field(default_factory=dict, compare=False)


def _logical_lines(p: Path, lines: list[str]) -> list[tuple[int, str]]:
    """Join "+" continuation lines; drop blank lines and "*" comments.

    Each logical line keeps the number of its first physical line.
    """
    joined: list[tuple[int, str]] = []
    for n, line in enumerate(lines, start=1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not joined:
                raise KneeError(f"{p}:{n}: continuation line with nothing to continue")
            first, text = joined[-1]
            joined[-1] = (first, f"{text} {s[1:].strip()}")
        else:
            joined.append((n, s))
    return joined


def _split_parameters(p: Path, n: int, fields: list[str]) -> tuple[list[str], dict[str, str]]:
    """Positional fields up to the first key=value, then the parameters."""
    positional: list[str] = []
    parameters: dict[str, str] = {}
    for item in fields:
        if "=" in item:
            key, _, value = item.partition("=")
            if not key or not value:
                raise KneeError(f"{p}:{n}: garbled parameter {item!r}")
            parameters[key.lower()] = value
        elif parameters:
            raise KneeError(f"{p}:{n}: field {item!r} after the parameters")
        else:
            positional.append(item)
    return positional, parameters


def _device(p: Path, n: int, text: str) -> Device | None:
    """A MOS device from an X line, or None for an instance of another model."""
    fields = text.split()
    if len(fields) < 5:
        raise KneeError(f"{p}:{n}: X line with {len(fields)} fields, need at least 5: "
                        f"{text[:80]!r}")
    positional, parameters = _split_parameters(p, n, fields[1:])
    if len(positional) < 2:
        raise KneeError(f"{p}:{n}: X line without nodes and a model: {text[:80]!r}")
    *nodes, model = positional
    model = model.lower()
    if model not in MOS_MODELS:
        return None
    if len(nodes) != 4:
        raise KneeError(f"{p}:{n}: {model} with {len(nodes)} terminals, need d g s b: "
                        f"{text[:80]!r}")
    drain, gate, source, bulk = (node.lower() for node in nodes)
    return Device(fields[0], drain, gate, source, bulk, model, n, parameters)


def _check_two_terminal(p: Path, n: int, text: str) -> None:
    fields = text.split()
    if len(fields) < 4:
        raise KneeError(f"{p}:{n}: {fields[0][0].upper()} line with {len(fields)} fields, "
                        f"need a name, two nodes and a value: {text[:80]!r}")


def read_subckt(path, name: str) -> tuple[list[str], list[Device]]:
    """Ports (lower case) and MOS devices of subcircuit `name` in a SPICE file.

    Only X devices of the models sg13_lv_nmos and sg13_lv_pmos are returned, with their nodes
    in lower case because ngspice is case-insensitive. R and C lines are checked for their
    nodes and value and left out. Any other element or card inside the subcircuit raises
    KneeError, to avoid losing a device we cannot read.
    """
    p = Path(path)
    if not p.is_file():
        raise KneeError(f"{p}: no such file")
    try:
        lines = p.read_text(encoding="utf-8", errors="strict").splitlines()
    except UnicodeDecodeError as exc:
        raise KneeError(f"{p}: not a text file ({exc})") from None
    wanted = name.lower()
    ports: list[str] | None = None
    devices: list[Device] = []
    start = 0
    inside = False
    for n, text in _logical_lines(p, lines):
        fields = text.split()
        card = fields[0].lower()
        if not inside:
            if card == ".subckt" and len(fields) > 1 and fields[1].lower() == wanted:
                if ports is not None:
                    raise KneeError(f"{p}:{n}: subcircuit {name} defined again "
                                    f"(first at line {start})")
                ports = [port.lower() for port in fields[2:] if "=" not in port]
                start = n
                inside = True
            continue
        if card == ".ends":
            inside = False
        elif card[0] == "x":
            device = _device(p, n, text)
            if device is not None:
                devices.append(device)
        elif card[0] in "rc":
            _check_two_terminal(p, n, text)
        else:
            raise KneeError(f"{p}:{n}: unexpected line in subcircuit {name}: {text[:80]!r}")
    if ports is None:
        raise KneeError(f"{p}: no subcircuit {name}")
    if inside:
        raise KneeError(f"{p}:{start}: subcircuit {name} has no .ends")
    return ports, devices


def base_net(node: str) -> str:
    """Net of a node: the part before the first "__", lower case.

    For example VSS__label48xt225 is on vss and xbit_r0_c1_q__a_1450_133t0 on xbit_r0_c1_q.
    """
    return node.split("__", 1)[0].lower()


def _pull_down(devices, gate_net: str, drain_net: str, ground: str) -> tuple[str, Device]:
    """The far terminal of the one NMOS gated by gate_net with its channel on drain_net."""
    found: list[tuple[str, Device]] = []
    for device in devices:
        if device.model != NMOS_MODEL or base_net(device.gate) != gate_net:
            continue
        if base_net(device.drain) == drain_net:
            found.append((device.source, device))
        elif base_net(device.source) == drain_net:
            found.append((device.drain, device))
    if not found:
        raise KneeError(f"no NMOS with its gate on {gate_net} and a terminal on {drain_net}")
    if len(found) > 1:
        names = ", ".join(f"{device.name} (line {device.line})" for _, device in found)
        raise KneeError(f"{len(found)} NMOS with their gate on {gate_net} and a terminal on "
                        f"{drain_net}: {names}")
    knee, device = found[0]
    if base_net(knee) != ground:
        raise KneeError(f"{device.name} (line {device.line}), the pull-down of {drain_net}, "
                        f"has its knee {knee} on {base_net(knee)}, not on {ground}")
    return knee, device


def find_knees(devices, q: str, qb: str, ground: str = "vss") -> tuple[str, str]:
    """Knee nodes (A, B) of the bitcell with storage nets q and qb.

    Knee A is the pull-down of Q (gate on QB), knee B the pull-down of QB (gate on Q). Drain and
    source may be listed in either order. Raises KneeError unless each side has exactly one such
    NMOS and its knee is on the ground net.
    """
    q, qb, ground = q.lower(), qb.lower(), ground.lower()
    if q == qb:
        raise KneeError(f"q and qb are the same net {q}")
    knee_a, _ = _pull_down(devices, qb, q, ground)
    knee_b, _ = _pull_down(devices, q, qb, ground)
    return knee_a, knee_b


def cell_nets(row: int, column: int) -> tuple[str, str]:
    """Q and QB of bitcell Xbit_r{row}_c{column} as the extraction names them."""
    return f"xbit_r{row}_c{column}_q", f"xbit_r{row}_c{column}_qb"


def row_knees(devices, row: int, columns) -> dict[int, tuple[str, str]]:
    """Knee nodes (A, B) of each given column of one row."""
    return {column: find_knees(devices, *cell_nets(row, column)) for column in columns}


def check_mirrored_row(knees: dict[int, tuple[str, str]], span: int) -> None:
    """Check that mirrored neighbours share one knee node and nothing else.

    Column 0 of each strap span is mirrored, so columns 0 and 1 share knee A, 1 and 2 knee B,
    and so on. Two columns on either side of a strap share no knee. Only pairs of adjacent
    columns that are both in `knees` are checked. Raises KneeError listing every break.
    """
    if span < 2 or span % 2:
        raise KneeError(f"strap span {span} must be even and at least 2")
    breaks: list[str] = []
    for column in sorted(knees):
        neighbour = column + 1
        if neighbour not in knees:
            continue
        left, right = knees[column], knees[neighbour]
        if neighbour % span == 0:
            common = set(left) & set(right)
            if common:
                breaks.append(f"columns {column} and {neighbour} sit across a strap but share "
                              f"{', '.join(sorted(common))}")
            continue
        shared, other = (0, 1) if column % 2 == 0 else (1, 0)
        label, other_label = "AB"[shared], "AB"[other]
        if left[shared] != right[shared]:
            breaks.append(f"columns {column} and {neighbour} do not share knee {label}: "
                          f"{left[shared]} and {right[shared]}")
        if left[other] == right[other]:
            breaks.append(f"columns {column} and {neighbour} share knee {other_label} "
                          f"{left[other]}, expected only knee {label}")
        if left[other] == right[shared] or left[shared] == right[other]:
            breaks.append(f"columns {column} and {neighbour} share a knee A with a knee B")
    if breaks:
        raise KneeError("; ".join(breaks))


def check_extracted_row(path, subckt: str = "hs_sram16x16", row: int = 0,
                        columns=range(16), span: int = 8) -> dict[int, tuple[str, str]]:
    """Knees of one row of an extracted array, checked for the mirrored sharing."""
    _, devices = read_subckt(path, subckt)
    knees = row_knees(devices, row, columns)
    check_mirrored_row(knees, span)
    return knees


def _column_range(text: str) -> range:
    first, _, last = text.partition("-")
    try:
        low = int(first)
        high = int(last) if last else low
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a column or range of columns: {text!r}") from None
    if low < 0 or high < low:
        raise argparse.ArgumentTypeError(f"empty or negative range of columns: {text!r}")
    return range(low, high + 1)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m hasp_strap.analysis.knees",
        description="Knee nodes of one row of bitcells in an extracted netlist.")
    parser.add_argument("netlist", help="SPICE netlist extracted by Magic")
    parser.add_argument("--subckt", default="hs_sram16x16", help="default hs_sram16x16")
    parser.add_argument("--row", type=int, default=0, help="default 0")
    parser.add_argument("--columns", type=_column_range, default=range(16),
                        help="column or range FIRST-LAST, default 0-15")
    parser.add_argument("--span", type=int, default=8, help="bit columns between straps")
    args = parser.parse_args(argv)
    try:
        _, devices = read_subckt(args.netlist, args.subckt)
        knees = row_knees(devices, args.row, args.columns)
    except KneeError as exc:
        print(f"knees: error: {exc}", file=sys.stderr)
        return 1
    print(f"{'column':>6}  {'knee_a':<24}  knee_b")
    for column, (knee_a, knee_b) in knees.items():
        print(f"{column:>6}  {knee_a:<24}  {knee_b}")
    try:
        check_mirrored_row(knees, args.span)
    except KneeError as exc:
        print(f"knees: error: {exc}", file=sys.stderr)
        return 1
    print("mirrored neighbours share their knees")
    return 0


if __name__ == "__main__":
    sys.exit(main())
