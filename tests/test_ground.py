"""Unit tests of the ground hand model (Kato et al., section II-A)."""

import csv
import subprocess
import sys
from pathlib import Path

import pytest

from hasp_strap import ground
from hasp_strap.cells import bitcell

REPO = Path(__file__).resolve().parents[1]


def test_paper_case_effective_resistance():
    # Kato et al., section II-A: R_k = 125 ohm, R_g = 113 ohm, N = 8.
    r_eff = ground.effective_resistance(125.0, 113.0, 8)
    assert r_eff == pytest.approx(702.0, abs=1e-9)


def test_paper_case_edge_voltage_compared():
    # The paper prints 0.17 V for I_cell = 0.23 mA; the equation gives 161 mV.
    # Both are printed for comparison; only our own product is asserted.
    r_eff = ground.effective_resistance(125.0, 113.0, 8)
    v_edge = ground.edge_voltage(0.23e-3, r_eff)
    print(f"v_edge_mv = {v_edge * 1e3:.2f} (0.23 mA x {r_eff:.0f} ohm)")
    print("paper_v_edge_mv = 170 (text of section II-A, compared, not asserted)")
    table_v = ground.edge_voltage(0.25e-3, r_eff)
    print(f"v_edge_mv = {table_v * 1e3:.1f} at 0.25 mA; paper Table I prints 176 (not asserted)")
    assert v_edge == pytest.approx(0.16146, rel=1e-9)


def test_kit_figures():
    assert ground.METAL1_SHEET_OHM_PER_SQ == 0.110
    assert ground.CONTACT_OHM == 17.0
    assert ground.VIA1_OHM == 9.0


def test_knee_resistance_by_hand():
    # 17/2 + 0.11 x 1.5 = 8.5 + 0.165 = 8.665 ohm
    assert ground.knee_resistance(2, 1.5) == pytest.approx(8.665, rel=1e-6)
    # one contact, no run, one Via1 in series: 17 + 0 + 9 = 26 ohm
    assert ground.knee_resistance(1, 0, vias=1) == pytest.approx(26.0, rel=1e-6)


def test_ground_line_resistance_by_hand():
    # 0.11 x 2.6 / 0.3 = 0.95333 ohm
    assert ground.ground_line_resistance(2.6, 0.3) == pytest.approx(0.953333, rel=1e-4)


def test_layout_counts_into_edge_voltage():
    r_k = ground.knee_resistance(2, 1.5)
    r_g = ground.ground_line_resistance(2.6, 0.3)
    # 2 x 8.665 + 4 x 0.95333 = 21.143 ohm; x 54 uA = 1.1417 mV
    r_eff = ground.effective_resistance(r_k, r_g, 8)
    assert r_eff == pytest.approx(21.1433, rel=1e-4)
    assert ground.edge_voltage(54e-6, r_eff) == pytest.approx(1.14174e-3, rel=1e-4)


@pytest.mark.parametrize("call", [
    lambda: ground.knee_resistance(0, 1.5),
    lambda: ground.knee_resistance(-1, 1.5),
    lambda: ground.knee_resistance(2, -0.01),
    lambda: ground.knee_resistance(2, 1.5, vias=-1),
    lambda: ground.ground_line_resistance(2.6, 0),
    lambda: ground.ground_line_resistance(0, 0.3),
    lambda: ground.ground_line_resistance(2.6, -0.3),
    lambda: ground.effective_resistance(125.0, 113.0, 0),
    lambda: ground.effective_resistance(125.0, 113.0, -8),
    lambda: ground.effective_resistance(-1.0, 113.0, 8),
    lambda: ground.edge_voltage(-1e-6, 702.0),
    lambda: ground.edge_voltage(0.0, 702.0),
    lambda: ground.edge_voltage(0.23e-3, -702.0),
], ids=[
    "contacts_0", "contacts_neg", "squares_neg", "vias_neg",
    "width_0", "length_0", "width_neg",
    "span_0", "span_neg", "rk_neg",
    "current_neg", "current_0", "reff_neg",
])
def test_just_past_each_check_raises(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("call", [
    lambda: ground.knee_resistance("2", 1.5),
    lambda: ground.knee_resistance(2.0, 1.5),
    lambda: ground.knee_resistance(True, 1.5),
    lambda: ground.knee_resistance(2, "1.5"),
    lambda: ground.ground_line_resistance("2.6um", 0.3),
    lambda: ground.ground_line_resistance(2.6, None),
    lambda: ground.ground_line_resistance(2.6, float("nan")),
    lambda: ground.effective_resistance("125", 113.0, 8),
    lambda: ground.effective_resistance(125.0, 113.0, "8"),
    lambda: ground.effective_resistance(125.0, 113.0, 8.5),
    lambda: ground.edge_voltage("0.23m", 702.0),
    lambda: ground.edge_voltage(float("inf"), 702.0),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_cli_paper_case():
    out = subprocess.run(
        [sys.executable, "-m", "hasp_strap.ground",
         "--rk", "125", "--rg", "113", "--span", "8", "--icell-ua", "230"],
        capture_output=True, text=True, check=True, cwd=REPO).stdout
    values = dict(line.split(" = ") for line in out.splitlines())
    assert float(values["r_eff_ohm"]) == pytest.approx(702.0)
    assert float(values["v_edge_mv"]) == pytest.approx(161.46)


@pytest.mark.parametrize("args", [
    ["--rk", "125", "--rg", "113", "--span", "0", "--icell-ua", "230"],
    ["--rk", "125", "--rg", "113", "--span", "8", "--icell-ua", "-230"],
    ["--rk", "abc", "--rg", "113", "--span", "8", "--icell-ua", "230"],
])
def test_cli_bad_input_fails(args):
    run = subprocess.run([sys.executable, "-m", "hasp_strap.ground", *args],
                         capture_output=True, text=True, cwd=REPO)
    assert run.returncode != 0
    assert "r_eff_ohm" not in run.stdout


def study_figures(path):
    figures = {}
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        figures[(row["corner"], int(row["row"]), row["figure"])] = float(row["value"])
    return figures


def test_hand_model_against_extracted_row():
    # make study-ground: row 0 of the extracted tile, All-Low and All-High data
    figures = study_figures(REPO / "doc" / "studies" / "ground_rowread.csv")
    r_k, r_g = ground.layout_resistances(bitcell.geometry())
    r_eff = ground.effective_resistance(r_k, r_g, 8)
    i_cell = figures[("typical", 0, "i_cell_ua")] * 1e-6
    v_edge_mv = ground.edge_voltage(i_cell, r_eff) * 1e3
    assert v_edge_mv == pytest.approx(figures[("typical", 0, "edge_imbalance_mv")], rel=0.2)
    assert v_edge_mv != pytest.approx(figures[("typical", 0, "edge_imbalance_high_mv")], rel=0.2)
