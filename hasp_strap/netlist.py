"""Type out the schematics of the arrays from the floorplan and the cell schematics."""

import argparse
import os

from hasp_strap.cells import bitcell, span


def span_netlist(name="hs_span8x2", columns=8, rows=2):
    placed, _ = span.columns(columns, bitcell.geometry())
    lines = [
        f"* {name}: written by python3 -m hasp_strap.netlist from the floorplan in",
        "* hasp_strap/cells/span.py and the cell schematics; do not edit by hand",
        f".subckt {name} " + " ".join(span.ports(columns, rows)),
    ]
    for row in range(rows):
        for position, column in enumerate(placed):
            if column.kind == "bit":
                i = column.index
                lines.append(f"Xbit_r{row}_c{i} BL{i} BLB{i} WL{row} VDD VSS hs_bitcell")
            elif column.kind == "dummy":
                side = "LEFT" if column.index == 0 else "RIGHT"
                lines.append(f"Xdummy_r{row}_{side.lower()} BL_DUMMY_{side} BLB_DUMMY_{side} "
                             "VDD VSS hs_dummy")
            else:
                lines.append(f"Xstrap_r{row}_p{position} VDD VSS hs_strap")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder for the schematics")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, "hs_span8x2.spice")
    with open(path, "w") as handle:
        handle.write(span_netlist())
    print(path)


if __name__ == "__main__":
    main()
