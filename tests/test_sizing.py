"""Tests of the parsing and bookkeeping of hasp_strap.studies.sizing, and one quick ngspice run."""

import csv
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hasp_strap.studies import sizing as S
from hasp_strap.studies.sizing import StudyError

REPO = Path(__file__).resolve().parents[1]

GOOD_LOG = """\
Circuit: * hasp_strap sizing study: typical__ax0.26_pu0.13
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1
hs_i_read = 4.240085e-05
hs_iq = 1.191086e-01
hs_iqb = 1.199999e+00
No. of Data Rows : 1201
hs_deck_done
"""


def test_parse_op_values_good():
    v = S.parse_op_values(GOOD_LOG)
    assert v == {"hs_i_read": 4.240085e-05, "hs_iq": 0.1191086, "hs_iqb": 1.199999}


@pytest.mark.parametrize("log, match", [
    (GOOD_LOG.replace("hs_iq = 1.191086e-01", "hs_iq = 1.19x086e-01"), "garbled"),
    (GOOD_LOG.replace("hs_iq = 1.191086e-01", "hs_iq = "), "garbled"),
    (GOOD_LOG.replace("hs_iqb = 1.199999e+00\n", ""), "lacks hs_iqb"),
    (GOOD_LOG.replace("hs_deck_done\n", ""), "end of the control block"),
    (GOOD_LOG + "hs_iq = 1.0e-01\n", "twice"),
    ("", "lacks"),
    ("Error: no such vector i(vbli)\nhs_deck_done\n", "lacks"),
])
def test_parse_op_values_fails(log, match):
    with pytest.raises(StudyError, match=match):
        S.parse_op_values(log)


def _write(path, rows):
    path.write_text("".join(" ".join(f"{v:.8e}" for v in r) + " \n" for r in rows))
    return path


def test_read_columns_good(tmp_path):
    p = _write(tmp_path / "w.dat", [(1.2, 1.2, 0.1), (1.1, 1.19, 0.11)])
    a = S.read_columns(p, 3, 2)
    assert a.shape == (2, 3) and a[1, 0] == pytest.approx(1.1)


def test_read_columns_fails(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        S.read_columns(tmp_path / "absent.dat", 3)
    empty = tmp_path / "empty.dat"
    empty.write_text("\n")
    with pytest.raises(StudyError, match="empty"):
        S.read_columns(empty, 3)
    p = _write(tmp_path / "w.dat", [(1.2, 1.2, 0.1), (1.1, 1.19, 0.11)])
    with pytest.raises(StudyError, match="columns"):
        S.read_columns(p, 2)
    with pytest.raises(StudyError, match="cut short"):
        S.read_columns(p, 3, 1201)
    g = tmp_path / "g.dat"
    g.write_text(" 1.2 1.2 0.1\n 1.1 oops 0.1\n")
    with pytest.raises(StudyError, match="not a number"):
        S.read_columns(g, 3)
    n = tmp_path / "n.dat"
    n.write_text(" 1.2 1.2 0.1\n 1.1 nan 0.1\n")
    with pytest.raises(StudyError, match="non-finite"):
        S.read_columns(n, 3)


def _sweep(v_flip, vdd=1.2, step=1e-3):
    vbl = np.round(np.arange(vdd, -step / 2, -step), 6)
    hi = np.where(vbl > v_flip, 1.1, 0.05)
    lo = np.where(vbl > v_flip, 0.15, 1.2)
    return np.column_stack([vbl, hi, lo])


def test_write_trip_finds_the_flip():
    # The cell holds down to BL = 0.3135 V and has flipped at 0.313 V: the
    # trip is the middle of that 1 mV step.
    assert S.write_trip(_sweep(0.3131)) == pytest.approx(0.3135, abs=1e-9)


def test_write_trip_fails_without_flip():
    with pytest.raises(StudyError, match="never flips"):
        S.write_trip(_sweep(-1.0))


def test_write_trip_fails_on_wrong_start():
    with pytest.raises(StudyError, match="does not start"):
        S.write_trip(_sweep(2.0))


def test_write_trip_fails_on_rising_sweep():
    with pytest.raises(StudyError, match="monotonically"):
        S.write_trip(_sweep(0.3)[::-1])
    with pytest.raises(StudyError):
        S.write_trip(np.zeros((5, 2)))


def test_deck_instantiates_kit_devices():
    c = S.Corner("slow", "ss", 1.08, 125.0)
    s = next(z for z in S.SIZINGS if z.name == "ax0.13_pu0.13")
    d = S.deck_text(c, s)
    assert ".lib cornerMOSlv.lib mos_ss" in d
    assert ".temp 125" in d
    assert "set num_threads=1" in d
    assert "XMPD1 q qb vss vss sg13_lv_nmos w=0.300u l=0.130u" in d
    assert "XMPA1 bl wl q vss sg13_lv_nmos w=0.150u l=0.130u" in d
    assert "XMPU1 q qb vdd vdd sg13_lv_pmos w=0.150u l=0.130u" in d
    assert " m=" not in d
    assert "dc VFR1 0 1.08 0.001" in d
    assert "dc VBLW1 1.08 0 -0.001" in d


def test_study_points():
    names = [s.name for s in S.SIZINGS]
    assert len(names) == len(set(names))
    grid = [s for s in S.SIZINGS if s.pd_w == 0.30 and not s.name.endswith("_ref")]
    assert sorted((s.ax_l, s.pu_l) for s in grid) == [
        (0.13, 0.13), (0.13, 0.18), (0.18, 0.13), (0.18, 0.18), (0.26, 0.13), (0.26, 0.18)]
    for s in S.SIZINGS:
        # Only the reference point repeats the design review's ruled-out 0.5 um.
        assert s.ax_l <= 0.26 or s.name.endswith("_ref")
    fault = next(s for s in S.SIZINGS if s.name == "pd_at_access_width")
    assert (fault.pd_w, fault.pd_l, fault.ax_w, fault.ax_l) == (0.15, 0.13, 0.15, 0.13)


def test_corners_match_the_locked_specification():
    path = REPO / "signoff" / "sram16x16.limits.toml"
    spec = tomllib.loads(path.read_text())["corner"]
    ours = {c.name: c for c in S.CORNERS}
    for c in spec:
        o = ours[c["name"]]
        assert (o.process, o.vdd, o.temp) == (c["process"], c["vdd"], c["temp"])


def test_committed_csv_is_complete():
    path = REPO / "doc" / "studies" / "bitcell_sizing.csv"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by make study-sizing")
    rows = list(csv.DictReader(lines[1:]))
    assert tuple(rows[0].keys()) == S.CSV_FIELDS
    assert len(rows) == len(S.SIZINGS) * len(S.CORNERS)
    for r in rows:
        for k in S.CSV_FIELDS[11:]:
            assert float(r[k]) > 0, (r["point"], r["corner"], k)


def test_ngspice_one_quick_run_matches_committed_csv(tmp_path):
    c = S.CORNERS[0]
    s = next(z for z in S.SIZINGS if z.name == "ax0.13_pu0.13")
    row = S.run_one(c, s, tmp_path)
    lines = (REPO / "doc" / "studies" / "bitcell_sizing.csv").read_text().splitlines()
    ref = next(r for r in csv.DictReader(lines[1:])
               if r["point"] == s.name and r["corner"] == c.name)
    for k in S.CSV_FIELDS[11:]:
        assert float(row[k]) == pytest.approx(float(ref[k]), abs=0.11), k
