"""Reports of the trim sweep, judged through split.py's table."""

import pytest

from hasp_strap import readpath
from hasp_strap.studies import read_path as study
from hasp_strap.studies import trim_sweep


def sweep_rows(corner="ss", edge="20"):
    """A normal-load sweep at one corner and edge that meets every target it can judge."""
    rows = []
    for code in readpath.CODES:
        row = {"corner": corner, "wlen_edge_ps": edge, "code": str(code), "load": "normal",
               "active": str(readpath.REPLICA_ACTIVE), "pad_scale": "1"}
        row.update({name: 1.0 for name in study.FIGURES})
        row.update({"split_mv": 95.0 + 9.0 * code, "lead_ps": 170.0 + code,
                    "wl_to_se_ps": 300.0 + 20 * code, "write_pulse_ps": 600.0,
                    "write_done_ps": 500.0})
        rows.append(row)
    return rows


def changed(changes, rows=None):
    rows = rows or sweep_rows()
    for row in rows:
        row.update(changes.get(int(row["code"]), {}))
    return rows


def test_a_sweep_that_meets_the_targets_has_nothing_unmet(tmp_path):
    result = trim_sweep.report(sweep_rows(), "ss", 20, tmp_path)
    assert result["unmet"] == ""
    assert result["code"] == 2 and result["split_at_code_mv"] == pytest.approx(113)
    assert result["step_mv"] == pytest.approx(9) and result["monotonic"] == 1
    assert result["lead_ps"] == pytest.approx(170) and result["wl_to_se_ps"] == pytest.approx(440)
    assert (tmp_path / "splits_ss_edge20.csv").read_text().splitlines()[:2] == [
        "code,column,split_mv", f"0,{readpath.COLUMN},95.000"]


@pytest.mark.parametrize("changes, unmet", [
    ({0: {"split_mv": 84.9}}, "code 0"),
    ({0: {"split_mv": 110.1}}, "code 0"),
    ({7: {"split_mv": 139.9}}, "code 7"),
    ({7: {"split_mv": 164.1}}, "step"),
    ({4: {"split_mv": 122.9}}, "step"),
    ({code: {"split_mv": 60.0 + 4 * code} for code in readpath.CODES}, "calibration code"),
    ({5: {"write_done_ps": 600.0}}, "write"),
])
def test_a_figure_just_past_its_target_is_unmet(tmp_path, changes, unmet):
    assert unmet in trim_sweep.report(changed(changes), "ss", 20, tmp_path)["unmet"]


@pytest.mark.parametrize("changes", [{0: {"split_mv": 85.0}, 1: {"split_mv": 99.0}},
                                     {7: {"split_mv": 164.0}},
                                     {5: {"write_done_ps": 599.9}}])
def test_a_figure_at_its_target_is_met(tmp_path, changes):
    assert trim_sweep.report(changed(changes), "ss", 20, tmp_path)["unmet"] == ""


@pytest.mark.parametrize("short, other", [(0, 7), (7, 0)])
def test_the_write_margin_is_the_least_over_the_codes_wherever_it_stands(tmp_path, short, other):
    rows = changed({short: {"write_done_ps": 590.0}, other: {"write_done_ps": 550.0}})
    assert trim_sweep.report(rows, "ss", 20, tmp_path)["write_margin_ps"] == pytest.approx(10)


def test_a_missing_or_doubled_code_fails(tmp_path):
    rows = [row for row in sweep_rows() if row["code"] != "3"]
    with pytest.raises(ValueError, match="no run at code 3"):
        trim_sweep.report(rows, "ss", 20, tmp_path)
    with pytest.raises(ValueError, match="code 3 twice"):
        trim_sweep.report(sweep_rows() + [sweep_rows()[3]], "ss", 20, tmp_path)


def test_another_corners_runs_are_not_taken(tmp_path):
    rows = [row for row in sweep_rows() if row["code"] != "6"] + sweep_rows("tt")
    with pytest.raises(ValueError, match="no run at code 6"):
        trim_sweep.report(rows, "ss", 20, tmp_path)


def test_a_non_finite_split_fails_in_split_py(tmp_path):
    with pytest.raises(ValueError, match="non-finite"):
        trim_sweep.report(changed({2: {"split_mv": float("nan")}}), "ss", 20, tmp_path)


def write_sweep_table(path, rows):
    study.write_table(path, "test", [(study.Case(row["corner"], float(row["wlen_edge_ps"]),
                                                 int(row["code"]), "normal"), row) for row in rows])


def test_report_from_a_table_orders_corners_and_fails_on_an_unmet_target(tmp_path, capsys):
    table = tmp_path / "sweep.csv"
    write_sweep_table(table, sweep_rows("ss") + sweep_rows("tt", "100") + sweep_rows("tt"))
    report = tmp_path / "report.csv"
    assert trim_sweep.main(["--out", str(tmp_path / "out"), "--report", str(report),
                            "--report-from", str(table)]) == 0
    lines = report.read_text().splitlines()
    assert lines[1] == ",".join(trim_sweep.REPORT)
    assert [line.split(",")[:2] for line in lines[2:]] == [["tt", "20"], ["tt", "100"], ["ss", "20"]]

    write_sweep_table(table, changed({0: {"split_mv": 84.9}}))
    assert trim_sweep.main(["--out", str(tmp_path / "out"), "--report", str(report),
                            "--report-from", str(table)]) == 1
    assert "unmet: code 0" in capsys.readouterr().out


def test_report_from_a_missing_table_fails(tmp_path, capsys):
    assert trim_sweep.main(["--out", str(tmp_path), "--report", str(tmp_path / "report.csv"),
                            "--report-from", str(tmp_path / "none.csv")]) == 1
    assert "no such file" in capsys.readouterr().err
