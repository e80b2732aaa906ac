"""Tests of hasp_strap.analysis.ncurve on cubic N-curves and write sweeps known by hand."""

import numpy as np
import pytest

from hasp_strap.analysis.ncurve import (
    Crossing, NCurve, NCurveError, Trip, crossings, figures, lower_trip, write_trip)

VDD = 1.2
K = 1e-3  # A/V^3, about 20 uA peaks for these roots


def cubic(v, a, b, c, k=K):
    """N-curve i = k (v - a)(v - b)(v - c), crossing up at a, down at b, up at c."""
    return k * (v - a) * (v - b) * (v - c)


def interpolated(v, i, root):
    """Crossing on the straight line between the two samples around root."""
    n = int(np.searchsorted(v, root))
    return v[n - 1] - i[n - 1] * (v[n] - v[n - 1]) / (i[n] - i[n - 1])


def test_cubic_figures_written_out():
    # Roots 0.12, 0.47 and 0.93 V on a 50 mV grid.  The samples around each
    # root, in uA, are -6.142 and 7.488 at 0.10 and 0.15 V, 3.168 and -4.902
    # at 0.45 and 0.50 V, and -10.062 and 7.968 at 0.90 and 0.95 V.  The
    # largest sample between A and B is at 0.25 V,
    # 0.13 x (-0.22) x (-0.68) = 0.019448, and the most negative between B
    # and C at 0.75 V, 0.63 x 0.28 x (-0.18) = -0.031752.
    v = np.linspace(0.0, VDD, 25)
    f = figures(v, cubic(v, 0.12, 0.47, 0.93))
    a = 0.10 + 0.05 * 6.142 / (6.142 + 7.488)
    b = 0.45 + 0.05 * 3.168 / (3.168 + 4.902)
    c = 0.90 + 0.05 * 10.062 / (10.062 + 7.968)
    assert f.a_v == pytest.approx(a, rel=1e-9)
    assert f.b_v == pytest.approx(b, rel=1e-9)
    assert f.c_v == pytest.approx(c, rel=1e-9)
    assert f.a_v == pytest.approx(0.1225312, abs=1e-7)
    assert f.b_v == pytest.approx(0.4696283, abs=1e-7)
    assert f.c_v == pytest.approx(0.9279035, abs=1e-7)
    assert f.svnm_v == pytest.approx(b - a, rel=1e-9)
    assert f.wtv_v == pytest.approx(c - b, rel=1e-9)
    assert f.sinm_a == pytest.approx(19.448e-6, rel=1e-9)
    assert f.wti_a == pytest.approx(31.752e-6, rel=1e-9)


def test_cubic_figures_on_fine_grid():
    # A 10 mV grid, as ngspice would sweep, with roots off the grid.
    v = np.linspace(0.0, VDD, 121)
    roots = (0.1037, 0.4421, 0.8863)
    i = cubic(v, *roots)
    a, b, c = (interpolated(v, i, root) for root in roots)
    f = figures(v, i)
    assert (f.a_v, f.b_v, f.c_v) == pytest.approx((a, b, c), rel=1e-12)
    assert (f.a_v, f.b_v, f.c_v) == pytest.approx(roots, abs=1e-3)
    assert f.svnm_v == pytest.approx(b - a, rel=1e-12)
    assert f.wtv_v == pytest.approx(c - b, rel=1e-12)
    assert f.sinm_a == pytest.approx(np.max(cubic(v[(v > a) & (v < b)], *roots)), rel=1e-12)
    assert f.wti_a == pytest.approx(-np.min(cubic(v[(v > b) & (v < c)], *roots)), rel=1e-12)
    assert f.wti_a > 0


def test_descending_curve_gives_same_figures():
    v = np.linspace(0.0, VDD, 121)
    i = cubic(v, 0.1037, 0.4421, 0.8863)
    ascending = figures(v, i)
    descending = figures(v[::-1], i[::-1])
    assert isinstance(ascending, NCurve)
    assert descending == ascending


def test_crossings_interpolate_with_direction():
    # From -1 to 3 uA over 10 mV the line reaches 0 a quarter of the way,
    # and from 3 to -1 uA three quarters of the way.
    v = np.array([0.40, 0.41, 0.42])
    i = np.array([-1e-6, 3e-6, -1e-6])
    for found in (crossings(v, i), crossings(v[::-1], i[::-1])):
        assert [c.direction for c in found] == ["up", "down"]
        assert [c.voltage_v for c in found] == pytest.approx([0.4025, 0.4175], rel=1e-12)


def test_exact_zero_counts_once():
    v = np.array([0.1, 0.2, 0.3])
    assert crossings(v, [-1e-6, 0.0, 1e-6]) == [Crossing(0.2, "up")]
    assert crossings(v, [1e-6, 0.0, -1e-6]) == [Crossing(0.2, "down")]
    assert crossings(v, [-1e-6, 0.0, -1e-6]) == []
    assert crossings(v, [1e-6, 0.0, 1e-6]) == []


def test_runs_of_zeros_and_zeros_at_the_ends():
    v = np.array([0.1, 0.2, 0.3, 0.4])
    assert crossings(v, [-1e-6, 0.0, 0.0, 1e-6]) == [Crossing(0.2, "up")]
    assert crossings(v, [1e-6, 0.0, 0.0, -1e-6]) == [Crossing(0.3, "down")]
    assert crossings(v, [0.0, 1e-6, 2e-6, 0.0]) == []


def test_root_on_the_grid_counts_once():
    # A sits exactly on a sample, so the current there is exactly 0.
    v = np.linspace(0.0, VDD, 121)
    i = cubic(v, v[12], 0.4421, 0.8863)
    assert i[12] == 0.0
    found = crossings(v, i)
    assert [c.direction for c in found] == ["up", "down", "up"]
    assert found[0].voltage_v == v[12]
    assert figures(v, i).a_v == v[12]


def test_no_crossing_fails():
    v = np.linspace(0.0, VDD, 121)
    with pytest.raises(NCurveError, match="never crosses"):
        figures(v, -K * (v + 0.5))


def test_only_a_and_b_fails():
    # -k (v - a)(v - b) is negative below a, positive between, negative above b.
    v = np.linspace(0.0, VDD, 121)
    i = -K * (v - 0.1037) * (v - 0.4421)
    assert [c.direction for c in crossings(v, i)] == ["up", "down"]
    with pytest.raises(NCurveError, match="expected crossings"):
        figures(v, i)


def test_wrong_sequence_fails():
    # The cubic with its sign inverted crosses down, up, down.
    v = np.linspace(0.0, VDD, 121)
    i = -cubic(v, 0.1037, 0.4421, 0.8863)
    assert [c.direction for c in crossings(v, i)] == ["down", "up", "down"]
    with pytest.raises(NCurveError, match="inverted"):
        figures(v, i)


def test_extra_crossings_fail():
    # Two more roots near VDD give up, down, up, down, up.
    v = np.linspace(0.0, VDD, 121)
    i = cubic(v, 0.1037, 0.4421, 0.8863) * (v - 1.0137) * (v - 1.1063)
    assert len(crossings(v, i)) == 5
    with pytest.raises(NCurveError, match="expected crossings"):
        figures(v, i)


@pytest.mark.parametrize("current, found, message", [
    ([-20e-6, 1e-22, -20e-6, 20e-6], [(0.1, "up"), (0.1, "down"), (0.25, "up")],
     "no positive current between A"),
    ([-20e-6, 20e-6, -1e-22, 20e-6], [(0.05, "up"), (0.2, "down"), (0.2, "up")],
     "no negative current between B"),
])
def test_sinm_or_write_trip_current_of_zero_fails(current, found, message):
    # A lobe of 1e-22 A is far below the resolution of the interpolated crossings, so the
    # crossings on either side of it land on one voltage and no sample lies between them.
    v = [0.0, 0.1, 0.2, 0.3]
    assert crossings(v, current) == found
    with pytest.raises(NCurveError, match=message):
        figures(v, current)


@pytest.mark.parametrize("voltage, current", [
    ([0.0, 0.1, 0.2], [-1.0, 1.0]),
    ([0.0, 0.1], [-1.0, 1.0]),
    ([0.0, 0.1, 0.2], [-1.0, np.nan, 1.0]),
    ([0.0, np.inf, 0.2], [-1.0, 1.0, -1.0]),
    ([0.0, 0.1, 0.1, 0.2], [-1.0, 1.0, 1.0, -1.0]),
    ([0.0, 0.1, "x"], [-1.0, 1.0, -1.0]),
])
def test_bad_curve_fails(voltage, current):
    with pytest.raises(NCurveError):
        crossings(voltage, current)
    with pytest.raises(NCurveError):
        figures(voltage, current)


def test_write_trip_by_hand():
    # The cell holds down to 0.4 V and is first seen flipped at 0.3 V.
    sweep = [0.6, 0.5, 0.4, 0.3, 0.2]
    stored = [1.2, 1.1, 0.9, 0.2, 0.0]
    other = [0.0, 0.05, 0.1, 1.0, 1.2]
    assert write_trip(sweep, stored, other) == Trip(flipped_v=0.3, held_v=0.4)


def test_write_trip_skips_equal_point():
    sweep = [0.6, 0.5, 0.4, 0.3]
    stored = [1.2, 1.0, 0.6, 0.1]
    other = [0.0, 0.2, 0.6, 1.1]
    assert write_trip(sweep, stored, other) == Trip(flipped_v=0.3, held_v=0.5)


def test_cell_that_never_flips_fails():
    sweep = np.linspace(VDD, 0.0, 13)
    with pytest.raises(NCurveError, match="never flips"):
        write_trip(sweep, np.full(13, 1.1), np.full(13, 0.1))


def test_cell_that_does_not_hold_fails():
    sweep = [0.6, 0.5, 0.4]
    with pytest.raises(NCurveError, match="does not hold"):
        write_trip(sweep, [0.1, 0.1, 0.0], [1.1, 1.1, 1.2])
    with pytest.raises(NCurveError, match="does not hold"):
        write_trip(sweep, [0.6, 0.1, 0.0], [0.6, 1.1, 1.2])


@pytest.mark.parametrize("sweep, stored, other", [
    ([0.2, 0.3, 0.4], [1.2, 1.1, 0.0], [0.0, 0.1, 1.2]),
    ([0.4, 0.4, 0.3], [1.2, 1.1, 0.0], [0.0, 0.1, 1.2]),
    ([0.4, 0.3, 0.2], [1.2, np.nan, 0.0], [0.0, 0.1, 1.2]),
    ([0.4, 0.3, 0.2], [1.2, 1.1, 0.0], [0.0, 0.1]),
    ([0.4], [1.2], [0.0]),
])
def test_bad_sweep_fails(sweep, stored, other):
    with pytest.raises(NCurveError):
        write_trip(sweep, stored, other)


def test_lower_trip_both_orders():
    assert lower_trip({"bl": 0.38, "blb": 0.40}) == ("bl", 0.38)
    assert lower_trip({"bl": 0.40, "blb": 0.38}) == ("blb", 0.38)
    assert lower_trip({"blb": 0.38, "bl": 0.40}) == ("blb", 0.38)


def test_lower_trip_tie_takes_first_name():
    assert lower_trip({"blb": 0.40, "bl": 0.40}) == ("bl", 0.40)


@pytest.mark.parametrize("trips", [{}, {"bl": 0.40, "blb": float("nan")}, {"bl": "low"}])
def test_bad_trips_fail(trips):
    with pytest.raises(NCurveError):
        lower_trip(trips)
