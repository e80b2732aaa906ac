"""Write build/gds/CELL.gds for every cell; run under `klayout -zz -r` for the kit's PCells."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from hasp_strap import tech, tile  # noqa: E402
from hasp_strap.cells import (  # noqa: E402
    bitcell, detector, guard_ring, pad, replica, row_driver, sense_amp, span, strap, trim,
    wlen_buffer)


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    return layout


def library(span_columns=8):
    """Each cell as (name, function that draws it into a fresh layout)."""
    return [
        ("hs_bitcell", lambda layout: bitcell.draw(layout, "hs_bitcell")[0]),
        ("hs_dummy", lambda layout: bitcell.draw(layout, "hs_dummy", dummy=True)[0]),
        ("hs_strap", lambda layout: strap.draw(layout, bitcell.geometry())),
        ("hs_replica", lambda layout: replica.draw(layout)[0]),
        ("hs_replica_trim", lambda layout: trim.draw(layout)),
        ("hs_rbl_detect", lambda layout: detector.draw(layout)),
        ("hs_wlen_buffer", lambda layout: wlen_buffer.draw(layout)),
        ("hs_row_driver", lambda layout: row_driver.draw(layout)),
        ("hs_bl_pad", lambda layout: pad.draw(layout)),
        ("hs_sense_amp", lambda layout: sense_amp.draw(layout)),
        ("hs_guard_ring", lambda layout: guard_ring.draw(layout, sense_amp.ring_box(), sense_amp.WIDTH)),
        ("hs_span8x2", lambda layout: span.draw(layout, "hs_span8x2", span=8, rows=2)),
        ("hs_replica2x16", lambda layout: tile.draw_replica(layout)),
        ("hs_sram16x16", lambda layout: tile.draw(layout, "hs_sram16x16", span=span_columns)),
    ]


def write(cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    options.write_context_info = False
    cell.layout().write(path, options)


def main(out_dir, only=None, span_columns=8):
    os.makedirs(out_dir, exist_ok=True)
    for name, draw in library(span_columns):
        if only and name not in only:
            continue
        layout = new_layout()
        cell = draw(layout)
        if cell.name != name:
            raise RuntimeError(f"{name} was drawn as {cell.name}")
        write(cell, os.path.join(out_dir, name + ".gds"))
        pitch = cell.dbbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
        drawn = cell.dbbox()
        print(f"{name}: pitch {pitch.width():.3f} x {pitch.height():.3f} um, "
              f"drawn {drawn.width():.3f} x {drawn.height():.3f} um")


if __name__ == "__main__" or "out" in globals():
    main(globals().get("out", "build/gds"), [c for c in globals().get("cells", "").split(",") if c],
         int(globals().get("strap_span", "8")))
