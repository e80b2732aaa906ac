"""The read-path bench at several corners, WLEN edges, trim codes and replica loads, into a table."""

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hasp_strap import readpath
from hasp_strap.studies.array import gather

REPO = Path(__file__).resolve().parents[2]
BENCH = REPO / "benches" / "read_path.py"
KEYS = ["corner", "wlen_edge_ps", "code", "load", "active", "pad_scale"]
FIGURES = ["split_mv", "wl_to_se_ps", "wl_to_dout_ps", "lead_ps", "untracked_ps", "detector_mv",
           "slew_mv_per_ps", "rbl_low_mv_1", "rbl_kick_mv_1", "bitline_diff_mv_1", "bitline_low_mv_1",
           "rbl_low_mv_2", "rbl_kick_mv_2", "bitline_diff_mv_2", "bitline_low_mv_2", "c_bl_ff", "c_rbl_ff",
           "detector_threshold_mv"]

# Lever runs: each changes one of k and the padding from the design, at both ends of the trim
LEVER_ACTIVE = (6, 8)
LEVER_PAD_SCALES = (0.75, 1.25)
LEVER_CODES = (0, 7)


@dataclass(frozen=True)
class Case:
    corner: str
    wlen_edge_ps: float
    code: int
    load: str
    active: int = readpath.REPLICA_ACTIVE
    pad_scale: float = 1.0

    def keys(self):
        return [self.corner, f"{self.wlen_edge_ps:g}", self.code, self.load, self.active,
                f"{self.pad_scale:g}"]

    def folder(self, out):
        return (Path(out) / self.corner / f"edge{self.wlen_edge_ps:g}" / f"k{self.active}_pad{self.pad_scale:g}"
                / f"code{self.code}_{self.load}")


def cases(corners, edges, codes, loads, levers=False):
    result = [Case(corner, edge, code, load) for corner in corners for edge in edges
              for code in codes for load in loads]
    if levers:
        corner, edge = corners[0], edges[0]
        result += [Case(corner, edge, code, load, active=active) for active in LEVER_ACTIVE
                   for code in LEVER_CODES for load in ("normal", "halved")]
        result += [Case(corner, edge, code, load, pad_scale=scale) for scale in LEVER_PAD_SCALES
                   for code in LEVER_CODES for load in ("normal", "halved")]
    return result


def parse_figures(text, case):
    figures = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        try:
            if not separator:
                raise ValueError
            figures[name] = float(value)
        except ValueError:
            raise RuntimeError(f"{case}: unreadable line {line!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"{case}: no {', '.join(missing[:3])} in the bench's output")
    return figures


def run_case(case, netlist, out):
    command = [sys.executable, str(BENCH), "--corner", case.corner, "--netlist", str(netlist),
               "--out", str(case.folder(out)), "--code", str(case.code), "--load", case.load,
               "--wlen-edge", f"{case.wlen_edge_ps:g}", "--active", str(case.active),
               "--pad-scale", f"{case.pad_scale:g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{case}: {result.stderr.strip()}")
    return parse_figures(result.stdout, case)


def write_table(path, command, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {command}; do not edit by hand\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(KEYS + FIGURES)
        for case, figures in rows:
            writer.writerow(case.keys() + [f"{figures[name]:.3f}" for name in FIGURES])


def read_table(path):
    """Rows of a read-path table as dictionaries of text keys and float figures."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != KEYS + FIGURES:
        raise ValueError(f"{path}: the header is not {','.join(KEYS + FIGURES)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(value in (None, "") for value in row.values()):
            raise ValueError(f"{path}: row {number} has missing or extra fields")
        try:
            rows.append({**{key: row[key] for key in KEYS},
                         **{name: float(row[name]) for name in FIGURES}})
        except ValueError:
            raise ValueError(f"{path}: row {number} holds a figure that is not a number") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="extracted hs_sram16x16")
    parser.add_argument("--out", required=True, help="folder of the runs")
    parser.add_argument("--table", required=True, help="CSV to write")
    parser.add_argument("--corners", default="typical")
    parser.add_argument("--edges", default=",".join(f"{e:g}" for e in readpath.WLEN_EDGES_PS),
                        help="WLEN 10 to 90%% times in ps")
    parser.add_argument("--codes", default=",".join(str(c) for c in readpath.CODES))
    parser.add_argument("--loads", default=",".join(readpath.LOADS))
    parser.add_argument("--levers", action="store_true",
                        help="also run k and the padding one step either side of the design")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    todo = cases(args.corners.split(","), [float(e) for e in args.edges.split(",")],
                 [int(c) for c in args.codes.split(",")], args.loads.split(","), args.levers)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_case, case, args.netlist, args.out) for case in todo]
        try:
            rows = list(zip(todo, gather(futures)))
        except RuntimeError as err:
            print(f"study: error: {err}", file=sys.stderr)
            return 1
    command = "python3 -m hasp_strap.studies.read_path " + " ".join(
        argv if argv is not None else sys.argv[1:])
    write_table(args.table, command, rows)
    print(args.table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
