"""Tests of hasp_strap.analysis.butterfly on curves whose square is known by hand."""

import subprocess
import sys

import numpy as np
import pytest

from hasp_strap.analysis.butterfly import ButterflyError, read_curves, snm, snm_files

VDD = 1.2


def step_inverter(vm):
    """Ideal step inverter as a sampled curve: out = VDD below vm, 0 above.

    The step is a vertical segment, given as two samples at x = vm.
    """
    x = np.array([0.0, vm, vm, VDD])
    y = np.array([VDD, VDD, 0.0, 0.0])
    return x, y


def pwl_inverter(x, x_hi, x_lo):
    """VDD up to x_hi, falling linearly to 0 at x_lo, 0 beyond."""
    return np.interp(x, [0.0, x_hi, x_lo, VDD], [VDD, VDD, 0.0, 0.0])


def write_curve(path, x, y):
    path.write_text("".join(f" {a:.8e}  {b:.8e} \n" for a, b in zip(x, y)))
    return path


def test_equal_step_inverters_give_half_vdd():
    # Two ideal step inverters switching at VDD/2.  In the (Q, QB) plane the
    # lobes are the squares [0, 0.6] x [0.6, 1.2] and [0.6, 1.2] x [0, 0.6],
    # so each lobe holds a square of side 0.6 V.
    x, y = step_inverter(0.6)
    small, a, b = snm(x, y, x, y)
    assert small == pytest.approx(0.6, abs=1e-9)
    assert a == pytest.approx(0.6, abs=1e-9)
    assert b == pytest.approx(0.6, abs=1e-9)


def test_pwl_inverters_square_by_hand():
    # Both inverters: out = 1.2 for in <= 0.4, slope -3 down to 0 at 0.8.
    # Lobe with Q low: its lower-left corner (0, 0.8) lies on curve 2 (Q = 0
    # once QB >= 0.8) and the upper-right corner (0.4, 1.2) on curve 1
    # (QB = 1.2 up to Q = 0.4), so the square has side 0.4 V.  Along the
    # 45 degree lines c = Q - QB in [-0.8, 0] the gap is Q1 - Q2 = -c / 2,
    # largest (0.4) at c = -0.8; for c below -0.8 it is c + 1.2, below 0.4.
    # By symmetry the other lobe is the same.  Sampled on a 1 mV grid, as
    # ngspice would.
    x = np.linspace(0.0, VDD, 1201)
    y = pwl_inverter(x, 0.4, 0.8)
    small, a, b = snm(x, y, x, y)
    assert small == pytest.approx(0.4, abs=1e-4)
    assert a == pytest.approx(0.4, abs=1e-4)
    assert b == pytest.approx(0.4, abs=1e-4)


def test_unequal_lobes_both_orders():
    # Curve 1 switches at Q = 0.4, curve 2 at QB = 0.5 (ideal steps).  The
    # lobe with Q low is the rectangle Q in [0, 0.4], QB in [0.5, 1.2]
    # (0.4 x 0.7): its square has side 0.4.  The lobe with Q high is
    # Q in [0.4, 1.2], QB in [0, 0.5] (0.8 x 0.5): side 0.5.
    x1, y1 = step_inverter(0.4)
    x2, y2 = step_inverter(0.5)
    small, a, b = snm(x1, y1, x2, y2)
    assert (small, a, b) == pytest.approx((0.4, 0.4, 0.5), abs=1e-9)
    # Swapped curves mirror the plane about the diagonal: the lobes swap and
    # the smaller one still comes out.
    small, a, b = snm(x2, y2, x1, y1)
    assert (small, a, b) == pytest.approx((0.4, 0.5, 0.4), abs=1e-9)


def test_unequal_sampled_lobes_both_orders():
    # Sampled curves with finite slope: curve 1 falls from Q = 0.3 to 0.5,
    # curve 2 from QB = 0.6 to 0.8 (slope -6 both).  Checked against a
    # brute-force search for the largest square.  By hand: in the lobe with
    # Q low the lower-left corner is (0, 0.8), where curve 2 reaches Q = 0,
    # and the upper-right corner (s, 0.8 + s) lies on the falling part of
    # curve 1, 1.2 - 6 (s - 0.3) = 0.8 + s, so s = 2.2 / 7 = 314.3 mV.  In the
    # lobe with Q high the lower-left corner is (0.5, 0), where curve 1
    # reaches QB = 0, and the upper-right corner (0.5 + s, s) lies on the
    # falling part of curve 2, 1.2 - 6 (s - 0.6) = 0.5 + s, so
    # s = 4.3 / 7 = 614.3 mV.
    x = np.linspace(0.0, VDD, 1201)
    y1 = pwl_inverter(x, 0.3, 0.5)
    y2 = pwl_inverter(x, 0.6, 0.8)
    s12 = snm(x, y1, x, y2)
    s21 = snm(x, y2, x, y1)
    assert s12[0] == pytest.approx(s21[0], abs=1e-9)
    assert s12[1] == pytest.approx(s21[2], abs=1e-9)
    assert s12[2] == pytest.approx(s21[1], abs=1e-9)
    assert s12[1] != pytest.approx(s12[2], abs=1e-3)
    assert s12[0] == min(s12[1], s12[2])
    assert s12 == pytest.approx((2.2 / 7, 2.2 / 7, 4.3 / 7), abs=1e-4)
    # Brute force: a square [q, q+s] x [qb, qb+s] fits in a lobe when its
    # lower-left corner is above/right of the lower bound and its upper-right
    # corner below/left of the upper bound.  Lobe with Q low: above curve 2
    # (Q >= g(QB)) and below curve 1 (QB <= f(Q)).
    grid = np.linspace(0.0, VDD, 241)
    q, qb = np.meshgrid(grid, grid)
    inside = (q >= np.interp(qb, x, y2) - 1e-12) & (q <= 0.45)
    lo, hi = np.zeros_like(q), np.full_like(q, VDD)
    for _ in range(40):
        s = (lo + hi) / 2
        ok = (q + s <= VDD) & (qb + s <= np.interp(q + s, x, y1) + 1e-12)
        lo, hi = np.where(ok, s, lo), np.where(ok, hi, s)
    best_a = float(np.max(np.where(inside, lo, 0.0)))
    assert s12[1] == pytest.approx(best_a, abs=6e-3)  # corners on a 5 mV grid


def test_falling_sweeps_give_the_same_square():
    # Q - QB falls at every step of a sweep run from VDD down to 0, and the curve is then
    # read backwards.
    x = np.linspace(0.0, VDD, 1201)
    y1 = pwl_inverter(x, 0.3, 0.5)
    y2 = pwl_inverter(x, 0.6, 0.8)
    rising = snm(x, y1, x, y2)
    assert rising == pytest.approx((2.2 / 7, 2.2 / 7, 4.3 / 7), abs=1e-4)
    assert snm(x[::-1], y1[::-1], x, y2) == pytest.approx(rising, abs=1e-12)
    assert snm(x, y1, x[::-1], y2[::-1]) == pytest.approx(rising, abs=1e-12)


def turning_back(kind):
    x = np.linspace(0.0, VDD, 121)
    y = pwl_inverter(x, 0.4, 0.8)
    if kind == "repeated point":
        return np.insert(x, 50, x[50]), np.insert(y, 50, y[50])
    if kind == "rising bump":
        y[50] += 0.05
        return x, y
    return np.concatenate((x, x[::-1])), np.concatenate((y, y[::-1]))


@pytest.mark.parametrize("kind", ["repeated point", "rising bump", "up and back down"])
@pytest.mark.parametrize("turned", [1, 2])
def test_curve_that_turns_back_fails(kind, turned):
    # Every step of Q - QB along these curves is below 1 V, but its sign changes.
    x = np.linspace(0.0, VDD, 121)
    y = pwl_inverter(x, 0.4, 0.8)
    bad_x, bad_y = turning_back(kind)
    assert np.all(np.abs(np.diff(bad_x - bad_y)) < 1)
    curves = (bad_x, bad_y, x, y) if turned == 1 else (x, y, bad_x, bad_y)
    with pytest.raises(ButterflyError, match=f"curve {turned}: Q - QB is not strictly monotone"):
        snm(*curves)


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("eps", [0.4, 0.3999])
def test_lobe_of_exactly_eps_does_not_count(eps, swapped):
    # Swapping the curves mirrors the plane, so the 0.4 V lobe lies on the other side of
    # the diagonal, where Q_1 - Q_2 is negative.
    curves = (*step_inverter(0.4), *step_inverter(0.5))
    if swapped:
        curves = curves[2:] + curves[:2]
    if eps == 0.4:
        with pytest.raises(ButterflyError, match="do not cross into two lobes"):
            snm(*curves, eps=eps)
    else:
        lobes = (0.4, 0.5, 0.4) if swapped else (0.4, 0.4, 0.5)
        assert snm(*curves, eps=eps) == pytest.approx(lobes, abs=1e-12)


@pytest.mark.parametrize("first, second", [
    # Q swept from 0 to 0.3 V with QB at VDD, against QB swept over the same range with Q at
    # VDD: Q - QB runs from -1.2 to -0.9 V on curve 1 and from 0.9 to 1.2 V on curve 2.
    (([0.0, 0.3], [VDD, VDD]), ([0.0, 0.3], [VDD, VDD])),
    # The mirror image, with Q - QB from 0.9 to 1.2 V on curve 1
    (([0.9, VDD], [0.0, 0.0]), ([0.9, VDD], [0.0, 0.0])),
    # Ranges that meet at Q - QB = 0.3 - VDD only, with Q held at 0.3 V on curve 2
    (([0.0, 0.3], [VDD, VDD]), ([0.0, VDD], [0.3, 0.3])),
])
def test_sweeps_without_a_common_range_fail(first, second):
    with pytest.raises(ButterflyError, match="do not overlap along Q - QB"):
        snm(*first, *second)


@pytest.mark.parametrize("short", [1, 2])
def test_sweep_that_stops_short_of_a_stable_point_fails(short):
    # A sweep forced from 0.3 V up never reaches the stable point at the rail, so the lobe
    # there stays open inside the range that the two curves share. The full sweeps give
    # 0.4 and 0.5 V in test_unequal_lobes_both_orders. Neither may be reported from curves
    # extended past their last point.
    x1, y1 = step_inverter(0.4)
    x2, y2 = step_inverter(0.5)
    if short == 1:
        x1, y1 = np.array([0.3, 0.4, 0.4, VDD]), y1
    else:
        x2, y2 = np.array([0.3, 0.5, 0.5, VDD]), y2
    with pytest.raises(ButterflyError, match="do not cross into two lobes"):
        snm(x1, y1, x2, y2)


def test_monostable_fails():
    # Inverters of gain 0.5 (out = 1.2 - 0.5 in): the curves cross once at
    # (0.8, 0.8) and enclose no lobe.  Must raise, never return 0.
    x = np.linspace(0.0, VDD, 121)
    y = VDD - 0.5 * x
    with pytest.raises(ButterflyError, match="monostable"):
        snm(x, y, x, y)


def test_one_lobe_only_fails():
    # A step inverter against a curve 2 that never falls (Q stays at VDD
    # whatever QB is forced to): the curves meet only at (1.2, 0), so there is
    # a single stable state and no lobe with Q low.
    x1, y1 = step_inverter(0.6)
    x = np.linspace(0.0, VDD, 1201)
    y2 = np.full_like(x, VDD)
    with pytest.raises(ButterflyError):
        snm(x1, y1, x, y2)


@pytest.mark.parametrize("column", [0, 1])
@pytest.mark.parametrize("curve", [1, 2])
def test_non_finite_value_in_either_column_fails(column, curve):
    x = np.linspace(0.0, VDD, 11)
    arrays = [x, pwl_inverter(x, 0.4, 0.8), x.copy(), pwl_inverter(x, 0.4, 0.8)]
    arrays[2 * (curve - 1) + column][3] = np.nan
    with pytest.raises(ButterflyError, match=f"curve {curve}: non-finite values"):
        snm(*arrays)


def test_mismatched_and_nonfinite_fail():
    x = np.linspace(0.0, VDD, 11)
    with pytest.raises(ButterflyError):
        snm(x, x[:-1], x, x)
    y = pwl_inverter(x, 0.4, 0.8)
    y[3] = np.nan
    with pytest.raises(ButterflyError):
        snm(x, y, x, pwl_inverter(x, 0.4, 0.8))


def test_read_curves_roundtrip(tmp_path):
    x = np.linspace(0.0, VDD, 1201)
    y = pwl_inverter(x, 0.4, 0.8)
    p = write_curve(tmp_path / "c.dat", x, y)
    xr, yr = read_curves(p)
    assert np.allclose(xr, x) and np.allclose(yr, y)
    small, _, _ = snm_files(p, p)
    assert small == pytest.approx(0.4, abs=1e-4)


def test_two_rows_are_enough(tmp_path):
    x, y = read_curves(write_curve(tmp_path / "two.dat", [0.0, VDD], [VDD, 0.0]))
    assert x.tolist() == [0.0, VDD] and y.tolist() == [VDD, 0.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ButterflyError, match="no such file"):
        read_curves(tmp_path / "absent.dat")


def test_empty_file_fails(tmp_path):
    p = tmp_path / "empty.dat"
    p.write_text("")
    with pytest.raises(ButterflyError, match="empty"):
        read_curves(p)
    p.write_text("\n  \n")
    with pytest.raises(ButterflyError, match="empty"):
        read_curves(p)


@pytest.mark.parametrize("text", [
    " 0.0 1.2\n 0.1 1.19\n 0.2 garbage\n",
    " 0.0 1.2\n 0.1\n 0.2 1.0\n",
    " 0.0 1.2 0.0 1.2\n 0.1 1.19 0.1 1.19\n",
    " 0.0 1.2\n 0.1 nan\n",
    "v-sweep v(qb)\n 0.0 1.2\n 0.1 1.19\n",
])
def test_garbled_file_fails(tmp_path, text):
    p = tmp_path / "garbled.dat"
    p.write_text(text)
    with pytest.raises(ButterflyError):
        read_curves(p)


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "hasp_strap.analysis.butterfly", *args],
                          capture_output=True, text=True)


def test_cli_prints_figure(tmp_path):
    x = np.linspace(0.0, VDD, 1201)
    y = pwl_inverter(x, 0.4, 0.8)
    p = write_curve(tmp_path / "c.dat", x, y)
    r = _cli(str(p), str(p), "--name", "hold_snm_mv")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert lines[0] == "hold_snm_mv = 400.0"
    assert "hold_snm_lobe_a_mv = 400.0" in lines
    r = _cli(str(p), str(p))
    assert r.stdout.splitlines()[0] == "read_snm_mv = 400.0"


def test_cli_prints_both_lobes(tmp_path):
    x = np.linspace(0.0, VDD, 1201)
    first = write_curve(tmp_path / "first.dat", x, pwl_inverter(x, 0.3, 0.5))
    second = write_curve(tmp_path / "second.dat", x, pwl_inverter(x, 0.6, 0.8))
    r = _cli(str(first), str(second))
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == [
        "read_snm_mv = 314.3", "read_snm_lobe_a_mv = 314.3", "read_snm_lobe_b_mv = 614.3"]


def test_cli_fails_nonzero(tmp_path):
    x = np.linspace(0.0, VDD, 121)
    good = write_curve(tmp_path / "good.dat", x, pwl_inverter(x, 0.4, 0.8))
    mono = write_curve(tmp_path / "mono.dat", x, VDD - 0.5 * x)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    for a, b in [(good, tmp_path / "absent.dat"), (empty, good), (mono, mono)]:
        r = _cli(str(a), str(b))
        assert r.returncode != 0
        assert r.stdout == ""
        assert "error" in r.stderr
