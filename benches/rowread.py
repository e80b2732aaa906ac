"""rowread: knee voltages of every cell in a full-row read of the extracted tile, at DC."""

import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hasp_strap import rowdeck  # noqa: E402
from hasp_strap.analysis import knees  # noqa: E402


def deck(header, cells, row, pattern, cell_knees):
    lines = [f"* rowread: row {row}, All-{pattern.capitalize()} data"]
    lines += rowdeck.array_lines(header, cells, row, pattern)
    lines += [".control", "set num_threads=1", "option klu", "op"]
    lines += rowdeck.probe_lines(row, cell_knees)
    for column, (knee_a, knee_b) in cell_knees.items():
        lines.append(f"let knee_a_c{column} = v(xdut.{knee_a})")
        lines.append(f"let knee_b_c{column} = v(xdut.{knee_b})")
        lines += [f"print knee_a_c{column}", f"print knee_b_c{column}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_row(header, cells, folder, row, pattern, cell_knees):
    text = rowdeck.run(deck(header, cells, row, pattern, cell_knees), folder, f"rowread_{pattern}")
    knee_names = [f"{name}_c{c}" for c in cell_knees for name in ("knee_a", "knee_b")]
    return rowdeck.checked_probes(text, pattern, cell_knees, knee_names)


def figures(values, pattern, columns, edges):
    """Knees in mV, the worst strap-side imbalance and the mean read current of the row."""
    suffix = "" if pattern == "low" else f"_{pattern}"
    side = rowdeck.read_side(pattern)
    result = {}
    for column in columns:
        result[f"knee_a_c{column}{suffix}_mv"] = values[f"knee_a_c{column}"] * 1e3
        result[f"knee_b_c{column}{suffix}_mv"] = values[f"knee_b_c{column}"] * 1e3
    imbalance = {c: abs(values[f"knee_a_c{c}"] - values[f"knee_b_c{c}"]) * 1e3 for c in columns}
    result[f"edge_imbalance{suffix}_mv"] = max(imbalance[c] for c in edges)
    result[f"mid_imbalance{suffix}_mv"] = max(imbalance[c] for c in columns if c not in edges)
    result[f"i_cell{suffix}_ua"] = statistics.mean(values[f"{side}_c{c}"] for c in columns) * 1e6
    return result


def main(argv=None):
    args = rowdeck.parser(__doc__).parse_args(argv)
    try:
        header, cells, folder = rowdeck.environment(args)
        _, devices = knees.read_subckt(cells, rowdeck.TOP)
        columns = list(range(rowdeck.BITS))
        cell_knees = knees.row_knees(devices, args.row, columns)
        knees.check_mirrored_row(cell_knees, args.span)
        edges = rowdeck.strap_side_columns(span=args.span)
        results = {}
        for pattern in rowdeck.PATTERNS:
            values = read_row(header, cells, folder, args.row, pattern, cell_knees)
            results.update(figures(values, pattern, columns, edges))
    except (rowdeck.BenchError, knees.KneeError) as err:
        print(f"rowread: error: {err}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
