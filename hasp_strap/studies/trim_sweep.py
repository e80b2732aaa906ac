"""The trim sweep: the split at every code of the read path at each corner and WLEN edge, judged by split.py."""

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hasp_strap import readpath
from hasp_strap.analysis import split
from hasp_strap.studies import read_path as study
from hasp_strap.studies.array import gather

CORNERS = ("tt", "ss", "ff")

REPORT = ["corner", "wlen_edge_ps", "code_0_mv", "code_7_mv", "step_mv", "monotonic", "code",
          "split_at_code_mv", "lead_ps", "wl_to_se_ps", "write_margin_ps", "unmet"]


def cases(corners, edges):
    return [study.Case(corner, edge, code, "normal") for corner in corners for edge in edges
            for code in readpath.CODES]


def design_runs(rows, corner, edge):
    """{code: row} of the normal-load runs at one corner and WLEN edge, every code once."""
    runs = {}
    for row in rows:
        if row["corner"] != corner or float(row["wlen_edge_ps"]) != float(edge):
            continue
        if row["load"] != "normal" or int(row["active"]) != readpath.REPLICA_ACTIVE \
                or float(row["pad_scale"]) != 1.0:
            continue
        code = int(row["code"])
        if code in runs:
            raise ValueError(f"{corner}, {edge:g} ps: code {code} twice")
        runs[code] = row
    missing = [code for code in readpath.CODES if code not in runs]
    if missing:
        raise ValueError(f"{corner}, {edge:g} ps: no run at code {missing[0]}")
    return runs


def write_splits(path, runs):
    """The splits in split.py's table format, the read-path column under its own number."""
    with open(path, "w", newline="") as handle:
        handle.write(f"{split.HEADER}\n")
        for code in sorted(runs):
            handle.write(f"{code},{readpath.COLUMN},{runs[code]['split_mv']:.3f}\n")


def report(rows, corner, edge, folder):
    """The Split-budget figures of one corner and edge that a normal-load sweep can judge.

    The splits go through split.py as a file, as calibration will read them, so the step,
    the rise and the code come from the one picker."""
    runs = design_runs(rows, corner, edge)
    path = Path(folder) / f"splits_{corner}_edge{float(edge):g}.csv"
    write_splits(path, runs)
    sweep = split.analyse(split.read(path))
    code = sweep.code
    result = {
        "corner": corner, "wlen_edge_ps": f"{float(edge):g}",
        "code_0_mv": runs[0]["split_mv"], "code_7_mv": runs[7]["split_mv"],
        "step_mv": sweep.step_mv, "monotonic": int(sweep.monotonic),
        "code": "" if code is None else code,
        "split_at_code_mv": math.nan if code is None else runs[code]["split_mv"],
        "lead_ps": runs[0]["lead_ps"],
        "wl_to_se_ps": runs[7]["wl_to_se_ps"],
        "write_margin_ps": min(row["write_pulse_ps"] - row["write_done_ps"] for row in runs.values()),
    }
    unmet = []
    if not study.CODE_0_MV[0] <= result["code_0_mv"] <= study.CODE_0_MV[1]:
        unmet.append("code 0")
    if result["code_7_mv"] < study.CODE_7_MV:
        unmet.append("code 7")
    if sweep.step_mv > split.STEP_LIMIT_MV or not sweep.monotonic:
        unmet.append("step")
    if code is None:
        unmet.append("calibration code")
    if not result["write_margin_ps"] > 0:
        unmet.append("write")
    result["unmet"] = " and ".join(unmet)
    return result


def write_report(path, command, rows, folder):
    pairs = sorted({(row["corner"], float(row["wlen_edge_ps"])) for row in rows},
                   key=lambda pair: (study.CORNER_ORDER.get(pair[0], len(study.CORNER_ORDER)), pair))
    if not pairs:
        raise ValueError("no runs to report")
    Path(folder).mkdir(parents=True, exist_ok=True)
    results = [report(rows, corner, edge, folder) for corner, edge in pairs]
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {command}; do not edit by hand\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(REPORT)
        for result in results:
            writer.writerow([f"{value:.3f}" if isinstance(value, float) else value
                             for value in (result[name] for name in REPORT)])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="extracted hs_sram16x16")
    parser.add_argument("--drawn", help="folder of the extracted " + ", ".join(readpath.DRAWN)
                        + ", which replace their schematics")
    parser.add_argument("--out", required=True, help="folder of the runs")
    parser.add_argument("--table", help="CSV of every run's figures to write")
    parser.add_argument("--report", required=True, help="CSV of the judged figures to write")
    parser.add_argument("--report-from", help="write only the report, from this sweep table")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--edges", default=",".join(f"{e:g}" for e in readpath.WLEN_EDGES_PS),
                        help="WLEN 10 to 90%% times in ps")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    command = "python3 benches/trim.py " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        if args.report_from:
            results = write_report(args.report, command, study.read_table(args.report_from), args.out)
        else:
            if not (args.netlist and args.table):
                parser.error("give --netlist and --table, or --report-from")
            todo = cases(args.corners.split(","), [float(e) for e in args.edges.split(",")])
            order = sorted(range(len(todo)), key=lambda k: study.SUBMIT_ORDER.get(todo[k].corner, 0))
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                futures = {k: pool.submit(study.run_case, todo[k], args.netlist, args.out, args.drawn)
                           for k in order}
                rows = list(zip(todo, gather([futures[k] for k in range(len(todo))])))
            study.write_table(args.table, command, rows)
            results = write_report(args.report, command, study.read_table(args.table), args.out)
    except (RuntimeError, ValueError) as err:
        print(f"trim: error: {err}", file=sys.stderr)
        return 1
    for result in results:
        state = f"unmet: {result['unmet']}" if result["unmet"] else "every target met"
        print(f"{result['corner']} {result['wlen_edge_ps']} ps: code 0 {result['code_0_mv']:.1f} mV, "
              f"code 7 {result['code_7_mv']:.1f} mV, step {result['step_mv']:.1f} mV, "
              f"code {result['code']}, lead {result['lead_ps']:.1f} ps, {state}")
    return 1 if any(result["unmet"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
