"""Floorplan figures of hs_wlen_buffer against hand calculations and its schematic."""

import pathlib
import re

import pytest

from hasp_strap import devices
from hasp_strap.cells import wlen_buffer

ROOT = pathlib.Path(__file__).resolve().parent.parent


def schematic_devices():
    """Each device of the committed schematic as name: (width in um, fingers)."""
    found = {}
    for line in (ROOT / "cells" / "hs_wlen_buffer.spice").read_text().splitlines():
        if line.startswith("X"):
            width = float(re.search(r"\bw=([\d.]+)u", line).group(1))
            fingers = int(re.search(r"\bng=(\d+)", line).group(1))
            found[line.split()[0]] = (width, fingers)
    return found


def test_rails_by_hand():
    # VSS 0.30 at the bottom, VDD 0.30 along the top, both across the full width
    assert wlen_buffer.RAIL == pytest.approx(0.30)
    assert wlen_buffer.VDD_RAIL + wlen_buffer.RAIL == pytest.approx(wlen_buffer.HEIGHT)
    assert wlen_buffer.WIDTH == pytest.approx(2 * 2.67)


def test_height_by_hand():
    # rail 0.30, M1.b 0.18, NMOS finger 1.0, M1.b 0.18, WLEN via pad 0.29, M1.b 0.18,
    # WLN track 0.16, M1.b 0.18, PMOS finger 2.0, M1.b 0.18, rail 0.30
    assert wlen_buffer.NMOS_TOP == pytest.approx(1.48)
    assert wlen_buffer.PMOS_BOTTOM == pytest.approx(2.47)
    assert wlen_buffer.HEIGHT == pytest.approx(4.95)


def test_branches_mirror_about_the_middle():
    # three devices of 1.32 um Activ, 0.21 um apart, centred in the cell
    assert wlen_buffer.ACTIV == pytest.approx(1.32)
    assert wlen_buffer.ROW_X == pytest.approx(0.48)
    middle = wlen_buffer.WIDTH / 2
    assert wlen_buffer.INPUT_X + wlen_buffer.ACTIV / 2 == pytest.approx(middle)
    row_drain = devices.contact_centre(wlen_buffer.ROW_X, 1)
    write_drain = devices.contact_centre(wlen_buffer.WRITE_X, 1)
    assert row_drain + write_drain == pytest.approx(2 * middle)


def test_schematic_fingers_match_the_drawing():
    drawn = {
        "XAN": wlen_buffer.INPUT_N, "XAP": wlen_buffer.INPUT_P,
        "XIN": wlen_buffer.BRANCH_N, "XIP": wlen_buffer.BRANCH_P,
        "XWN": wlen_buffer.BRANCH_N, "XWP": wlen_buffer.BRANCH_P,
    }
    expected = {name: (width, wlen_buffer.FINGERS) for name, width in drawn.items()}
    assert schematic_devices() == expected
