"""Tests of the rowread and snm bench commands and the row deck helpers, without ngspice."""

import numpy as np
import pytest

from bench_modules import load
from hasp_strap import rowdeck


rowread = load("rowread")
snm = load("snm")


def test_corner_headers_follow_the_limits():
    slow = rowdeck.corner_header("slow")
    assert "cornerMOSlv.lib mos_ss" in slow
    assert "res_wcs" in slow and "cap_wcs" in slow
    assert ".temp 125" in slow and ".param vdd=1.08" in slow
    assert "mos_ff" in rowdeck.corner_header("ff")


@pytest.mark.parametrize("name", ["sf", "fs"])
def test_skewed_corners_run_at_the_nominal_supply(name):
    header = rowdeck.corner_header(name)
    assert f"cornerMOSlv.lib mos_{name}" in header
    assert "res_typ" in header and ".temp 25" in header and ".param vdd=1.2" in header


def test_unknown_corner_fails():
    with pytest.raises(rowdeck.BenchError):
        rowdeck.corner_header("nocorner")


def test_strap_side_columns_by_hand():
    # straps at column boundaries 0, 8 and 16
    assert rowdeck.strap_side_columns(16, 8) == [0, 7, 8, 15]
    assert rowdeck.strap_side_columns(16, 4) == [0, 3, 4, 7, 8, 11, 12, 15]
    assert rowdeck.strap_side_columns(16, 16) == [0, 15]


def test_snm_short_form_follows_the_span():
    assert rowdeck.short_form_columns() == [0, 3]
    assert rowdeck.short_form_columns(16) == [0, 7]
    assert rowdeck.short_form_columns(4) == [0, 1]
    assert rowdeck.parser("x").parse_args([]).span == 8


def test_printed_reads_values_and_fails_on_missing_or_garbled():
    text = "knee_a_c0 = 4.48e-03\n  i_bl_c0 = 5.3e-05 \nother text\n"
    assert rowdeck.printed(text, ["knee_a_c0", "i_bl_c0"]) == {"knee_a_c0": 4.48e-3, "i_bl_c0": 5.3e-5}
    with pytest.raises(rowdeck.BenchError, match="knee_b_c0"):
        rowdeck.printed(text, ["knee_a_c0", "knee_b_c0"])
    with pytest.raises(rowdeck.BenchError, match="unreadable"):
        rowdeck.printed("knee_a_c0 = 4.4x\n", ["knee_a_c0"])


def test_environment_fails_without_inputs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    args = rowdeck.parser("test").parse_args(["--corner", "tt"])
    with pytest.raises(rowdeck.BenchError, match="outside signoff"):
        rowdeck.environment(args)
    args = rowdeck.parser("test").parse_args(
        ["--corner", "tt", "--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path)])
    with pytest.raises(rowdeck.BenchError, match="no such file"):
        rowdeck.environment(args)


def test_environment_fails_on_a_row_outside_the_tile(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    cells = tmp_path / "cells.spice"
    cells.write_text("* empty\n")
    for row in ("-1", "16"):
        args = rowdeck.parser("test").parse_args(
            ["--corner", "tt", "--netlist", str(cells), "--out", str(tmp_path), "--row", row])
        with pytest.raises(rowdeck.BenchError, match="outside"):
            rowdeck.environment(args)


def test_environment_under_signoff_needs_its_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rowdeck.BenchError, match="SIGNOFF_HEADER"):
        rowdeck.environment(rowdeck.parser("test").parse_args([]))


def test_array_deck_sets_the_read_row_and_pattern():
    lines = rowdeck.array_lines("h.spice", "c.spice", 3, "high")
    assert "VWL3 wl3 0 {vdd}" in lines and "VWL0 wl0 0 0" in lines
    assert "VBLB15 blb15 0 {vdd}" in lines
    assert "+ v(xdut.xbit_r3_c5_q)={vdd} v(xdut.xbit_r3_c5_qb)=0" in lines
    with pytest.raises(rowdeck.BenchError):
        rowdeck.array_lines("h.spice", "c.spice", 3, "checkerboard")


def knee_values(imbalances, base=2e-3, current=50e-6):
    values = {}
    for column, imbalance in imbalances.items():
        values[f"knee_a_c{column}"] = base + imbalance
        values[f"knee_b_c{column}"] = base
        values[f"i_bl_c{column}"] = current
        values[f"i_blb_c{column}"] = current / 100
    return values


@pytest.mark.parametrize("first, last", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_edge_imbalance_is_the_worst_strap_side_cell(first, last):
    imbalances = {c: 0.5e-3 for c in range(16)}
    imbalances[0], imbalances[15] = first, last
    imbalances[4] = 9e-3
    result = rowread.figures(knee_values(imbalances), "low", range(16), [0, 7, 8, 15])
    assert result["edge_imbalance_mv"] == pytest.approx(3.0)
    assert result["mid_imbalance_mv"] == pytest.approx(9.0)
    assert result["knee_a_c0_mv"] == pytest.approx(2.0 + first * 1e3)


def test_edge_imbalance_takes_either_sense():
    values = knee_values({c: 0.0 for c in range(16)})
    values["knee_b_c7"] += 4e-3
    result = rowread.figures(values, "low", range(16), [0, 7, 8, 15])
    assert result["edge_imbalance_mv"] == pytest.approx(4.0)


def test_cell_current_comes_from_the_bitline_of_the_low_node():
    values = knee_values({c: 0.0 for c in range(16)})
    assert rowread.figures(values, "low", range(16), [0])["i_cell_ua"] == pytest.approx(50.0)
    assert rowread.figures(values, "high", range(16), [0])["i_cell_high_ua"] == pytest.approx(0.5)


def test_rowread_deck_reads_each_knee():
    text = rowread.deck("h.spice", "c.spice", 0, "low", {0: ("vss__a", "vss__b")})
    assert "let knee_a_c0 = v(xdut.vss__a)" in text
    assert "let i_bl_c0 = -i(vbl0)" in text
    assert "option klu" in text


def test_rowread_fails_on_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    code = rowread.main(["--corner", "tt", "--netlist", str(tmp_path / "absent.spice"),
                         "--out", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1
    assert "error" in captured.err and " = " not in captured.out


def test_snm_deck_forces_each_node_in_turn():
    text = snm.deck("h.spice", "c.spice", 0, "low", [0, 3], 0.02)
    lines = text.splitlines()
    assert "RFq_c3 fq_c3 xdut.xbit_r0_c3_q 1e12" in lines
    first = lines.index("alter rfq_c0 = 1")
    assert lines[first + 1] == "dc vfq_c0 0 $supply 0.02"
    assert lines[first + 3] == "alter rfq_c0 = 1e12"
    assert "alter rfqb_c3 = 1" in lines
    assert "let qb_c3 = v(xdut.xbit_r0_c3_qb)" in lines and "print supply" in lines


def write_forced(path, sweep, forced, read):
    path.write_text("".join(f" {s:.6e} {f:.6e} {s:.6e} {r:.6e}\n"
                            for s, f, r in zip(sweep, forced, read)))


def pwl_inverter(x, x_high, x_low, out_low, vdd=1.2):
    return np.interp(x, [0.0, x_high, x_low, vdd], [vdd, vdd, out_low, out_low])


@pytest.mark.parametrize("offset, ok", [(1.9e-3, True), (2.1e-3, False)])
def test_forced_node_must_follow_its_source(tmp_path, offset, ok):
    sweep = np.linspace(0, 1.2, 61)
    path = tmp_path / "c0_force_q.dat"
    write_forced(path, sweep, sweep + offset, sweep)
    if ok:
        forced, _ = snm.read_forced(path)
        assert forced[-1] == pytest.approx(1.2 + offset)
    else:
        with pytest.raises(rowdeck.BenchError, match="off the source"):
            snm.read_forced(path)


@pytest.mark.parametrize("text", ["", "0.1 0.1 0.1\n0.2 0.2 0.2\n", "0 0 0 0\n0.1 0.1 0.1 nan\n",
                                  "0 0 0 0\n0.1 x 0.1 0.1\n"])
def test_garbled_curve_files_fail(tmp_path, text):
    path = tmp_path / "c0_force_q.dat"
    path.write_text(text)
    with pytest.raises(rowdeck.BenchError):
        snm.read_forced(path)


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(rowdeck.BenchError, match="no such file"):
        snm.cell_snm(tmp_path, 0)


@pytest.mark.parametrize("q_knee, qb_knee", [(0.5, 0.4), (0.4, 0.5)])
def test_cell_snm_is_the_smaller_lobe(tmp_path, q_knee, qb_knee):
    # Each curve is VDD up to its knee, then falls with slope -2.5 to 0.2 V at knee + 0.4 V.
    # With knees at 0.5 and 0.4 V the best squares sit on the 45-degree lines Q - QB = -0.6 and
    # +0.7 (or the mirror ones), where both falling segments give sides of 1.15/3.5 = 0.329 V
    # and 0.8/3.5 = 0.229 V. The smaller is the margin, whichever curve has the lower knee.
    sweep = np.linspace(0, 1.2, 1201)
    write_forced(tmp_path / "c0_force_q.dat", sweep, sweep,
                 pwl_inverter(sweep, q_knee, q_knee + 0.4, 0.2))
    write_forced(tmp_path / "c0_force_qb.dat", sweep, sweep,
                 pwl_inverter(sweep, qb_knee, qb_knee + 0.4, 0.2))
    assert snm.cell_snm(tmp_path, 0) == pytest.approx(0.8 / 3.5, abs=1e-6)


def test_a_monostable_cell_fails(tmp_path):
    sweep = np.linspace(0, 1.2, 121)
    write_forced(tmp_path / "c0_force_q.dat", sweep, sweep, 1.2 - sweep)
    write_forced(tmp_path / "c0_force_qb.dat", sweep, sweep, 1.2 - sweep)
    with pytest.raises(rowdeck.BenchError):
        snm.cell_snm(tmp_path, 0)


def held(pattern, q, qb):
    values = {"supply": 1.2}
    for column in range(4):
        values[f"q_c{column}"], values[f"qb_c{column}"] = (0.05, 1.2) if pattern == "low" else (1.2, 0.05)
    values["q_c2"], values["qb_c2"] = q, qb
    return values


@pytest.mark.parametrize("pattern, q, qb, ok", [
    ("low", 0.59, 0.61, True),
    ("low", 0.61, 0.59, False),
    ("low", 0.1, 0.5, False),
    ("high", 0.61, 0.59, True),
    ("high", 0.05, 1.2, False),
])
def test_rowread_checks_that_the_row_holds_its_data(pattern, q, qb, ok):
    values = held(pattern, q, qb)
    if ok:
        rowdeck.check_pattern(values, pattern, range(4))
    else:
        with pytest.raises(rowdeck.BenchError, match="column 2"):
            rowdeck.check_pattern(values, pattern, range(4))


def probes(pattern, current):
    values = held(pattern, *((0.05, 1.2) if pattern == "low" else (1.2, 0.05)))
    for column in range(4):
        values[f"i_bl_c{column}"], values[f"i_blb_c{column}"] = (50e-6, 1e-9) if pattern == "low" \
            else (1e-9, 50e-6)
    values[f"{rowdeck.read_side(pattern)}_c2"] = current
    return values


@pytest.mark.parametrize("pattern", ["low", "high"])
@pytest.mark.parametrize("current, ok", [(1.01e-6, True), (0.99e-6, False)])
def test_benches_need_read_current_on_the_low_side(pattern, current, ok):
    values = probes(pattern, current)
    if ok:
        rowdeck.check_read_current(values, pattern, range(4))
    else:
        with pytest.raises(rowdeck.BenchError, match="column 2"):
            rowdeck.check_read_current(values, pattern, range(4))


def test_read_current_on_the_wrong_bitline_fails():
    values = probes("low", 50e-6)
    values["i_bl_c1"], values["i_blb_c1"] = 1e-9, 50e-6
    with pytest.raises(rowdeck.BenchError, match="column 1"):
        rowdeck.check_read_current(values, "low", range(4))


def test_probes_must_all_be_printed():
    text = "supply = 1.2\nq_c0 = 0.05\nqb_c0 = 1.2\ni_bl_c0 = 5e-05\n"
    with pytest.raises(rowdeck.BenchError, match="i_blb_c0"):
        rowdeck.checked_probes(text, "low", [0])
    rowdeck.checked_probes(text + "i_blb_c0 = 1e-09\n", "low", [0])


def test_both_decks_probe_the_read_row():
    for text in (rowread.deck("h.spice", "c.spice", 5, "low", {2: ("vss__a", "vss__b")}),
                 snm.deck("h.spice", "c.spice", 5, "low", [2], 0.02)):
        assert "let i_blb_c2 = -i(vblb2)" in text and "print qb_c2" in text
        assert "let q_c2 = v(xdut.xbit_r5_c2_q)" in text


class Completed:
    def __init__(self, stdout, stderr="", returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, stderr, returncode


@pytest.mark.parametrize("stderr, fails", [
    ("", False),
    ("Warning: singular matrix:  check node n.x1#GP\nNote: Dynamic gmin stepping completed\n", False),
    ("Warning: singular matrix:  check node n.x1#GP\n", True),
    ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
     "Warning: singular matrix:  check node b\nNote: Dynamic gmin stepping completed\n", False),
    ("Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node a\n", True),
    ("Error: no such vector v(x)\nNote: Dynamic gmin stepping completed\n", True),
    ("doAnalyses: TRAN:  Timestep too small\n", True),
])
def test_run_fails_on_errors_and_unsolved_singular_matrices(monkeypatch, tmp_path, stderr, fails):
    monkeypatch.setattr(rowdeck.subprocess, "run", lambda *a, **k: Completed("x = 1\n", stderr))
    if fails:
        with pytest.raises(rowdeck.BenchError):
            rowdeck.run("* deck\n.end\n", tmp_path, "deck")
    else:
        assert rowdeck.run("* deck\n.end\n", tmp_path, "deck") == "x = 1\n"


def test_run_fails_on_a_non_zero_exit(monkeypatch, tmp_path):
    monkeypatch.setattr(rowdeck.subprocess, "run", lambda *a, **k: Completed("", "", 1))
    with pytest.raises(rowdeck.BenchError):
        rowdeck.run("* deck\n.end\n", tmp_path, "deck")


def test_chosen_columns_by_hand():
    assert rowdeck.chosen_columns(None) == [0, 3]
    assert rowdeck.chosen_columns("", 16) == [0, 7]
    assert rowdeck.chosen_columns("all") == list(range(16))
    assert rowdeck.chosen_columns("15,0") == [15, 0]


@pytest.mark.parametrize("text", ["16", "-1", "1,x", "1.5"])
def test_chosen_columns_fail_on_garbled_or_outside(text):
    with pytest.raises(rowdeck.BenchError):
        rowdeck.chosen_columns(text)
