"""Tests of the detector threshold comparison in hasp_strap.detector."""

import csv
from pathlib import Path

import pytest

from hasp_strap import detector, rowdeck

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
VDD = 1.2


def linear_sweep(trip, step=0.01, gain=10.0):
    """RBL from VDD to 0 and a detector whose DET passes VDD/2 at RBL = trip with this gain."""
    count = round(VDD / step)
    rbl = [VDD - k * step for k in range(count + 1)]
    det = [min(VDD, max(0.0, VDD / 2 + gain * (trip - v))) for v in rbl]
    return rbl, det


def write_sweep(path, rbl, det):
    path.write_text("".join(f"{r:.6f} {d:.6f}\n" for r, d in zip(rbl, det)))
    return path


def test_switching_point_by_hand():
    # DET = 0.6 + 10 (0.703 - RBL) passes 0.6 V at RBL = 0.703 V, between the 0.71 and 0.70 points
    rbl, det = linear_sweep(0.703)
    assert detector.switching_point(rbl, det, VDD) == pytest.approx(0.703, abs=1e-9)


def test_threshold_from_file_is_drop_below_vdd(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", *linear_sweep(0.703))
    assert detector.threshold_mv(path, VDD) == pytest.approx(497.0, abs=1e-6)


def test_swapped_sense_fails():
    rbl, det = linear_sweep(0.7)
    with pytest.raises(rowdeck.BenchError, match="not from VSS to VDD"):
        detector.switching_point(rbl, [VDD - d for d in det], VDD)


def test_rising_sweep_fails():
    rbl, det = linear_sweep(0.7)
    with pytest.raises(rowdeck.BenchError, match="does not fall"):
        detector.switching_point(rbl[::-1], det[::-1], VDD)


def test_two_crossings_fail():
    rbl, det = linear_sweep(0.7)
    middle = len(det) // 2
    det = det[:middle] + [0.0, 0.0, VDD] + det[middle + 3:]
    with pytest.raises(rowdeck.BenchError, match="times, not once"):
        detector.switching_point(rbl, det, VDD)


def test_detector_that_never_switches_fails():
    rbl, _ = linear_sweep(0.7)
    with pytest.raises(rowdeck.BenchError):
        detector.switching_point(rbl, [0.0] * len(rbl), VDD)


@pytest.mark.parametrize("name", ["garbled", "columns", "empty"])
def test_garbled_sweep_fails(name):
    with pytest.raises(rowdeck.BenchError):
        detector.threshold_mv(CASES / f"detector_sweep_{name}.txt", VDD)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(rowdeck.BenchError, match="no such file"):
        detector.threshold_mv(tmp_path / "none.txt", VDD)


@pytest.mark.parametrize("schematic, extracted, passed", [
    (500.0, 510.0, True), (510.0, 500.0, True),
    (500.0, 510.01, False), (510.01, 500.0, False)])
def test_tolerance_in_both_senses(schematic, extracted, passed):
    assert detector.Row("typical", VDD, schematic, extracted).passed is passed


def test_worst_takes_largest_magnitude_in_either_order():
    small = detector.Row("typical", VDD, 500.0, 502.0)
    large = detector.Row("slow", VDD, 460.0, 452.0)
    assert detector.worst([small, large]) is large
    assert detector.worst([large, small]) is large
    with pytest.raises(ValueError):
        detector.worst([])


def test_table_columns(tmp_path):
    path = tmp_path / "threshold.csv"
    detector.write_table([detector.Row("slow", 1.08, 457.73, 460.1)], path, "the command")
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by the command; do not edit by hand"
    row = next(csv.DictReader(lines[1:]))
    assert row == {"corner": "slow", "vdd": "1.08", "schematic_mv": "457.73",
                   "extracted_mv": "460.10", "difference_mv": "2.37", "passed": "yes"}


def test_schematic_threshold_matches_read_path_study(tmp_path):
    """The sweep of the lone schematic detector against the study's sweep inside the whole deck.

    The study's table gives 507.881 mV at tt from a 1 mV sweep of the full read-path deck."""
    row = detector.measure("typical", {"schematic": REPO / "cells" / "hs_rbl_detect.spice",
                                       "extracted": REPO / "cells" / "hs_rbl_detect.spice"},
                           tmp_path)
    assert row.schematic_mv == pytest.approx(507.881, abs=1.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rowdeck.BenchError, match="no such file"):
        detector.measure("typical", {"schematic": REPO / "cells" / "hs_rbl_detect.spice",
                                     "extracted": tmp_path / "none.spice"}, tmp_path)


def test_command_fails_on_missing_netlist(tmp_path, capsys):
    code = detector.main(["--schematic", str(REPO / "cells" / "hs_rbl_detect.spice"),
                          "--extracted", str(tmp_path / "none.spice"), "--corners", "typical",
                          "--out", str(tmp_path)])
    assert code == 1
    assert "no such file" in capsys.readouterr().err


def test_measure_with_a_relative_folder(tmp_path, monkeypatch):
    # ngspice runs inside the corner's folder, so every path in the deck must be absolute
    monkeypatch.chdir(tmp_path)
    schematic = REPO / "cells" / "hs_rbl_detect.spice"
    row = detector.measure("fast", {"schematic": schematic, "extracted": schematic}, "runs")
    assert row.difference_mv == 0


def test_netlist_without_the_detector_node_fails(tmp_path):
    schematic = REPO / "cells" / "hs_rbl_detect.spice"
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(schematic.read_text().replace(" DET ", " DX ").replace(" DET\n", " DX\n"))
    assert " DET " not in renamed.read_text()
    with pytest.raises(rowdeck.BenchError):
        detector.measure("typical", {"schematic": schematic, "extracted": renamed}, tmp_path)


def test_command_fails_on_a_detector_that_switches_elsewhere(tmp_path, capsys):
    # a detector NMOS of 0.8 um in place of 0.5 um moves the switching point by tens of mV
    schematic = REPO / "cells" / "hs_rbl_detect.spice"
    stronger = tmp_path / "stronger.spice"
    text = schematic.read_text()
    assert "XDN DET RBL VSS VSS sg13_lv_nmos w=0.5u" in text
    stronger.write_text(text.replace("XDN DET RBL VSS VSS sg13_lv_nmos w=0.5u",
                                     "XDN DET RBL VSS VSS sg13_lv_nmos w=0.8u"))
    code = detector.main(["--schematic", str(schematic), "--extracted", str(stronger),
                          "--corners", "typical", "--out", str(tmp_path / "runs")])
    assert code == 1
    assert "more than 10 mV" in capsys.readouterr().err
