"""Tests of hasp_strap.checks.guard_ring on the planted layouts of guard_ring_cases.py."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from hasp_strap.checks.guard_ring import GuardRingError, check

REPO = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location(
    "guard_ring_cases", REPO / "tests" / "cases" / "guard_ring_cases.py")
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)

CELL = cases.CELL
CLOSED = f"{CELL}: guard ring closed around 4 devices of SL, SLB, on VSS"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return cases.write_all(tmp_path_factory.mktemp("guard_ring"))


def findings(gds, name, **options):
    return check(gds[name], **options).findings


@pytest.mark.parametrize("name", ["closed_ring", "finger_just_inside", "in_subcells"])
def test_closed_ring_passes(gds, name):
    result = check(gds[name])
    assert result.passed and result.devices == 4
    assert result.findings == [CLOSED]


def test_gap_of_one_pitch_by_hand(gds):
    # Right edge of the left piece of the top side at a, left edge of the right piece at b
    left, right = cases.side_pieces("top", cases.GAP_ONE_PITCH["top"])
    a, b = left[2], right[0]
    y = (left[1] + left[3]) / 2
    result = check(gds["gap_one_pitch"])
    assert not result.passed
    assert result.gap_um == pytest.approx(b - a, abs=0.001)
    assert result.gap_um == pytest.approx(0.34, abs=0.001)
    assert result.gap_at == pytest.approx(((a + b) / 2, y), abs=0.001)
    assert result.findings == [
        f"{CELL}: guard ring open, largest gap 0.340 um at ({(a + b) / 2:.3f}, {y:.3f})"]


def test_gap_of_ten_nm_fails(gds):
    result = check(gds["gap_ten_nm"])
    assert not result.passed
    assert result.findings[0].startswith(f"{CELL}: guard ring open, largest gap 0.010 um at ")


@pytest.mark.parametrize("name, side", [
    ("two_gaps_left_wider", "left"),
    ("two_gaps_right_wider", "right"),
])
def test_wider_of_two_gaps_is_reported(gds, name, side):
    gaps = {"left": cases.TWO_GAPS_LEFT_WIDER, "right": cases.TWO_GAPS_RIGHT_WIDER}[side]
    low, high = cases.side_pieces(side, gaps[side])
    result = check(gds[name])
    assert not result.passed
    assert result.gap_um == pytest.approx(0.68, abs=0.001)
    assert result.gap_at == pytest.approx(((low[0] + low[2]) / 2, (low[3] + high[1]) / 2),
                                          abs=0.001)
    assert result.findings[0].startswith(f"{CELL}: guard ring open, largest gap 0.680 um at ")


def test_gap_at_the_bound_is_measured_and_past_it_there_is_no_ring(gds):
    assert check(gds["gap_at_bound"]).gap_um == pytest.approx(2.0, abs=0.001)
    assert findings(gds, "gap_past_bound") == [f"{CELL}: no guard ring around the pair SL, SLB"]


def test_no_ring_fails(gds):
    assert findings(gds, "no_ring") == [f"{CELL}: no guard ring around the pair SL, SLB"]


def test_finger_outside_is_named_at_its_gate(gds):
    left, bottom, right, top = cases.gate_box(0, cases.OUTSIDE_ROW_X)
    result = check(gds["finger_outside"])
    assert not result.passed and result.devices == 4
    assert result.outside == [pytest.approx(((left + right) / 2, (bottom + top) / 2), abs=0.001)]
    assert result.findings == [f"{CELL}: guard ring leaves 1 device of SL, SLB outside at "
                               f"({(left + right) / 2:.3f}, {(bottom + top) / 2:.3f})"]


def test_finger_overlapping_the_ring_fails(gds):
    result = check(gds["finger_overlapping"])
    assert not result.passed and len(result.outside) == 1
    assert result.findings[0].startswith(f"{CELL}: guard ring leaves 1 device of SL, SLB outside")


@pytest.mark.parametrize("name, finding", [
    ("ring_on_other_net", "guard ring Metal1 is on net TAIL, not VSS"),
    ("ring_unlabelled", "guard ring Metal1 is on an unlabelled net, not VSS"),
])
def test_ring_off_ground_fails(gds, name, finding):
    assert findings(gds, name) == [f"{CELL}: {finding}"]


def test_other_ground_and_pair_can_be_named(gds):
    assert check(gds["ring_on_other_net"], ground="TAIL").passed
    assert check(gds["closed_ring"], pair=("SLB", "SL")).passed


@pytest.mark.parametrize("name, options, message", [
    ("missing", {}, "no such file"),
    ("garbled", {}, "not a GDS file"),
    ("truncated", {}, "the GDS cannot be read (Unexpected end-of-file"),
    ("two_top_cells", {}, "2 top cells (hs_sense_amp, spare_row), name one with --cell"),
    ("closed_ring", {"cell_name": "hs_latch"}, "no cell hs_latch"),
    ("closed_ring", {"pair": ("SL", "SLX")}, "the label SLX is not on Metal1 or Metal2"),
    ("no_pair_gates", {}, "no NMOS gate on SL or SLB"),
])
def test_unreadable_or_unnamed_input_fails(gds, tmp_path, name, options, message):
    path = gds.get(name, tmp_path / "missing.gds")
    with pytest.raises(GuardRingError, match="guard ring not checked") as raised:
        check(path, **options)
    assert message in str(raised.value)


def test_one_of_two_top_cells_can_be_chosen(gds):
    assert check(gds["two_top_cells"], cell_name=CELL).findings == [CLOSED]


def run(*args):
    return subprocess.run([sys.executable, "-m", "hasp_strap.checks.guard_ring", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True, check=False)


def test_command_passes_a_closed_ring(gds):
    result = run(gds["closed_ring"], "--pair", "SL,SLB", "--ground", "VSS")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [CLOSED]


def test_command_fails_an_open_ring(gds):
    result = run(gds["gap_one_pitch"])
    assert result.returncode == 1
    assert "guard ring open, largest gap 0.340 um" in result.stdout


@pytest.mark.parametrize("name", ["missing", "garbled"])
def test_command_fails_unreadable_input(gds, tmp_path, name):
    result = run(gds.get(name, tmp_path / "missing.gds"))
    assert result.returncode != 0
    assert "guard ring not checked" in result.stderr and result.stdout == ""
