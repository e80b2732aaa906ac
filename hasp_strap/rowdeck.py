"""Full-row read decks on the extracted hs_sram16x16, and the ngspice runs behind the row benches.

A bench command runs under signoff, which sets SIGNOFF_HEADER (models, corner, temperature and
.param vdd) and SIGNOFF_NETLIST (the extracted tile). Outside signoff, `--corner` writes the same
header from the kit's corner libraries and `--netlist` names the extracted tile."""

import argparse
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from hasp_strap import netlist, tile
from hasp_strap.cells import bitcell

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sram16x16.limits.toml"
MODELS = "libs.tech/ngspice/models"
TOP = "hs_sram16x16"
BITS, WORDS, SPAN = 16, 16, 8

# Stored value of Q in every cell of the read row; Kato's "Low" data has Q low
PATTERNS = {"low": 0, "high": 1}


class BenchError(RuntimeError):
    """A deck could not be written or run, or its output could not be read."""


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise BenchError(f"no ihp-sg13g2 kit under {root.parent}")
    return root


# Skewed processes at the nominal supply and temperature, for studies beyond the specification's corners
SKEWED = [{"name": "sf", "process": "sf", "vdd": 1.20, "temp": 25},
          {"name": "fs", "process": "fs", "vdd": 1.20, "temp": 25}]


def corner_settings(name, limits=LIMITS):
    """The [[corner]] table of the specification named name or by its process, or a skewed corner."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    chosen = [c for c in corners if name in (c["name"], c["process"])]
    if not chosen:
        chosen = [c for c in SKEWED if name == c["name"]]
    if len(chosen) != 1:
        raise BenchError(f"{limits} has no single corner named {name}")
    return chosen[0]


def corner_header(name, limits=LIMITS, seed=None):
    """The .lib, .temp and .param lines of a corner of the specification.

    A seed draws one sample of the transistors' local mismatch. The extracted wires are plain
    R and C elements, which the kit's passive mismatch does not reach."""
    corner = corner_settings(name, limits)
    models = kit_root() / MODELS
    mismatch = [] if seed is None else [f".option seed={int(seed)}"]
    return "\n".join([
        f"* {corner['name']}" + ("" if seed is None else f", mismatch sample {int(seed)}"),
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}" + ("" if seed is None else "_mismatch"),
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        *mismatch,
    ]) + "\n"


def add_arguments(parser):
    parser.add_argument("--corner", help="corner of the specification, outside signoff")
    parser.add_argument("--netlist", help="extracted tile, outside signoff")
    parser.add_argument("--out", help="run folder, outside signoff")
    parser.add_argument("--row", type=int, default=0, help="word line of the read row")
    parser.add_argument("--span", type=int, default=SPAN, help="bit columns between straps")


def environment(args):
    """Header, netlist and run folder, from signoff or from the command line."""
    if os.environ.get("SIGNOFF_NETLIST"):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        if not (args.corner and args.netlist and args.out):
            raise BenchError("outside signoff give --corner, --netlist and --out")
        folder = Path(args.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corner_header(args.corner))
        cells = Path(args.netlist).resolve()
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    if not 0 <= args.row < WORDS:
        raise BenchError(f"row {args.row} is outside 0 to {WORDS - 1}")
    return header, cells, folder


def strap_side_columns(bits=BITS, span=SPAN):
    """Bit columns with a strap column beside them."""
    placed, _ = tile.columns(bits, span, bitcell.geometry())
    sides = set()
    for left, right in zip(placed, placed[1:]):
        if left.kind == "bit" and right.kind == "strap":
            sides.add(left.index)
        if left.kind == "strap" and right.kind == "bit":
            sides.add(right.index)
    return sorted(sides)


def short_form_columns(span=SPAN):
    """The strap-side cell and the mid-span cell of the first span."""
    return [0, span // 2 - 1]


def chosen_columns(text, span=SPAN):
    """Bit columns from a --columns argument: comma-separated, 'all', or empty for the short form."""
    if text == "all":
        return list(range(BITS))
    if not text:
        return short_form_columns(span)
    try:
        columns = [int(column) for column in text.split(",")]
    except ValueError:
        raise BenchError(f"columns {text!r} are not whole numbers") from None
    outside = [column for column in columns if not 0 <= column < BITS]
    if outside:
        raise BenchError(f"columns {outside} lie outside 0 to {BITS - 1}")
    return columns


def cell_node(row, column, side):
    return f"xdut.xbit_r{row}_c{column}_{side}"


def array_lines(header, cells, row, pattern):
    """The tile with the word line of one row high, every bitline at VDD and the data set."""
    if pattern not in PATTERNS:
        raise BenchError(f"unknown data pattern {pattern}")
    lines = [f".include {header}", f".include {cells}", "VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for word in range(WORDS):
        level = "{vdd}" if word == row else "0"
        lines.append(f"VWL{word} wl{word} 0 {level}")
    for bit in range(BITS):
        lines.append(f"VBL{bit} bl{bit} 0 {{vdd}}")
        lines.append(f"VBLB{bit} blb{bit} 0 {{vdd}}")
    ports = [port.lower() for port in netlist.tile_ports(BITS, WORDS)]
    lines.append("Xdut " + " ".join(ports) + f" {TOP}")

    # whole array holds the pattern
    q, qb = ("{vdd}", "0") if PATTERNS[pattern] else ("0", "{vdd}")
    lines.append(".nodeset")
    for word in range(WORDS):
        for bit in range(BITS):
            lines.append(f"+ v({cell_node(word, bit, 'q')})={q} v({cell_node(word, bit, 'qb')})={qb}")
    return lines


# A read cell draws tens of uA from the bitline of its low node; a closed access device, nA
MIN_READ_CURRENT = 1e-6
PROBES = ("q", "qb", "i_bl", "i_blb")


def probe_lines(row, columns):
    """Control lines that print the supply and, for each column, Q, QB and both bitline currents."""
    lines = ["let supply = v(vdd)", "print supply"]
    for column in columns:
        lines += [f"let q_c{column} = v({cell_node(row, column, 'q')})",
                  f"let qb_c{column} = v({cell_node(row, column, 'qb')})",
                  f"let i_bl_c{column} = -i(vbl{column})",
                  f"let i_blb_c{column} = -i(vblb{column})"]
        lines += [f"print {name}_c{column}" for name in PROBES]
    return lines


def read_side(pattern):
    """The bitline current of the cell's low node, which carries the read current."""
    return "i_bl" if PATTERNS[pattern] == 0 else "i_blb"


def checked_probes(text, pattern, columns, extra=()):
    """Printed probe values, after checking that every cell holds the pattern and is read."""
    names = [f"{name}_c{column}" for column in columns for name in PROBES]
    values = printed(text, names + ["supply"] + list(extra))
    check_pattern(values, pattern, columns)
    check_read_current(values, pattern, columns)
    return values


def check_read_current(values, pattern, columns):
    """Every cell of the read row must draw current from the bitline of its low node.

    Without it the word line is not high and the bench would judge a cell in hold."""
    side = read_side(pattern)
    weak = [f"column {column} ({values[f'{side}_c{column}'] * 1e6:.3g} uA)" for column in columns
            if values[f"{side}_c{column}"] < MIN_READ_CURRENT]
    if weak:
        raise BenchError(f"no read current under All-{pattern.capitalize()} data: " + ", ".join(weak))


def check_pattern(values, pattern, columns):
    """Every cell of the read row must still hold the pattern at the operating point.

    values holds supply and q_cN, qb_cN of each column, in volt."""
    supply = values["supply"]
    low_q = PATTERNS[pattern] == 0
    wrong = []
    for column in columns:
        q, qb = values[f"q_c{column}"], values[f"qb_c{column}"]
        holds = q < supply / 2 < qb if low_q else qb < supply / 2 < q
        if not holds:
            wrong.append(f"column {column} (Q {q:.3f} V, QB {qb:.3f} V)")
    if wrong:
        raise BenchError(f"cells lost the All-{pattern.capitalize()} data: " + ", ".join(wrong))


def run(deck_text, folder, name):
    """Run one deck in batch with one thread and return its standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    output = (result.stdout + result.stderr).splitlines()
    failures = [line for line in output
                if re.search(r"\berror\b|singular|timestep too small|no convergence", line, re.I)]

    # A singular matrix that gmin or source stepping then solved is no failure
    singular = [k for k, line in enumerate(output)
                if re.fullmatch(r"Warning: singular matrix: .*", line.strip())]
    solved = [k for k, line in enumerate(output)
              if re.search(r"(gmin|source) stepping completed", line, re.I)]
    if singular and solved and singular[-1] < solved[-1]:
        failures = [line for line in failures if not re.fullmatch(r"Warning: singular matrix: .*",
                                                                  line.strip())]
    if result.returncode != 0 or failures:
        raise BenchError(f"ngspice failed on {deck}: " + "; ".join(failures[:3]))
    return result.stdout


def read_vectors(path, count, minimum=2):
    """The sweep and count vectors of a wrdata file, which writes each vector as (sweep, value)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line[:60]!r}") from None
        if len(values) != 2 * count or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: expected {2 * count} finite columns: {line[:60]!r}")
        rows.append(values)
    if len(rows) < minimum:
        raise BenchError(f"{path}: fewer than {minimum} points")
    sweep = [row[0] for row in rows]
    return sweep, [[row[2 * k + 1] for row in rows] for k in range(count)]


def printed(text, names):
    """Values of ngspice `print` lines NAME = VALUE, for each of names."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([\w.()\[\]]+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable value in {line!r}") from None
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing[:4])}")
    return {name: values[name.lower()] for name in names}


def parser(description):
    result = argparse.ArgumentParser(description=description)
    add_arguments(result)
    return result
