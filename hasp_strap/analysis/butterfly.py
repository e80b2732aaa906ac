"""Static noise margin of a butterfly (Seevinck's largest square)."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# A lobe must be larger than this (volts) to count; below it the cell is
# treated as monostable, never as a margin of 0.
DEFAULT_EPS = 1e-4


class ButterflyError(ValueError):
    """The curves or the file do not give a butterfly with two lobes."""


def read_curves(path) -> tuple[np.ndarray, np.ndarray]:
    """Read an ngspice ``wrdata`` file of one vector: two columns, x y.

    This is what the sizing deck writes with ``wrdata FILE v(node)`` after a
    DC sweep of the forcing source: the swept (forced) voltage, then the read
    node.  Blank lines are skipped; every other line must hold exactly two
    finite numbers.  At least two rows are needed.
    """
    p = Path(path)
    if not p.is_file():
        raise ButterflyError(f"{p}: no such file")
    xs: list[float] = []
    ys: list[float] = []
    with p.open("r", encoding="utf-8", errors="strict") as fh:
        try:
            lines = fh.readlines()
        except UnicodeDecodeError as exc:
            raise ButterflyError(f"{p}: not a text file ({exc})") from None
    for n, line in enumerate(lines, start=1):
        s = line.strip()
        if not s:
            continue
        fields = s.split()
        if len(fields) != 2:
            raise ButterflyError(
                f"{p}:{n}: expected 2 columns (x y), found {len(fields)}: {s[:60]!r}")
        try:
            x, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise ButterflyError(f"{p}:{n}: not a number: {s[:60]!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ButterflyError(f"{p}:{n}: non-finite value: {s[:60]!r}")
        xs.append(x)
        ys.append(y)
    if not xs:
        raise ButterflyError(f"{p}: empty file, no data rows")
    if len(xs) < 2:
        raise ButterflyError(f"{p}: only {len(xs)} data row, need at least 2")
    return np.asarray(xs), np.asarray(ys)


def _as_curve(x, y, name: str) -> tuple[np.ndarray, np.ndarray]:
    x = np.asarray(x, dtype=float).ravel()
    y = np.asarray(y, dtype=float).ravel()
    if x.size != y.size:
        raise ButterflyError(f"{name}: x has {x.size} points and y {y.size}")
    if x.size < 2:
        raise ButterflyError(f"{name}: need at least 2 points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ButterflyError(f"{name}: non-finite values")
    return x, y


def _q_of_c(q: np.ndarray, qb: np.ndarray, name: str) -> tuple[np.ndarray, np.ndarray]:
    """Parameterise a curve in the (Q, QB) plane by c = Q - QB.

    Returns (c, q) sorted by c.  c must be strictly monotone along the curve
    (slope below 1 everywhere), otherwise a 45 degree line meets it twice.
    """
    c = q - qb
    dc = np.diff(c)
    if np.all(dc > 0):
        return c, q
    if np.all(dc < 0):
        return c[::-1], q[::-1]
    raise ButterflyError(
        f"{name}: Q - QB is not strictly monotone along the curve (a slope of 1 "
        "or more, or a repeated point); not an inverter transfer curve")


def _runs(sign: np.ndarray) -> list[tuple[int, int, int]]:
    """Runs of equal non-zero sign: list of (sign, first, last) indices."""
    runs: list[tuple[int, int, int]] = []
    for i, s in enumerate(sign):
        if s == 0:
            continue
        if runs and runs[-1][0] == s:
            runs[-1] = (s, runs[-1][1], i)
        else:
            runs.append((int(s), i, i))
    return runs


def snm(x1, y1, x2, y2, eps: float = DEFAULT_EPS) -> tuple[float, float, float]:
    """Static noise margin of a butterfly, in volts.

    x1, y1: curve 1, forced V(Q) and the resulting V(QB).
    x2, y2: curve 2, forced V(QB) and the resulting V(Q).
    Returns (snm, lobe_a, lobe_b): the smaller of the two lobes, the lobe with
    Q low (QB high) and the lobe with Q high.  Raises ButterflyError when the
    curves do not enclose two lobes larger than eps, and never returns 0 for
    a failure.

    Along each line Q - QB = c a falling transfer curve is met once, so each
    curve is a function Q_k(c). A square fits in a lobe exactly when its
    lower-left and upper-right corners do, so the largest square has both
    corners on the curves on one such line, and its side is the largest
    |Q_1(c) - Q_2(c)| over the lobe. Between samples the curves are taken as
    piecewise linear, so that maximum sits on a breakpoint and is exact for
    piecewise-linear input.
    """
    x1, y1 = _as_curve(x1, y1, "curve 1")
    x2, y2 = _as_curve(x2, y2, "curve 2")
    # Curve 1 as points (Q, QB) = (x1, y1); curve 2 as (Q, QB) = (y2, x2).
    c1, q1 = _q_of_c(x1, y1, "curve 1")
    c2, q2 = _q_of_c(y2, x2, "curve 2")
    lo, hi = max(c1[0], c2[0]), min(c1[-1], c2[-1])
    if not hi > lo:
        raise ButterflyError("the two curves do not overlap along Q - QB")
    c = np.union1d(c1, c2)
    c = c[(c >= lo) & (c <= hi)]
    c = np.union1d(c, [lo, hi])
    d = np.interp(c, c1, q1) - np.interp(c, c2, q2)
    sign = np.where(d > eps, 1, np.where(d < -eps, -1, 0))
    runs = _runs(sign)
    if not runs:
        raise ButterflyError(
            f"the curves never part by more than {eps * 1e3:.2f} mV: no lobe")
    # A lobe is enclosed: a crossing closes it on both sides, so its run of
    # one sign touches neither end of the common range.  A run that reaches
    # an end is either a tail beyond a stable point or the open horn of a
    # monostable pair, which crosses only once.
    last = len(sign) - 1
    lobes = [r for r in runs if r[1] > 0 and r[2] < last]
    signs = [r[0] for r in lobes]
    if len(lobes) > 2:
        raise ButterflyError(
            f"the curves enclose {len(lobes)} lobes, expected 2 (is a curve "
            "not an inverter's?)")
    if sorted(signs) != [-1, 1]:
        raise ButterflyError(
            "the curves do not cross into two lobes (monostable): "
            f"{len(lobes)} enclosed lobe(s), largest gap between the curves "
            f"{np.max(np.abs(d)) * 1e3:.1f} mV")
    (s_a, a0, a1), (s_b, b0, b1) = lobes
    lobe_a = float(np.max(np.abs(d[a0:a1 + 1])))
    lobe_b = float(np.max(np.abs(d[b0:b1 + 1])))
    return min(lobe_a, lobe_b), lobe_a, lobe_b


def snm_files(path1, path2, eps: float = DEFAULT_EPS) -> tuple[float, float, float]:
    """snm() of two wrdata files: curve 1 (Q forced) and curve 2 (QB forced)."""
    x1, y1 = read_curves(path1)
    x2, y2 = read_curves(path2)
    return snm(x1, y1, x2, y2, eps=eps)


def _figure_names(name: str) -> tuple[str, str, str]:
    stem, unit = (name[:-3], "_mv") if name.endswith("_mv") else (name, "")
    return name, f"{stem}_lobe_a{unit}", f"{stem}_lobe_b{unit}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python3 -m hasp_strap.analysis.butterfly",
        description="Static noise margin (Seevinck) from two ngspice wrdata curves.")
    ap.add_argument("file1", help="curve 1: forced V(Q), V(QB) (two columns)")
    ap.add_argument("file2", help="curve 2: forced V(QB), V(Q) (two columns)")
    ap.add_argument("--name", default="read_snm_mv",
                    help="figure name to print (default read_snm_mv)")
    args = ap.parse_args(argv)
    try:
        small, a, b = snm_files(args.file1, args.file2)
    except ButterflyError as exc:
        print(f"butterfly: error: {exc}", file=sys.stderr)
        return 1
    n, na, nb = _figure_names(args.name)
    print(f"{n} = {small * 1e3:.1f}")
    print(f"{na} = {a * 1e3:.1f}")
    print(f"{nb} = {b * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
