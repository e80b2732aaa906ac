"""Tests of hasp_strap.analysis.divider on basin fields whose divider is known by hand."""

import numpy as np
import pytest

from hasp_strap.analysis.divider import DividerError, classify, divider_line

VDD = 1.2
STEP = 0.1

# Start values 0, 0.1, ..., 1.2 V, each the double nearest its decimal
GRID = np.arange(13) / 10


def straight(q):
    return 0.8 * q + 0.1


def curved(q):
    return q**2 + 0.05


def field(q_grid, qb_grid, line):
    """Basin 1 below the line (qb < line(q)), 0 above, one row per qb start value."""
    q, qb = np.meshgrid(q_grid, qb_grid)
    return (qb < line(q)).astype(int)


def distance_to(line, points):
    """Shortest distance from each point to the curve qb = line(q), densely sampled."""
    q = np.linspace(-0.5, 1.5, 200001)
    curve = np.column_stack((q, line(q)))
    gaps = points[:, None, :] - curve[None, :, :]
    return np.min(np.hypot(gaps[..., 0], gaps[..., 1]), axis=1)


def lexical(points):
    return points[np.lexsort((points[:, 1], points[:, 0]))]


def test_small_grid_count_by_hand():
    # Basin 1 where qb < 0.8 q + 0.1 on the 4 x 4 grid 0, 0.1, 0.2, 0.3 V.
    # Rows are qb, columns q.  The start (0, 0.1) lies on the line and is
    # basin 0 because the comparison is strict.
    #   qb = 0.3   0 0 0 1
    #   qb = 0.2   0 0 1 1
    #   qb = 0.1   0 1 1 1
    #   qb = 0.0   1 1 1 1
    # Rows 0.1 to 0.3 change basin once each and so do columns 0 to 0.2, so
    # the line has 3 + 3 = 6 points, one staircase step apart.
    grid = np.array([0.0, 0.1, 0.2, 0.3])
    basins = field(grid, grid, straight)
    assert basins.tolist() == [[1, 1, 1, 1], [0, 1, 1, 1], [0, 0, 1, 1], [0, 0, 0, 1]]
    points = divider_line(grid, grid, basins)
    expected = [(0.0, 0.05), (0.05, 0.1), (0.1, 0.15), (0.15, 0.2), (0.2, 0.25), (0.25, 0.3)]
    assert points.shape == (6, 2)
    np.testing.assert_allclose(points, expected, atol=1e-12)


def test_steep_falling_line_in_order_of_q_plus_qb():
    # Basin 1 where qb < 0.35 - 2 q on the same 4 x 4 grid.
    #   qb = 0.3   1 0 0 0
    #   qb = 0.2   1 0 0 0
    #   qb = 0.1   1 1 0 0
    #   qb = 0.0   1 1 0 0
    # The line falls more steeply than an anti-diagonal, so q + qb falls as q rises, and three
    # of its points share the anti-diagonal q + qb = 0.25, where they go by q.
    grid = np.array([0.0, 0.1, 0.2, 0.3])
    basins = field(grid, grid, lambda q: 0.35 - 2 * q)
    assert basins.tolist() == [[1, 1, 0, 0], [1, 1, 0, 0], [1, 0, 0, 0], [1, 0, 0, 0]]
    points = divider_line(grid, grid, basins)
    expected = [(0.15, 0.0), (0.05, 0.2), (0.1, 0.15), (0.15, 0.1), (0.05, 0.3)]
    np.testing.assert_allclose(points, expected, atol=1e-12)


def test_grid_of_two_points_each_way():
    #   qb = 0.1   0 1
    #   qb = 0.0   1 1
    points = divider_line([0.0, 0.1], [0.0, 0.1], [[1, 1], [0, 1]])
    np.testing.assert_allclose(points, [(0.0, 0.05), (0.05, 0.1)], atol=1e-12)


@pytest.mark.parametrize("line", [straight, curved])
def test_points_within_half_step(line):
    points = divider_line(GRID, GRID, field(GRID, GRID, line))
    assert points.ndim == 2 and points.shape[1] == 2
    assert len(points) > 12
    assert np.all(distance_to(line, points) <= STEP / 2 + 1e-9)
    assert np.all((points >= 0) & (points <= VDD))
    assert np.all(np.diff(points.sum(axis=1)) >= -1e-9)


def test_swapped_labels_give_same_line():
    basins = field(GRID, GRID, curved)
    points = divider_line(GRID, GRID, basins)
    np.testing.assert_array_equal(divider_line(GRID, GRID, 1 - basins), points)


def test_mirrored_field_gives_same_line():
    # Exchanging Q and QB mirrors the plane about the diagonal.  The basins
    # swap, the grids swap and the array is transposed, and the line must be
    # the same set of points with its coordinates exchanged.  The grids have
    # different steps so that a transposition error shows as a shape error.
    q_grid, qb_grid = GRID, np.arange(9) * 0.15
    basins = field(q_grid, qb_grid, curved)
    points = divider_line(q_grid, qb_grid, basins)
    mirrored = divider_line(qb_grid, q_grid, 1 - basins.T)
    np.testing.assert_allclose(lexical(mirrored[:, ::-1]), lexical(points), atol=1e-12)


@pytest.mark.parametrize("label", [0, 1])
def test_one_basin_fails(label):
    basins = np.full((GRID.size, GRID.size), label)
    with pytest.raises(DividerError, match="no divider line"):
        divider_line(GRID, GRID, basins)


def test_malformed_field_fails():
    q_grid, qb_grid = GRID, np.arange(9) * 0.15
    basins = field(q_grid, qb_grid, straight)
    with pytest.raises(DividerError, match="shape"):
        divider_line(q_grid, qb_grid, basins.T)
    with pytest.raises(DividerError, match="shape"):
        divider_line(q_grid, qb_grid, basins[:, :-1])
    nan = basins.astype(float)
    nan[3, 4] = np.nan
    with pytest.raises(DividerError, match="non-finite"):
        divider_line(q_grid, qb_grid, nan)
    two = basins.copy()
    two[3, 4] = 2
    with pytest.raises(DividerError, match="0 or 1"):
        divider_line(q_grid, qb_grid, two)


def test_malformed_grid_fails():
    q_grid, qb_grid = GRID, np.arange(9) * 0.15
    basins = field(q_grid, qb_grid, straight)
    with pytest.raises(DividerError, match="ascending"):
        divider_line(q_grid[::-1], qb_grid, basins[:, ::-1])
    repeated = q_grid.copy()
    repeated[1] = repeated[0]
    with pytest.raises(DividerError, match="ascending"):
        divider_line(repeated, qb_grid, basins)
    nan = qb_grid.copy()
    nan[2] = np.nan
    with pytest.raises(DividerError, match="non-finite"):
        divider_line(q_grid, nan, basins)
    with pytest.raises(DividerError, match="at least 2"):
        divider_line(q_grid[:1], qb_grid, basins[:, :1])


def test_classify_both_basins():
    assert classify(1.15, 0.05, VDD) == 1
    assert classify(0.05, 1.15, VDD) == 0
    assert classify(VDD, 0.0, VDD) == 1


def test_classify_at_the_apart_limit():
    # With apart 0.5 and a 1.2 V supply the nodes must end 600 mV apart.
    assert classify(0.901, 0.3, VDD) == 1
    assert classify(0.3, 0.901, VDD) == 0
    with pytest.raises(DividerError, match="undecided"):
        classify(0.899, 0.3, VDD)
    with pytest.raises(DividerError, match="undecided"):
        classify(0.3, 0.899, VDD)
    assert classify(0.7, 0.3, VDD, apart=0.25) == 1


def test_classify_with_the_whole_supply_apart():
    assert classify(VDD, 0.0, VDD, apart=1.0) == 1
    assert classify(0.0, VDD, VDD, apart=1.0) == 0


@pytest.mark.parametrize("q, qb, basin", [(0.75, 0.25, 1), (0.25, 0.75, 0)])
def test_classify_exactly_at_the_apart_limit(q, qb, basin):
    # Half of a 1.0 V supply and both nodes are exact in binary, so the nodes end exactly
    # the 0.5 V limit apart and the state still counts.
    assert classify(q, qb, 1.0) == basin


def test_classify_undecided_fails():
    # A start on the metastable point that has not left it
    with pytest.raises(DividerError, match="undecided"):
        classify(0.6, 0.6, VDD)


@pytest.mark.parametrize("q, qb, supply, apart", [
    (np.nan, 0.1, VDD, 0.5),
    (1.1, np.nan, VDD, 0.5),
    (1.1, 0.1, np.inf, 0.5),
    (1.1, 0.1, 0.0, 0.5),
    (1.1, 0.1, -VDD, 0.5),
    (1.1, 0.1, VDD, 0.0),
    (1.1, 0.1, VDD, 1.5),
])
def test_classify_bad_input_fails(q, qb, supply, apart):
    with pytest.raises(DividerError):
        classify(q, qb, supply, apart)
