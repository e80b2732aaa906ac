"""Run time of one DC sweep and one read transient on the extracted tile, with and without KLU."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hasp_strap import rowdeck
from hasp_strap.studies import array

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))

import snm  # noqa: E402

SOLVERS = ("klu", "sparse")
RUNS = ("dc", "tran")


def dc_deck(header, cells, solver):
    """Q of the strap-side cell of row 0 swept in the snm bench's steps, All-Low data."""
    q, qb = rowdeck.cell_node(0, 0, "q"), rowdeck.cell_node(0, 0, "qb")
    lines = ["* DC sweep: Q of row 0, column 0 forced, All-Low data"]
    lines += rowdeck.array_lines(header, cells, 0, "low")
    lines += ["VFQ fq 0 0", f"RFQ fq {q} 1", ".control", "set num_threads=1"]
    lines.append(f"option {solver}")
    lines += ["op", "let supply = v(vdd)", "set supply = $&supply",
              f"dc vfq 0 $supply {snm.STEP_V}", f"wrdata sweep.dat v({q}) v({qb})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tran_deck(header, cells, solver):
    """Row 0 read for 2 ns from precharged, floating bitlines, All-Low data."""
    lines = ["* read transient: row 0, All-Low data, floating bitlines"]
    for line in rowdeck.array_lines(header, cells, 0, "low"):
        if line.startswith(("VBL", "VWL0 ")):
            continue
        lines.append(line)
    lines.append("VWL0 wl0 0 pulse(0 {vdd} 100p 20p 20p 1.5n 4n)")
    lines.append(".ic " + " ".join(f"v(bl{b})={{vdd}} v(blb{b})={{vdd}}" for b in range(rowdeck.BITS)))
    lines += [".control", "set num_threads=1"]
    lines.append(f"option {solver}")
    lines += ["tran 5p 2n", "let split = v(blb0) - v(bl0)", "meas tran split_mv find split at=2n",
              "print split_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def timed(kind, solver, header, cells, out):
    make = dc_deck if kind == "dc" else tran_deck
    folder = Path(out) / f"{kind}_{solver}"
    start = time.perf_counter()
    text = rowdeck.run(make(header, cells, solver), folder, kind)
    seconds = time.perf_counter() - start
    figures = [(kind, solver, "seconds", seconds)]
    if kind == "tran":
        split = rowdeck.printed(text, ["split_mv"])["split_mv"]
        figures.append((kind, solver, "split_mv", split * 1e3))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="extracted hs_sram16x16")
    parser.add_argument("--out", required=True, help="folder of the runs")
    parser.add_argument("--table", required=True, help="CSV to write")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    try:
        header.write_text(rowdeck.corner_header(args.corner))
        cells = Path(args.netlist).resolve()
        if not cells.is_file():
            raise rowdeck.BenchError(f"{cells}: no such file")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(timed, kind, solver, header, cells, out)
                       for kind in RUNS for solver in SOLVERS]
            figures = [figure for future in futures for figure in future.result()]
    except rowdeck.BenchError as err:
        print(f"runtime: error: {err}", file=sys.stderr)
        return 1

    command = "python3 -m hasp_strap.studies.runtime " + " ".join(argv if argv is not None else sys.argv[1:])
    table = Path(args.table)
    array.write_table(table, f"{command} with {args.jobs} runs at once", figures,
                      columns=("run", "solver", "figure", "value"), digits=2)
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
