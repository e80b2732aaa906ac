"""Tests of hasp_strap.analysis.drc_report on hand-written signoff reports in tests/cases."""

import dataclasses
import re
from pathlib import Path

import pytest

from hasp_strap.analysis.drc_report import (
    ReportError, Verdict, latchup, most_violations, widest_passing)

CASES = Path(__file__).resolve().parent / "cases"
TOP = "hs_sram16x16"


def case(name):
    return CASES / f"drc_report_{name}.json"


def read(name, cell=TOP, **options):
    return latchup(case(name), cell, **options)


def test_failing_lu_items_give_their_counts():
    verdicts = read("lu_fail")
    assert list(verdicts) == ["LU.a", "LU.b"]
    assert verdicts["LU.a"] == Verdict("LU.a", False, 18, verdicts["LU.a"].text)
    assert verdicts["LU.b"].violations == 16
    assert not verdicts["LU.b"].passed
    assert verdicts["LU.a"].text.startswith("KLayout: 18 of 'Max. space from any portion of P+")


def test_clean_cell_passes_both_rules():
    assert read("lu_pass") == {
        "LU.a": Verdict("LU.a", True, 0, "no violation"),
        "LU.b": Verdict("LU.b", True, 0, "no violation"),
    }


def test_one_violation_is_a_fail():
    # LU.b has no item, and the failing LU.a item shows that the deck ran to its end
    verdicts = read("lu_one_violation")
    assert (verdicts["LU.a"].passed, verdicts["LU.a"].violations) == (False, 1)
    assert (verdicts["LU.b"].passed, verdicts["LU.b"].violations) == (True, 0)


def test_other_rules_failing_leave_lu_passed():
    verdicts = read("other_rule_fails")
    assert all(verdict.passed and verdict.violations == 0 for verdict in verdicts.values())
    assert "2 other rules failed" in verdicts["LU.a"].text


def test_other_rules_can_be_asked_for():
    verdicts = read("other_rule_fails", rules=("M1.b", "LU.a"))
    assert (verdicts["M1.b"].passed, verdicts["M1.b"].violations) == (False, 3)
    assert verdicts["LU.a"].passed


def test_items_of_other_cells_are_ignored():
    # hs_bitcell and hs_sram16x16x2 fail LU, hs_dummy did not complete, hs_sram16x16 is clean
    verdicts = read("other_cells")
    assert all(verdict.passed for verdict in verdicts.values())


@pytest.mark.parametrize("cell, counts", [
    ("hs_bitcell", (2, 2)),
    ("hs_sram16x16x2", (40, 38)),
])
def test_each_cell_of_a_full_run_is_read_apart(cell, counts):
    verdicts = read("other_cells", cell)
    assert (verdicts["LU.a"].violations, verdicts["LU.b"].violations) == counts


def test_cell_named_by_the_start_of_another_is_not_judged():
    with pytest.raises(ReportError, match="drc judged no item of cell hs_sram16$"):
        read("other_cells", "hs_sram16")


def test_density_item_is_left_out():
    verdicts = read("density_fails")
    assert all(verdict.passed for verdict in verdicts.values())


def test_rule_in_two_items_adds_up():
    verdicts = read("rule_twice")
    assert (verdicts["LU.a"].passed, verdicts["LU.a"].violations) == (False, 18)
    assert verdicts["LU.a"].text.count("KLayout:") == 2
    assert verdicts["LU.b"].passed


@pytest.mark.parametrize("name, message", [
    ("no_checks", "no checks section"),
    ("no_drc", "no drc section in checks"),
    ("no_items", "the drc section has no items list"),
    ("not_object", "not a JSON object but a list"),
    ("truncated", "not valid JSON"),
    ("cell_not_judged", "drc judged no item of cell hs_sram16x16$"),
    ("deck_stopped", "drc judged no item of cell hs_sram16x16, and the run failed with "
                     "'klayout had not finished after 20 minutes"),
    ("cell_failed", "drc did not complete on hs_sram16x16 \\(status 'fail'\\): build/span/16/gds/"
                    "hs_sram16x16.gds is not a readable layout"),
    ("cell_error", "drc did not complete on hs_sram16x16 \\(status 'error'\\): "),
    ("unknown_status", "drc item hs_sram16x16/LU.a has the unknown status 'open'"),
    ("zero_violations", "failing drc item hs_sram16x16/LU.a has no count of violations"),
    ("no_count", "failing drc item hs_sram16x16/LU.b has no count of violations"),
    ("only_density", "drc gave hs_sram16x16 neither a passing item hs_sram16x16 nor a rule "
                     "violation"),
])
def test_unusable_report_raises(name, message):
    # Every message starts with the path of the report
    with pytest.raises(ReportError, match=re.escape(str(case(name))) + ": " + message):
        read(name)


def test_missing_report_raises():
    with pytest.raises(ReportError, match=r"drc_report_no_such_file.json: no such file"):
        read("no_such_file")


def test_verdict_is_frozen():
    verdict = read("lu_fail")["LU.a"]
    with pytest.raises(dataclasses.FrozenInstanceError):
        verdict.violations = 0


@pytest.mark.parametrize("passing, failing, widest", [
    (4, 8, 4),
    (8, 4, 8),
])
def test_widest_passing_follows_the_passing_span(passing, failing, widest):
    verdicts = {passing: read("lu_pass"), failing: read("lu_one_violation")}
    assert widest_passing(verdicts) == widest


def test_widest_passing_takes_the_greatest_span():
    verdicts = {4: read("lu_pass"), 8: read("other_rule_fails"), 16: read("lu_fail")}
    assert widest_passing(verdicts) == 8


def test_widest_passing_needs_every_rule():
    # At span 8 only LU.a fails, so no span passes both rules
    verdicts = {8: read("lu_one_violation"), 16: read("lu_fail")}
    assert widest_passing(verdicts) is None
    assert widest_passing({}) is None


@pytest.mark.parametrize("spans, worst", [
    ((8, 16), (16, 18)),
    ((16, 8), (8, 18)),
])
def test_most_violations_follows_the_larger_count(spans, worst):
    one, eighteen = spans
    verdicts = {one: read("lu_one_violation"), eighteen: read("lu_fail")}
    assert most_violations(verdicts, "LU.a") == worst


def test_most_violations_reads_the_rule_asked_for():
    # LU.b passes at span 8 with 0 and fails at span 16 with 16
    verdicts = {8: read("lu_one_violation"), 16: read("lu_fail")}
    assert most_violations(verdicts, "LU.b") == (16, 16)


def test_most_violations_on_a_tie_gives_the_wider_span():
    verdicts = {4: read("lu_pass"), 8: read("other_rule_fails")}
    assert most_violations(verdicts, "LU.a") == (8, 0)


def test_most_violations_of_nothing_raises():
    with pytest.raises(ReportError, match="no spans to compare for LU.a"):
        most_violations({}, "LU.a")


def test_most_violations_of_a_rule_not_read_raises():
    with pytest.raises(ReportError, match="span 8 has no verdict for M1.b"):
        most_violations({8: read("lu_pass")}, "M1.b")
