"""The read-path bench at several corners, WLEN edges, trim codes and replica loads, into a table."""

import argparse
import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hasp_strap import readpath
from hasp_strap.analysis import split
from hasp_strap.studies.array import gather

REPO = Path(__file__).resolve().parents[2]
BENCH = REPO / "benches" / "read_path.py"
KEYS = ["corner", "wlen_edge_ps", "code", "load", "active", "pad_scale"]
FIGURES = (["split_mv", "wl_to_se_ps", "wl_to_dout_ps", "lead_ps", "untracked_ps", "detector_mv",
            "slew_mv_per_ps", "cycle_ps"] + readpath.WRITE_FIGURES
           + [f"{name}_{number}" for number in (1, 2, 3) for name in readpath.PCHB_FIGURES]
           + ["c_bl_ff", "c_rbl_ff", "detector_threshold_mv"])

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

    @property
    def write(self):
        """Only the design's own runs at the full load also write, to save time elsewhere."""
        return (self.load == "normal" and self.active == readpath.REPLICA_ACTIVE
                and self.pad_scale == 1.0)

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


def run_case(case, netlist, out, drawn=None):
    command = [sys.executable, str(BENCH), "--corner", case.corner, "--netlist", str(netlist),
               "--out", str(case.folder(out)), "--code", str(case.code), "--load", case.load,
               "--wlen-edge", f"{case.wlen_edge_ps:g}", "--active", str(case.active),
               "--pad-scale", f"{case.pad_scale:g}"] + ([] if case.write else ["--no-write"])
    if drawn:
        command += ["--drawn", str(drawn)]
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


# Split budget
CODE_0_MV = (85.0, 110.0)
CODE_7_MV = 140.0
UNTRACKED_MV = 30.0
HALVED_BELOW_MV = 70.0
PRECHARGED_MV = 1e3 * readpath.PRECHARGED_V
BITLINE_DIFF_MV = 10.0

BUDGET = ["corner", "wlen_edge_ps", "code_0_mv", "code_7_mv", "step_mv", "monotonic", "untracked_mv",
          "code", "split_at_code_mv", "halved_at_code_mv", "column_halved_at_code_mv", "rbl_low_mv",
          "bitline_low_mv", "bitline_diff_mv", "write_margin_ps", "unmet"]


def design_rows(rows, corner, edge):
    """{load: {code: row}} of the design's k and padding at one corner and WLEN edge."""
    result = {}
    for row in rows:
        if (row["corner"] == corner and float(row["wlen_edge_ps"]) == float(edge)
                and int(row["active"]) == readpath.REPLICA_ACTIVE and float(row["pad_scale"]) == 1.0):
            by_code = result.setdefault(row["load"], {})
            code = int(row["code"])
            if code in by_code:
                raise ValueError(f"{corner}, {edge:g} ps: code {code} of load {row['load']} twice")
            by_code[code] = row
    for load in readpath.LOADS:
        missing = [code for code in readpath.CODES if code not in result.get(load, {})]
        if missing:
            raise ValueError(f"{corner}, {edge:g} ps: load {load} has no code {missing[0]}")
    return result


def worst(values):
    """The largest magnitude of the figures that were measured; NaN marks one that was not."""
    measured = [abs(value) for value in values if not math.isnan(value)]
    if not measured:
        raise ValueError("no measured figure")
    return max(measured)


def budget(rows, corner, edge):
    """The Split budget's figures at one corner and WLEN edge, with the targets they miss."""
    loads = design_rows(rows, corner, edge)
    normal, halved = loads["normal"], loads["halved"]
    sweep = split.analyse({code: {readpath.COLUMN: normal[code]["split_mv"]} for code in normal})
    code = sweep.code
    every = [row for load in loads.values() for row in load.values()]
    result = {
        "corner": corner, "wlen_edge_ps": f"{float(edge):g}",
        "code_0_mv": normal[0]["split_mv"], "code_7_mv": normal[7]["split_mv"],
        "step_mv": sweep.step_mv, "monotonic": int(sweep.monotonic),
        "untracked_mv": max(2 * halved[c]["split_mv"] - normal[c]["split_mv"] for c in normal),
        "code": "" if code is None else code,
        "split_at_code_mv": math.nan if code is None else normal[code]["split_mv"],
        "halved_at_code_mv": math.nan if code is None else halved[code]["split_mv"],
        "column_halved_at_code_mv": (math.nan if code is None
                                     else loads["column_halved"][code]["split_mv"]),
        "rbl_low_mv": worst(row[f"rbl_low_mv_{n}"] for row in every for n in (1, 2, 3)),
        "bitline_low_mv": worst(row[f"bitline_low_mv_{n}"] for row in every for n in (1, 2, 3)),
        "bitline_diff_mv": worst(row[f"bitline_diff_mv_{n}"] for row in every for n in (1, 2, 3)),
        "write_margin_ps": min(row["write_pulse_ps"] - row["write_done_ps"] for row in normal.values()),
    }
    unmet = []
    if not CODE_0_MV[0] <= result["code_0_mv"] <= CODE_0_MV[1]:
        unmet.append("code 0")
    if result["code_7_mv"] < CODE_7_MV:
        unmet.append("code 7")
    if sweep.step_mv > split.STEP_LIMIT_MV or not sweep.monotonic:
        unmet.append("step")
    if result["untracked_mv"] > UNTRACKED_MV:
        unmet.append("untracked")
    if code is None:
        unmet.append("calibration code")
    elif not result["halved_at_code_mv"] < HALVED_BELOW_MV:
        unmet.append("halved load")
    if result["rbl_low_mv"] > PRECHARGED_MV:
        unmet.append("replica precharge")
    if result["bitline_low_mv"] > PRECHARGED_MV:
        unmet.append("bitline precharge")
    if result["bitline_diff_mv"] > BITLINE_DIFF_MV:
        unmet.append("bitline difference")
    if not result["write_margin_ps"] > 0:
        unmet.append("write")
    result["unmet"] = " and ".join(unmet)
    return result


def write_budget(path, command, rows):
    """One row of Split-budget figures for each corner and WLEN edge of the study table."""
    pairs = sorted({(row["corner"], float(row["wlen_edge_ps"])) for row in rows},
                   key=lambda pair: (CORNER_ORDER.get(pair[0], len(CORNER_ORDER)), pair))
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {command}; do not edit by hand\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(BUDGET)
        for corner, edge in pairs:
            figures = budget(rows, corner, edge)
            writer.writerow([f"{value:.3f}" if isinstance(value, float) else value
                             for value in (figures[name] for name in BUDGET)])


SUBMIT_ORDER = {"ss": 0, "slow": 0, "sf": 1, "tt": 2, "typical": 2, "fs": 3, "ff": 4, "fast": 4}
CORNER_ORDER = {name: number for number, name in enumerate(("tt", "ss", "ff", "sf", "fs"))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="extracted hs_sram16x16")
    parser.add_argument("--out", help="folder of the runs")
    parser.add_argument("--table", help="CSV to write")
    parser.add_argument("--budget", help="CSV of the Split budget's figures to write")
    parser.add_argument("--budget-from", help="write only the budget, from this study table")
    parser.add_argument("--corners", default="typical")
    parser.add_argument("--edges", default=",".join(f"{e:g}" for e in readpath.WLEN_EDGES_PS),
                        help="WLEN 10 to 90%% times in ps")
    parser.add_argument("--codes", default=",".join(str(c) for c in readpath.CODES))
    parser.add_argument("--loads", default=",".join(readpath.LOADS))
    parser.add_argument("--levers", action="store_true",
                        help="also run k and the padding one step either side of the design")
    parser.add_argument("--drawn", help="folder of the extracted " + ", ".join(readpath.DRAWN)
                        + ", which replace their schematics")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    command = "python3 -m hasp_strap.studies.read_path " + " ".join(
        argv if argv is not None else sys.argv[1:])
    if args.budget_from:
        if not args.budget:
            parser.error("--budget-from needs --budget")
        write_budget(args.budget, command, read_table(args.budget_from))
        print(args.budget)
        return 0
    if not (args.netlist and args.out and args.table):
        parser.error("give --netlist, --out and --table")

    todo = cases(args.corners.split(","), [float(e) for e in args.edges.split(",")],
                 [int(c) for c in args.codes.split(",")], args.loads.split(","), args.levers)
    # slow corners first, so that the last runs to finish are short ones
    order = sorted(range(len(todo)), key=lambda k: SUBMIT_ORDER.get(todo[k].corner, 0))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {k: pool.submit(run_case, todo[k], args.netlist, args.out, args.drawn)
                   for k in order}
        try:
            rows = list(zip(todo, gather([futures[k] for k in range(len(todo))])))
        except RuntimeError as err:
            print(f"study: error: {err}", file=sys.stderr)
            return 1
    write_table(args.table, command, rows)
    print(args.table)
    if args.budget:
        write_budget(args.budget, command, read_table(args.table))
        print(args.budget)
    return 0


if __name__ == "__main__":
    sys.exit(main())
