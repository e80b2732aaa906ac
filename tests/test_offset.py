"""Tests of the Pelgrom estimate of the sense amplifier's offset."""

import math
import re
from pathlib import Path

import pytest

from hasp_strap import offset, rowdeck

REPO = Path(__file__).resolve().parents[1]

KIT_LIB = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
"""


def kit_file(tmp_path, text=KIT_LIB):
    path = tmp_path / "sg13g2_moslv_mismatch.lib"
    path.write_text(text)
    return path


# Pelgrom estimate

def test_pair_sigma_by_hand():
    # NMOS pair, the kit's 3.9 mV um, 1.0 um total width, 0.26 um:
    # 3.9 * sqrt(2 / (1.0 * 0.26)) = 3.9 * sqrt(7.6923) = 3.9 * 2.77350 = 10.817 mV
    assert offset.pair_sigma_mv(3.9, 1.0, 0.26) == pytest.approx(10.817, abs=1e-3)


def test_pair_sigmas_from_the_kit_file_by_hand(tmp_path):
    # PMOS pair, 2.2 mV um, 0.5 by 0.13 um: 2.2 * sqrt(2 / 0.065) = 2.2 * 5.5470 = 12.203 mV
    sigmas = offset.pair_sigmas_mv(kit_file(tmp_path))
    assert sigmas["nmos"] == pytest.approx(10.817, abs=1e-3)
    assert sigmas["pmos"] == pytest.approx(12.203, abs=1e-3)


def test_weighted_sigma_by_hand():
    # sqrt((0.90 * 10.817)^2 + (0.20 * 12.203)^2) = sqrt(94.774 + 5.957) = 10.036 mV
    sigma = offset.input_sigma_mv({"nmos": 10.817, "pmos": 12.203}, {"nmos": 0.90, "pmos": 0.20})
    assert sigma == pytest.approx(10.036, abs=1e-3)


def test_pairs_are_the_schematic_sizes():
    text = (REPO / "cells" / "hs_sense_amp.spice").read_text()
    for pair, device in (("nmos", "XNL"), ("pmos", "XPL")):
        line = next(line for line in text.splitlines() if line.startswith(device + " "))
        width = float(re.search(r"\bw=([\d.]+)u", line).group(1))
        length = float(re.search(r"\bl=([\d.]+)u", line).group(1))
        assert offset.PAIRS[pair][1:] == (width, length)


def test_kit_figures_of_the_installed_kit():
    assert offset.kit_avt_mv_um("sg13g2_lv_nmos") == pytest.approx(3.9)
    assert offset.kit_avt_mv_um("sg13g2_lv_pmos") == pytest.approx(2.2)


@pytest.mark.parametrize("text, message", [
    ("* no parameters\n", "0 times"),
    (KIT_LIB + ".param sg13g2_lv_nmos_delvto_mm = 0.004\n", "2 times"),
    (KIT_LIB.replace("= 0.0039", "= 3.9m.x"), "not a number"),
    (KIT_LIB.replace("= 0.0039", "= -0.0039"), "not above zero"),
    (KIT_LIB.replace("= 0.0039", "= nan"), "not above zero"),
])
def test_garbled_kit_file_fails(tmp_path, text, message):
    with pytest.raises(rowdeck.BenchError, match=message):
        offset.kit_avt_mv_um("sg13g2_lv_nmos", kit_file(tmp_path, text))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(rowdeck.BenchError, match="no such file"):
        offset.kit_avt_mv_um("sg13g2_lv_nmos", tmp_path / "none.lib")


@pytest.mark.parametrize("args", [(0.0, 1.0, 0.26), (3.9, 0.0, 0.26), (3.9, 1.0, -0.26),
                                  (3.9, math.inf, 0.26)])
def test_bad_sizes_fail(args):
    with pytest.raises(rowdeck.BenchError):
        offset.pair_sigma_mv(*args)


def test_weight_missing_fails():
    with pytest.raises(rowdeck.BenchError, match="pmos"):
        offset.input_sigma_mv({"nmos": 10.8, "pmos": 12.2}, {"nmos": 0.9})
