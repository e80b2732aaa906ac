"""Type out the schematics of the arrays from the floorplan and the cell schematics."""

import argparse
import os
from pathlib import Path

from hasp_strap import tile
from hasp_strap.cells import bitcell, span


def header(name, source):
    return [
        f"* {name}: written by python3 -m hasp_strap.netlist from the floorplan in",
        f"* {source} and the cell schematics; do not edit by hand",
    ]


def span_netlist(name="hs_span8x2", columns=8, rows=2):
    placed, _ = span.columns(columns, bitcell.geometry())
    lines = header(name, "hasp_strap/cells/span.py")
    lines.append(f".subckt {name} " + " ".join(span.ports(columns, rows)))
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


def replica_ports(words):
    return [f"WL{w}" for w in range(words)] + ["BL", "BLB", "RBL", "RBLB", "RWL", "VDD", "VSS"]


def replica_netlist(name="hs_replica2x16", words=16, active=tile.REPLICA_ACTIVE):
    placed, _ = tile.replica_columns(bitcell.geometry())
    on = tile.spread(words, active)
    lines = header(name, "hasp_strap/tile.py")
    lines.append(f".subckt {name} " + " ".join(replica_ports(words)))
    for row in range(words):
        for position, column in enumerate(placed):
            if column.kind == "strap":
                lines.append(f"Xstrap_r{row}_p{position} VDD VSS hs_strap")
            elif column.kind == "replica":
                word = "RWL" if row in on else "VSS"
                lines.append(f"Xreplica_r{row} RBL RBLB {word} VDD VSS hs_replica")
            else:
                lines.append(f"Xbit_r{row} BL BLB WL{row} VDD VSS hs_bitcell")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def tile_ports(bits, words):
    return ([f"WL{w}" for w in range(words)] + [f"BL{b}" for b in range(bits)]
            + [f"BLB{b}" for b in range(bits)] + ["VDD", "VSS"])


def tile_netlist(name="hs_sram16x16", bits=16, words=16, span_columns=8):
    g = bitcell.geometry()
    placed_columns, _ = tile.columns(bits, span_columns, g)
    placed_rows, _ = tile.rows(words, g)
    lines = header(name, "hasp_strap/tile.py")
    lines.append(f".subckt {name} " + " ".join(tile_ports(bits, words)))
    for row in placed_rows:
        row_name = f"r{row.index}" if row.kind == "bit" else ("bottom", "top")[row.index]
        for position, column in enumerate(placed_columns):
            if column.kind == "strap":
                lines.append(f"Xstrap_{row_name}_p{position} VDD VSS hs_strap")
            elif column.kind == "dummy":
                side = ("left", "right")[column.index]
                lines.append(f"Xdummy_{row_name}_{side} VDD VDD VDD VSS hs_dummy")
            elif row.kind == "dummy":
                i = column.index
                lines.append(f"Xdummy_{row_name}_c{i} BL{i} BLB{i} VDD VSS hs_dummy")
            else:
                i = column.index
                lines.append(f"Xbit_r{row.index}_c{i} BL{i} BLB{i} WL{row.index} VDD VSS hs_bitcell")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


CELLS = Path(__file__).resolve().parents[1] / "cells"
LEAF_CELLS = ("hs_bitcell", "hs_dummy", "hs_strap")


def with_leaf_cells(text):
    """The netlist followed by the hand-written schematics of the cells it places."""
    return text + "".join((CELLS / f"{name}.spice").read_text() for name in LEAF_CELLS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder for the schematics")
    parser.add_argument("--span", type=int, help="only hs_sram16x16, at this strap span, "
                        "with the leaf cells' schematics in the same file")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    if args.span is None:
        netlists = (("hs_span8x2", span_netlist()), ("hs_replica2x16", replica_netlist()),
                    ("hs_sram16x16", tile_netlist()))
    else:
        netlists = (("hs_sram16x16", with_leaf_cells(tile_netlist(span_columns=args.span))),)
    for name, text in netlists:
        path = os.path.join(args.out, name + ".spice")
        with open(path, "w") as handle:
            handle.write(text)
        print(path)


if __name__ == "__main__":
    main()
