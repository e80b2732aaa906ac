"""read_path: the split, delays and precharge of one extracted bit column with the periphery schematics."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hasp_strap import column, readpath, rowdeck  # noqa: E402


def main(argv=None):
    parser = rowdeck.parser(__doc__.splitlines()[0])
    parser.add_argument("--code", type=int, default=0, help="trim code")
    parser.add_argument("--load", default="normal", choices=readpath.LOADS,
                        help="replica bitline load: as designed, all halved, or the column's halved")
    parser.add_argument("--wlen-edge", type=float, default=readpath.WLEN_EDGES_PS[0],
                        help="10 to 90%% time of WLEN in ps")
    parser.add_argument("--data", type=int, default=1, choices=(0, 1),
                        help="data of row A; row B holds the opposite")
    parser.add_argument("--active", type=int, default=readpath.REPLICA_ACTIVE,
                        help="replica cells on the replica word line")
    parser.add_argument("--pad-scale", type=float, default=1.0,
                        help="factor on the padding of every bitline, for the lever study")
    parser.add_argument("--no-write", dest="write", action="store_false",
                        help="leave out the write after the two reads")
    parser.add_argument("--drawn", help="folder of the extracted " + ", ".join(readpath.DRAWN)
                        + ", which replace their schematics")
    parser.add_argument("--drawn-cells", default=",".join(readpath.DRAWN),
                        help="the cells of --drawn that replace their schematics")
    args = parser.parse_args(argv)
    variant = readpath.Variant(args.code, args.load, args.active, args.pad_scale)
    try:
        header, cells, folder = rowdeck.environment(args)
        vdd = readpath.header_supply(header)
        extracted = column.parse(Path(cells).read_text())
        includes, names = readpath.load_netlists(extracted, variant, folder, args.drawn,
                                                  tuple(args.drawn_cells.split(",")))
        text = readpath.deck(header, includes, names, vdd, variant, args.wlen_edge, args.data,
                             args.write)
        output = rowdeck.run(text, folder, "read_path")
        results = readpath.figures(rowdeck.printed(output, readpath.raw_names(args.write)), vdd,
                                   args.data, args.write)
        text = readpath.capacitance_deck(header, includes, names, vdd, variant)
        output = rowdeck.run(text, folder, "capacitance")
        results.update(readpath.capacitances(rowdeck.printed(output, readpath.CAPACITANCE_RAW), vdd))
    except rowdeck.BenchError as err:
        print(f"read_path: error: {err}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
