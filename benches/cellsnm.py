"""Read and hold SNM of the cellsnm butterfly curves."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hasp_strap.analysis.butterfly import ButterflyError, snm_files

CURVES = {
    "read_snm_mv": ("read_force_q.dat", "read_force_qb.dat"),
    "hold_snm_mv": ("hold_force_q.dat", "hold_force_qb.dat"),
}


def main() -> int:
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("cellsnm: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    figures = {}
    for name, (force_q, force_qb) in CURVES.items():
        try:
            margin, _, _ = snm_files(Path(run_dir) / force_q, Path(run_dir) / force_qb)
        except ButterflyError as exc:
            print(f"cellsnm: error: {name}: {exc}", file=sys.stderr)
            return 1
        figures[name] = margin * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
