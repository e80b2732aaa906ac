"""trim: the split at every trim code at tt, ss and ff and both WLEN edges, judged by split.py."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hasp_strap.studies import trim_sweep  # noqa: E402

if __name__ == "__main__":
    sys.exit(trim_sweep.main())
