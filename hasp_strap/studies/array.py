"""Row benches on the extracted tile outside signoff, at several corners and rows, into a table."""

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
BENCHES = {"rowread": REPO / "benches" / "rowread.py", "snm": REPO / "benches" / "snm.py"}
CORNERS = ("typical", "slow", "fast")


def run_bench(bench, corner, row, netlist, out, extra):
    folder = Path(out) / corner / f"row{row}"
    command = [sys.executable, str(BENCHES[bench]), "--corner", corner, "--netlist", str(netlist),
               "--out", str(folder), "--row", str(row)] + extra
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{bench} at {corner}, row {row}: {result.stderr.strip()}")
    figures = []
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        try:
            if not separator:
                raise ValueError
            figures.append((corner, row, name, float(value)))
        except ValueError:
            raise RuntimeError(f"{bench} at {corner}, row {row}: unreadable line {line!r}") from None
    if not figures:
        raise RuntimeError(f"{bench} at {corner}, row {row} printed no figure")
    return figures


def write_table(path, command, figures, columns=("corner", "row", "figure", "value"), digits=4):
    """A CSV of figures, the value last, under a line naming the command that wrote it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {command}; do not edit by hand\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for *keys, value in figures:
            writer.writerow([*keys, f"{value:.{digits}f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--netlist", required=True, help="extracted hs_sram16x16")
    parser.add_argument("--out", required=True, help="folder of the runs")
    parser.add_argument("--table", required=True, help="CSV to write")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--rows", default="0", help="comma-separated word lines")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--columns", help="snm: bit columns, or 'all'")
    args = parser.parse_args(argv)

    extra = ["--columns", args.columns] if args.columns and args.bench == "snm" else []
    cases = [(corner, int(row)) for corner in args.corners.split(",") for row in args.rows.split(",")]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_bench, args.bench, corner, row, args.netlist, args.out, extra)
                   for corner, row in cases]
        try:
            figures = [figure for future in futures for figure in future.result()]
        except RuntimeError as err:
            print(f"study: error: {err}", file=sys.stderr)
            return 1
    command = "python3 -m hasp_strap.studies.array " + " ".join(argv if argv is not None else sys.argv[1:])
    write_table(args.table, command, figures)
    print(args.table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
