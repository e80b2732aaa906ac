"""Tests of the cellsnm post script on synthetic butterfly curves."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parents[1] / "benches" / "cellsnm.py"
ROOT = POST.parents[1]
VDD = 1.2
FORCED = np.linspace(0.0, VDD, 1201)


def pwl_inverter(x, x_high, x_low, out_low):
    """VDD up to x_high, falling linearly to out_low at x_low, flat beyond."""
    return np.interp(x, [0.0, x_high, x_low, VDD], [VDD, VDD, out_low, out_low])


def write_curve(path, y):
    path.write_text("".join(f" {a:.10e}  {b:.10e} \n" for a, b in zip(FORCED, y)))


def write_butterflies(run_dir):
    # Read: out = 1.2 up to 0.5 V, then linear down to 0.2 V at 0.9 V.  The
    # knee (0.5, 1.2) of curve 1 and the foot (0.2, 0.9) of mirrored curve 2
    # lie on the line Q - QB = -0.7, so they are the corners of the square:
    # side 0.5 - 0.2 = 0.3 V.  Towards the crossing at c = 0 both curves fall
    # and the gap shrinks linearly to 0; towards c = -1.0 the gap is c + 1.0.
    read = pwl_inverter(FORCED, 0.5, 0.9, 0.2)
    # Hold: out = 1.2 up to 0.4 V, then linear down to 0 at 0.8 V.  Knee
    # (0.4, 1.2) and foot (0, 0.8) lie on Q - QB = -0.8: side 0.4 V.
    hold = pwl_inverter(FORCED, 0.4, 0.8, 0.0)
    # Both curves of a pair are the same, so the lobes are mirror images.
    write_curve(run_dir / "read_force_q.dat", read)
    write_curve(run_dir / "read_force_qb.dat", read)
    write_curve(run_dir / "hold_force_q.dat", hold)
    write_curve(run_dir / "hold_force_qb.dat", hold)


def run_post(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_prints_both_margins_of_synthetic_curves(tmp_path):
    write_butterflies(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"read_snm_mv", "hold_snm_mv"}
    assert values["read_snm_mv"] == pytest.approx(300.0, abs=0.1)
    assert values["hold_snm_mv"] == pytest.approx(400.0, abs=0.1)


def remove(path):
    path.unlink()


def garble(path):
    lines = path.read_text().splitlines()
    lines[600] = " 6.0000000000e-01  Error: timestep too small"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, name", [(remove, "hold_force_qb.dat"), (garble, "read_force_q.dat")])
def test_fails_on_missing_or_garbled_curve(tmp_path, damage, name):
    write_butterflies(tmp_path)
    damage(tmp_path / name)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


def test_fails_without_run_folder(tmp_path):
    write_butterflies(tmp_path)
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
