"""Tests of the strap span study without ngspice, and of its committed table."""

import csv
import shutil
from pathlib import Path

import pytest

from hasp_strap import rowdeck, tile
from hasp_strap.analysis import drc_report
from hasp_strap.cells import bitcell
from hasp_strap.studies import span

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
TABLE = REPO / "doc" / "studies" / "strap_span.csv"


def test_tie_distance_by_hand():
    # 4 pitches of 2.67 um, then the strap's 1.72 um less the 0.78 um ptap, halved
    distances = tile.tie_distances(8, bitcell.geometry())
    assert distances["LU.b"] == pytest.approx(10.68 + 0.47, abs=1e-9)
    # the well tie is 1.0 um wide
    assert distances["LU.a"] == pytest.approx(10.68 + 0.36, abs=1e-9)
    assert tile.tie_distances(16, bitcell.geometry())["LU.b"] == pytest.approx(21.83, abs=1e-9)


def test_edge_model_by_hand():
    # R_eff = 2 x 17.57 + 8 x 0.918 = 42.48 ohm at span 16; x 53.22 uA = 2.261 mV
    assert span.edge_model_mv(16, 53.22) == pytest.approx(2.261, abs=0.005)
    assert span.edge_model_mv(8, 53.22) == pytest.approx(2.067, abs=0.005)


def test_span_at_edge_limit_by_hand():
    # 20 mV / 100 uA = 200 ohm; N = 2 (200 - 35.14) / 0.918 = 359
    found = span.span_at_edge_limit(100.0)
    assert found == pytest.approx(359.2, abs=0.5)
    assert span.edge_model_mv(int(found) + 1, 100.0) > span.EDGE_LIMIT_MV
    assert span.edge_model_mv(int(found) - 1, 100.0) < span.EDGE_LIMIT_MV


@pytest.mark.parametrize("current", [0.0, -5.0])
def test_span_at_edge_limit_needs_a_current(current):
    with pytest.raises(ValueError):
        span.span_at_edge_limit(current)


@pytest.mark.parametrize("first, second", [(88.7, 87.1), (87.1, 88.7)])
def test_largest_current_in_both_orders(first, second):
    results = {(4, "fast"): {"i_cell_ua": first}, (16, "fast"): {"i_cell_ua": second}}
    assert span.largest_current(results, [4, 16], "fast") == max(first, second)


def test_drawn_area_is_signoffs():
    # signoff's lvs gives hs_sram16x16.area_um2 = 2744.898 for the span of 8
    gds = REPO / "build" / "gds" / "hs_sram16x16.gds"
    assert span.array_area(gds) == pytest.approx(54.14 * 50.70, abs=0.01)


def test_area_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        span.array_area(tmp_path / "none.gds")


def fake_results(spans, corners, edge=2.0):
    results = {}
    for span_columns in spans:
        for corner in corners:
            figures = {name: edge for name in span.BENCH_FIGURES}
            figures["i_cell_ua"] = 53.0
            figures["read_snm_mv"] = 226.0
            figures.update({f"knee_a_c{c}_mv": 3.0 + 0.1 * c for c in range(rowdeck.BITS)})
            results[(span_columns, corner)] = figures
    return results


def run_main(monkeypatch, tmp_path, reports):
    monkeypatch.setattr(span, "run_benches", lambda spans, corners, out, jobs:
                        fake_results(spans, corners))
    monkeypatch.setattr(span, "report", lambda span_columns: reports[span_columns])
    monkeypatch.setattr(span, "array_area", lambda path: 2700.0)
    table, plot = tmp_path / "span.csv", tmp_path / "span.png"
    code = span.main(["--spans", "8,16", "--corners", "typical,fast", "--out", str(tmp_path / "runs"),
                      "--table", str(table), "--plot", str(plot)])
    return code, table, plot


def test_study_writes_table_and_plot(monkeypatch, tmp_path, capsys):
    reports = {8: CASES / "drc_report_lu_pass.json", 16: CASES / "drc_report_lu_fail.json"}
    code, table, plot = run_main(monkeypatch, tmp_path, reports)
    assert code == 0
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    rows = list(csv.reader(line for line in table.read_text().splitlines() if not line.startswith("#")))
    assert ["16", "all", "LU.a_violations", "18.0000"] in rows
    assert ["8", "all", "LU.b_violations", "0.0000"] in rows
    out = capsys.readouterr().out
    assert "widest span passing LU.a and LU.b: 8" in out


@pytest.mark.parametrize("case", ["none.json", "drc_report_truncated.json", "drc_report_no_drc.json",
                                  "drc_report_cell_failed.json"])
def test_study_fails_where_drc_did_not_complete(monkeypatch, tmp_path, capsys, case):
    reports = {8: CASES / "drc_report_lu_pass.json", 16: CASES / case}
    code, table, _ = run_main(monkeypatch, tmp_path, reports)
    assert code == 1
    out = capsys.readouterr().out
    assert "span 16: drc could not complete" in out
    assert "not run" in out
    assert "16,all,LU.a_violations" not in table.read_text()


def test_study_fails_on_a_missing_figure(monkeypatch, tmp_path, capsys):
    def short(spans, corners, out, jobs):
        results = fake_results(spans, corners)
        del results[(16, "fast")]["read_snm_mv"]
        return results
    reports = {8: CASES / "drc_report_lu_pass.json", 16: CASES / "drc_report_lu_fail.json"}
    monkeypatch.setattr(span, "run_benches", short)
    monkeypatch.setattr(span, "report", lambda span_columns: reports[span_columns])
    monkeypatch.setattr(span, "array_area", lambda path: 2700.0)
    code = span.main(["--spans", "8,16", "--corners", "typical,fast", "--out", str(tmp_path),
                      "--table", str(tmp_path / "t.csv"), "--plot", str(tmp_path / "p.png")])
    assert code == 1
    assert "read_snm_mv" in capsys.readouterr().err
    assert not (tmp_path / "t.csv").exists()


def committed():
    figures = {}
    with open(TABLE) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            figures[(int(row["span"]), row["corner"], row["figure"])] = float(row["value"])
    return figures


def test_committed_table_hand_model_within_a_fifth():
    figures = committed()
    for span_columns in span.SPANS:
        for corner in span.CORNERS:
            extracted = figures[(span_columns, corner, "edge_imbalance_mv")]
            model = figures[(span_columns, corner, "v_edge_model_mv")]
            assert model == pytest.approx(extracted, rel=0.2), (span_columns, corner)


def test_committed_table_tie_distance_agrees_with_signoff():
    figures = committed()
    for span_columns in span.SPANS:
        for rule in span.RULES:
            distance = figures[(span_columns, "all", f"tie_distance_{rule}_um")]
            violations = figures[(span_columns, "all", f"{rule}_violations")]
            assert (distance > 20.0) == (violations > 0), (span_columns, rule)


def test_span_netlist_carries_its_leaf_cells(tmp_path):
    from hasp_strap import netlist

    netlist.main([str(tmp_path), "--span", "16"])
    text = (tmp_path / "hs_sram16x16.spice").read_text()
    subcircuits = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert subcircuits == ["hs_sram16x16", "hs_bitcell", "hs_dummy", "hs_strap"]
    # two straps in each of the 18 rows
    assert sum(line.startswith("Xstrap_") for line in text.splitlines()) == 36
    assert not (tmp_path / "hs_span8x2.spice").exists()
