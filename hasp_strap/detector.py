"""Switching point of the drawn hs_rbl_detect against its schematic, in DC at three corners."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from hasp_strap import rowdeck

CORNERS = ("typical", "slow", "fast")
SWEEP_STEP_V = 0.0005
TOLERANCE_MV = 10.0
SOURCES = ("schematic", "extracted")

# DET must sit this close to a rail at each end of the sweep, or the sweep is not a detector's
RAIL_MARGIN = 0.1


@dataclass(frozen=True)
class Row:
    corner: str
    vdd: float
    schematic_mv: float
    extracted_mv: float

    @property
    def difference_mv(self):
        return self.extracted_mv - self.schematic_mv

    @property
    def passed(self):
        return abs(self.difference_mv) <= TOLERANCE_MV


def sweep_deck(header, netlist, vdd, sweep_file):
    return "\n".join([
        "* hs_rbl_detect DC switching point, PCHB high, RBL swept down from VDD",
        f".include {header}",
        f".include {netlist}",
        f"VDD vdd 0 {vdd:.6g}",
        "VSS vss 0 0",
        f"VPCHB pchb 0 {vdd:.6g}",
        f"VRBL rbl 0 {vdd:.6g}",
        "Xdetect rbl pchb se done vdd vss hs_rbl_detect",
        ".control",
        "set num_threads=1",
        f"dc VRBL {vdd:.6g} 0 -{SWEEP_STEP_V}",
        f"wrdata {sweep_file} v(xdetect.det)",
        ".endc",
        ".end",
    ]) + "\n"


def switching_point(rbl, det, vdd):
    """RBL where DET crosses VDD/2, interpolated; the sweep must fall and DET must rise once."""
    if len(rbl) != len(det) or len(rbl) < 3:
        raise rowdeck.BenchError("a sweep needs at least three points of RBL and DET")
    if any(later >= earlier for earlier, later in zip(rbl, rbl[1:])):
        raise rowdeck.BenchError("RBL does not fall through the sweep")
    if det[0] > RAIL_MARGIN * vdd or det[-1] < (1 - RAIL_MARGIN) * vdd:
        raise rowdeck.BenchError(f"DET goes from {det[0]:.3f} V to {det[-1]:.3f} V, "
                                 "not from VSS to VDD, as RBL falls")
    half = vdd / 2
    crossings = [k for k in range(len(det) - 1) if (det[k] - half) * (det[k + 1] - half) <= 0
                 and det[k] != det[k + 1]]
    if len(crossings) != 1:
        raise rowdeck.BenchError(f"DET crosses VDD/2 {len(crossings)} times, not once")
    k = crossings[0]
    share = (half - det[k]) / (det[k + 1] - det[k])
    return rbl[k] + share * (rbl[k + 1] - rbl[k])


def threshold_mv(sweep_file, vdd):
    rbl, (det,) = rowdeck.read_vectors(sweep_file, 1, minimum=3)
    return 1e3 * (vdd - switching_point(rbl, det, vdd))


def measure(corner, netlists, out):
    """Threshold of each source at one corner; netlists maps schematic and extracted to a file."""
    folder = Path(out).resolve() / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(rowdeck.corner_header(corner))
    vdd = float(rowdeck.corner_settings(corner)["vdd"])
    values = {}
    for source in SOURCES:
        path = Path(netlists[source]).resolve()
        if not path.is_file():
            raise rowdeck.BenchError(f"{path}: no such file")
        sweep = folder / f"{source}.txt"
        sweep.unlink(missing_ok=True)
        rowdeck.run(sweep_deck(header, path, vdd, sweep.name), folder, source)
        values[source] = threshold_mv(sweep, vdd)
    return Row(corner, vdd, values["schematic"], values["extracted"])


def worst(rows):
    """The row with the largest difference in magnitude."""
    if not rows:
        raise ValueError("no rows")
    return max(rows, key=lambda row: abs(row.difference_mv))


COLUMNS = ("corner", "vdd", "schematic_mv", "extracted_mv", "difference_mv", "passed")


def write_table(rows, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {command}; do not edit by hand\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.corner, f"{row.vdd:g}", f"{row.schematic_mv:.2f}",
                             f"{row.extracted_mv:.2f}", f"{row.difference_mv:.2f}",
                             "yes" if row.passed else "no"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", required=True, help="schematic of hs_rbl_detect")
    parser.add_argument("--extracted", required=True, help="extracted netlist of hs_rbl_detect")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--table", help="CSV of the thresholds")
    args = parser.parse_args(argv)
    netlists = {"schematic": args.schematic, "extracted": args.extracted}
    rows = []
    try:
        for corner in args.corners.split(","):
            rows.append(measure(corner, netlists, args.out))
    except rowdeck.BenchError as err:
        print(f"detector: error: {err}", file=sys.stderr)
        return 1
    if args.table:
        command = "python3 -m hasp_strap.detector " + " ".join(argv if argv is not None
                                                               else sys.argv[1:])
        write_table(rows, args.table, command)
    print(f"{'corner':8} {'schematic mV':>13} {'extracted mV':>13} {'difference mV':>14}")
    for row in rows:
        print(f"{row.corner:8} {row.schematic_mv:13.2f} {row.extracted_mv:13.2f} "
              f"{row.difference_mv:14.2f}{'' if row.passed else '  over ' + str(TOLERANCE_MV)}")
    if not all(math.isfinite(v) for row in rows for v in (row.schematic_mv, row.extracted_mv)):
        print("detector: error: a threshold is not finite", file=sys.stderr)
        return 1
    largest = worst(rows)
    if not largest.passed:
        print(f"detector: the drawn threshold differs by {largest.difference_mv:.2f} mV at "
              f"{largest.corner}, more than {TOLERANCE_MV:g} mV", file=sys.stderr)
        return 1
    print(f"detector: every corner within {TOLERANCE_MV:g} mV, largest difference "
          f"{largest.difference_mv:.2f} mV at {largest.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
