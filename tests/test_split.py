"""Tests of hasp_strap.analysis.split on hand-written trim sweeps in tests/cases."""

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hasp_strap.analysis.split import SplitError, analyse, read

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
NO_CODE = "no code puts every column inside 90 to 190 mV"


def case(name):
    return CASES / f"split_{name}.csv"


def sweep(name):
    return analyse(read(case(name)))


def test_read_gives_codes_and_columns():
    assert read(case("tie")) == {0: {0: 104.0, 1: 120.0}, 1: {0: 116.0, 1: 130.0}}


def test_step_above_limit_fails():
    result = sweep("step_above_limit")
    assert result.step_mv == pytest.approx(15.1)
    assert (result.step_codes, result.step_column) == ((1, 2), 0)
    assert result.monotonic and result.code == 2
    assert not result.passed
    assert result.failures == [
        "column 0 steps by 15.1 mV from code 1 to code 2, above the 15 mV limit"]


def test_step_below_limit_passes():
    result = sweep("step_below_limit")
    assert result.step_mv == pytest.approx(14.9)
    assert result.passed and result.failures == []


@pytest.mark.parametrize("lower, upper", [
    (100.0, 115.0),
    # Exactly 15 mV in decimal, a little more once both splits are held in binary
    (113.3, 128.3),
])
def test_step_at_limit_passes(lower, upper):
    result = analyse({0: {0: lower}, 1: {0: upper}})
    assert result.step_mv == 15.0
    assert result.passed
    assert result.failures == []


def test_fall_is_a_step_by_its_magnitude():
    result = analyse({0: {0: 120.0}, 1: {0: 100.0}})
    assert (result.step_mv, result.step_codes) == (20.0, (0, 1))
    assert not result.monotonic


@pytest.mark.parametrize("name, column", [
    ("fall_first_column", 0),
    ("fall_second_column", 1),
])
def test_fall_in_either_column_fails_and_names_the_place(name, column):
    result = sweep(name)
    assert not result.monotonic and not result.passed
    assert (result.fall_codes, result.fall_column) == ((1, 2), column)
    assert result.failures == [
        f"column {column} falls from 110 mV at code 1 to 107 mV at code 2"]


def test_first_of_several_falls_is_named():
    result = analyse({0: {0: 100.0, 1: 100.0}, 1: {0: 104.0, 1: 98.0}, 2: {0: 101.0, 1: 105.0}})
    assert (result.fall_codes, result.fall_column) == ((0, 1), 1)
    assert result.failures[0].endswith(", the first of 2 falls")


def test_flat_step_is_not_a_fall():
    result = analyse({0: {0: 100.0}, 1: {0: 100.0}, 2: {0: 110.0}})
    assert result.monotonic and result.fall_codes is None and result.fall_column is None


@pytest.mark.parametrize("name", ["smaller_first_column", "smaller_second_column"])
def test_smallest_column_picks_the_code_wherever_it_stands(name):
    # The larger column reaches 110 mV at code 0, the smaller one at code 1
    result = sweep(name)
    assert result.smallest_mv == {0: 100.0, 1: 110.0, 2: 120.0}
    assert result.code == 1
    assert result.passed


def test_no_code_inside_the_window_fails():
    result = sweep("below_window")
    assert result.code is None and not result.passed
    assert result.failures == [NO_CODE]


def test_codes_straddling_the_window_pick_no_code():
    result = sweep("straddle")
    assert result.code is None and not result.passed
    assert NO_CODE in result.failures


def test_code_with_another_column_above_the_window_is_not_picked():
    result = sweep("other_column_high")
    assert result.smallest_mv[2] == 110.0
    assert result.code == 1
    assert result.passed


def test_tie_picks_the_lower_code():
    result = sweep("tie")
    assert result.code == 0
    assert result.passed


def test_window_bounds_are_inside():
    assert analyse({0: {0: 89.9, 1: 100.0}, 1: {0: 90.0, 1: 100.0}}).code == 1
    assert analyse({0: {0: 100.0, 1: 190.0}, 1: {0: 101.0, 1: 190.1}}).code == 0


def test_highest_code_is_read(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("code,column,split_mv\n6,0,170.0\n7,0,180.0\n")
    assert read(path) == {6: {0: 170.0}, 7: {0: 180.0}}
    assert analyse(read(path)).step_codes == (6, 7)


@pytest.mark.parametrize("codes", [(False, True), (0, "1"), (0, 1.0)])
def test_code_that_is_not_a_whole_number_fails(codes):
    splits = {code: {0: 100.0 + 10 * n} for n, code in enumerate(codes)}
    with pytest.raises(SplitError, match="is not a whole number"):
        analyse(splits)


def test_sweep_is_frozen():
    result = sweep("tie")
    with pytest.raises(dataclasses.FrozenInstanceError):
        result.code = 1


def test_missing_file_fails():
    path = case("no_such_file")
    with pytest.raises(SplitError, match=re.escape(f"{path}: no such file")):
        read(path)


def test_garbled_line_fails():
    path = case("garbled")
    with pytest.raises(SplitError, match=re.escape(f"{path}:6: split_mv is not a number: '11O.0'")):
        read(path)


ROWS = "code,column,split_mv\n0,0,100.0\n0,1,102.0\n1,0,110.0\n1,1,112.0\n"


@pytest.mark.parametrize("text, line, message", [
    ("", None, "no header"),
    ("# only a comment\n", None, "no header"),
    ("code,col,split_mv\n0,0,100.0\n", 1, "header 'code,col,split_mv'"),
    ("# sweep\ncode,column,split_mv\n", 2, "no rows after the header"),
    (ROWS + "2,0,120.0\n2,1\n", 7, "expected 3 fields"),
    (ROWS + "2,0,120.0,0\n", 6, "expected 3 fields"),
    (ROWS + "two,0,120.0\n", 6, "code is not a whole number"),
    (ROWS + "2.0,0,120.0\n", 6, "code is not a whole number"),
    (ROWS + "2,-1,120.0\n", 6, "column is not a whole number"),
    (ROWS + "2,0,nan\n2,1,122.0\n", 6, "non-finite split_mv"),
    (ROWS + "2,0,inf\n2,1,122.0\n", 6, "non-finite split_mv"),
    (ROWS + "8,0,120.0\n", 6, "code 8 is outside 0 to 7"),
    (ROWS + "1,0,111.0\n", 6, "code 1, column 0 given again (first at line 4)"),
    (ROWS + "\n2,0,120.0\n2,1,122.0\n", 6, "blank line"),
    (ROWS + "2,0,120.0\n", 6, "code 2 has no column 1, which code 0 has"),
    (ROWS + "3,0,130.0\n3,1,132.0\n", 6, "code 3 follows code 1, so code 2 is missing"),
    ("code,column,split_mv\n4,0,100.0\n4,1,102.0\n", 2, "only code 4"),
])
def test_unusable_table_fails_with_file_and_line(tmp_path, text, line, message):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    where = f"{path}:{line}: " if line else f"{path}: "
    with pytest.raises(SplitError, match=re.escape(where + message)):
        read(path)


@pytest.mark.parametrize("splits, message", [
    ({}, "no splits"),
    ({0: {0: 100.0}}, "only code 0"),
    ({0: {0: 100.0}, 2: {0: 110.0}}, "code 1 is missing"),
    ({0: {0: 100.0, 1: 101.0}, 1: {0: 110.0}}, "code 1 has no column 1"),
    ({0: {0: 100.0}, 1: {}}, "code 1 has no columns"),
    ({0: {0: 100.0}, 1: {0: float("nan")}}, "non-finite split"),
    ({7: {0: 100.0}, 8: {0: 110.0}}, "code 8 is outside 0 to 7"),
])
def test_unusable_splits_fail(splits, message):
    with pytest.raises(SplitError, match=re.escape(message)):
        analyse(splits)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_two_missing_columns_name_the_lower_one(order):
    splits = {code: {column: 100.0 + 10 * code + column for column in order}
              for code in (0, 1, 2)}
    del splits[1][0], splits[1][2]
    with pytest.raises(SplitError, match=re.escape("code 1 has no column 0, which code 0 has")):
        analyse(splits)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_two_missing_columns_in_a_file_name_the_lower_one(tmp_path, order):
    rows = [f"0,{column},{100 + column}.0" for column in order] + ["1,1,111.0"]
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(["code,column,split_mv", *rows]) + "\n")
    with pytest.raises(SplitError, match=re.escape(f"{path}:5: code 1 has no column 0")):
        read(path)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "hasp_strap.analysis.split", *args],
                          cwd=REPO, capture_output=True, text=True, check=False)


def test_cli_passing_sweep():
    result = run_cli(str(case("step_below_limit")))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "step_mv = 14.9", "monotonic = 1", "code = 2", "smallest_split_mv = 115.0"]
    assert result.stderr == ""


def test_cli_failing_sweep():
    result = run_cli(str(case("step_above_limit")))
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "step_mv = 15.1", "monotonic = 1", "code = 2", "smallest_split_mv = 115.0"]
    assert result.stderr.splitlines() == [
        "split: error: column 0 steps by 15.1 mV from code 1 to code 2, above the 15 mV limit"]


def test_cli_without_a_code_prints_no_code_line():
    result = run_cli(str(case("below_window")))
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["step_mv = 10.0", "monotonic = 1"]
    assert result.stderr.splitlines() == [f"split: error: {NO_CODE}"]


@pytest.mark.parametrize("name", ["no_such_file", "garbled"])
def test_cli_unreadable_table_exits_2(name):
    result = run_cli(str(case(name)))
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith(f"split: error: {case(name)}")
