"""Bitcell sizing study at schematic level, run by `make study-sizing`."""

from __future__ import annotations

import argparse
import concurrent.futures as cf
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hasp_strap.analysis.butterfly import ButterflyError, snm_files

REPO = Path(__file__).resolve().parents[2]
DEFAULT_CSV = REPO / "doc" / "studies" / "bitcell_sizing.csv"
MAX_JOBS = 4
STEP_V = 1e-3  # DC sweep step of every curve
NGSPICE_TIMEOUT_S = 300


class StudyError(RuntimeError):
    """A run of the study did not give its figures."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Sizing:
    """W/L in um of the pull-down, access and pull-up devices."""
    name: str
    pd_w: float
    pd_l: float
    ax_w: float
    ax_l: float
    pu_w: float
    pu_l: float


CORNERS = (
    # The three corners of the specification.
    Corner("typical", "tt", 1.20, 25.0),
    Corner("slow", "ss", 1.08, 125.0),
    Corner("fast", "ff", 1.32, -55.0),
    # The skewed corners at nominal supply and temperature.
    Corner("sf", "sf", 1.20, 25.0),
    Corner("fs", "fs", 1.20, 25.0),
    # Crossings at the slow corner's supply and temperature: fast-hot-low is
    # the design review's worst write case for a long access device, and
    # sf-hot-low turns out the worst write case of this study.  They are
    # outside the specification and only inform the choice.
    Corner("ff_hot_low", "ff", 1.08, 125.0),
    Corner("sf_hot_low", "sf", 1.08, 125.0),
)


def _sizing_name(ax_l: float, pu_l: float) -> str:
    return f"ax{ax_l:.2f}_pu{pu_l:.2f}"


SIZINGS = tuple(
    Sizing(_sizing_name(ax_l, pu_l), 0.30, 0.13, 0.15, ax_l, 0.15, pu_l)
    for ax_l in (0.13, 0.18, 0.26) for pu_l in (0.13, 0.18)
) + (
    # The fault pulldown_to_access_width: the pull-down at the access width,
    # as the design review ran it (access 0.15/0.13) ...
    Sizing("pd_at_access_width", 0.15, 0.13, 0.15, 0.13, 0.15, 0.13),
    # ... and with the access length of the chosen sizing (0.26 um).
    Sizing("pd_at_access_width_ax0.26", 0.15, 0.13, 0.15, 0.26, 0.15, 0.13),
    # Reference only, ruled out by the design review (R1 note): a 0.5 um
    # access, which the review found to give 169 mV of write trip at the slow
    # corner and 113 mV at fast-hot-low; repeats that check of the set-up.
    Sizing("ax0.50_pu0.13_ref", 0.30, 0.13, 0.15, 0.50, 0.15, 0.13),
)

# Scalars the deck prints from its operating point, as `name = value`.
OP_NAMES = ("hs_i_read", "hs_iq", "hs_iqb")

CSV_FIELDS = (
    "point", "corner", "process", "vdd_v", "temp_c",
    "pd_w_um", "pd_l_um", "ax_w_um", "ax_l_um", "pu_w_um", "pu_l_um",
    "read_snm_mv", "read_lobe_a_mv", "read_lobe_b_mv", "hold_snm_mv",
    "write_margin_bl_mv", "write_margin_blb_mv", "i_read_ua",
)


def run_name(corner: Corner, sizing: Sizing) -> str:
    return f"{corner.name}__{sizing.name}"


def _um(v: float) -> str:
    return f"{v:.3f}u"


def cell_subckt(s: Sizing) -> str:
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    return "\n".join([
        "* 6T cell: PD pull-down, PU pull-up, PA access; side 1 holds Q on BL",
        ".subckt hs_cell bl blb wl q qb vdd vss",
        f"XMPD1 q qb vss vss {n} w={_um(s.pd_w)} l={_um(s.pd_l)}",
        f"XMPU1 q qb vdd vdd {p} w={_um(s.pu_w)} l={_um(s.pu_l)}",
        f"XMPA1 bl wl q vss {n} w={_um(s.ax_w)} l={_um(s.ax_l)}",
        f"XMPD2 qb q vss vss {n} w={_um(s.pd_w)} l={_um(s.pd_l)}",
        f"XMPU2 qb q vdd vdd {p} w={_um(s.pu_w)} l={_um(s.pu_l)}",
        f"XMPA2 blb wl qb vss {n} w={_um(s.ax_w)} l={_um(s.ax_l)}",
        ".ends hs_cell",
    ])


def deck_text(corner: Corner, sizing: Sizing) -> str:
    """One deck: six copies of the cell, one per measurement."""
    v = f"{corner.vdd:.4g}"
    step = f"{STEP_V:g}"
    return f"""\
* hasp_strap sizing study: {run_name(corner, sizing)} (written by make study-sizing)
.lib cornerMOSlv.lib mos_{corner.process}
.temp {corner.temp:g}
{cell_subckt(sizing)}

VDD vdd 0 {v}
VSS vss 0 0

* read butterfly: word line and both bitlines at VDD
XR1 vdd vdd vdd r1q r1qb vdd vss hs_cell
VFR1 r1q 0 0
XR2 vdd vdd vdd r2q r2qb vdd vss hs_cell
VFR2 r2qb 0 0
* hold butterfly: word line low
XH1 vdd vdd vss h1q h1qb vdd vss hs_cell
VFH1 h1q 0 0
XH2 vdd vdd vss h2q h2qb vdd vss hs_cell
VFH2 h2qb 0 0
* write trip on BL, cell holding Q = 1
VBLW1 w1bl 0 {v}
XW1 w1bl vdd vdd w1q w1qb vdd vss hs_cell
* write trip on BLB, cell holding Q = 0
VBLBW2 w2blb 0 {v}
XW2 vdd w2blb vdd w2q w2qb vdd vss hs_cell
* read current out of BL, Q low
VBLI ibl 0 {v}
XI ibl vdd vdd iq iqb vdd vss hs_cell

.nodeset v(w1q)={v} v(w1qb)=0 v(w2q)=0 v(w2qb)={v} v(iq)=0 v(iqb)={v}

.control
set num_threads=1
set wr_singlescale
op
let hs_i_read = -i(vbli)
let hs_iq = v(iq)
let hs_iqb = v(iqb)
print hs_i_read hs_iq hs_iqb
dc VFR1 0 {v} {step}
wrdata read_q.dat v(r1qb)
dc VFR2 0 {v} {step}
wrdata read_qb.dat v(r2q)
dc VFH1 0 {v} {step}
wrdata hold_q.dat v(h1qb)
dc VFH2 0 {v} {step}
wrdata hold_qb.dat v(h2q)
dc VBLW1 {v} 0 -{step}
wrdata write_bl.dat v(w1q) v(w1qb)
dc VBLBW2 {v} 0 -{step}
wrdata write_blb.dat v(w2qb) v(w2q)
echo hs_deck_done
.endc
.end
"""


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_OP_LINE = re.compile(rf"^\s*(hs_\w+)\s*=\s*({_NUM})\s*$")


def parse_op_values(text: str, names=OP_NAMES) -> dict[str, float]:
    """The `name = value` lines that the deck prints for its operating point.

    Every name must appear exactly once with a finite number, and the deck's
    end marker (hs_deck_done) must be there.  Raises StudyError otherwise.
    """
    found: dict[str, float] = {}
    for line in text.splitlines():
        if not line.strip().startswith("hs_"):
            continue
        name = line.split("=")[0].strip()
        if name not in names:
            continue
        m = _OP_LINE.match(line)
        if not m:
            raise StudyError(f"garbled ngspice line: {line.strip()[:80]!r}")
        if name in found:
            raise StudyError(f"{name} printed twice")
        val = float(m.group(2))
        if not math.isfinite(val):
            raise StudyError(f"{name} is not finite: {line.strip()!r}")
        found[name] = val
    missing = [n for n in names if n not in found]
    if missing:
        raise StudyError(f"ngspice output lacks {', '.join(missing)}")
    if not any(line.strip() == "hs_deck_done" for line in text.splitlines()):
        raise StudyError("ngspice did not reach the end of the control block")
    return found


def read_columns(path, ncols: int, nrows: int | None = None) -> np.ndarray:
    """A wrdata file of `ncols` numeric columns (wr_singlescale), as rows."""
    p = Path(path)
    if not p.is_file():
        raise StudyError(f"{p}: no such file")
    rows = []
    for n, line in enumerate(p.read_text().splitlines(), start=1):
        s = line.split()
        if not s:
            continue
        if len(s) != ncols:
            raise StudyError(f"{p}:{n}: expected {ncols} columns, found {len(s)}")
        try:
            vals = [float(t) for t in s]
        except ValueError:
            raise StudyError(f"{p}:{n}: not a number: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(t) for t in vals):
            raise StudyError(f"{p}:{n}: non-finite value")
        rows.append(vals)
    if not rows:
        raise StudyError(f"{p}: empty file")
    if nrows is not None and len(rows) != nrows:
        raise StudyError(f"{p}: {len(rows)} rows, expected {nrows} (sweep cut short?)")
    return np.asarray(rows)


def write_trip(sweep: np.ndarray, name: str = "write") -> float:
    """Bitline voltage (V) at which the cell flips, from a downward sweep.

    Columns: swept bitline voltage (falling from VDD), the node on the swept
    side (initially high), the other node (initially low).  The trip is the
    middle of the step in which the high node falls below the other one.
    Raises StudyError if the cell does not start in its state, the sweep does
    not fall, or the cell never flips.
    """
    if sweep.ndim != 2 or sweep.shape[1] != 3 or sweep.shape[0] < 2:
        raise StudyError(f"{name}: expected rows of (v_bitline, v_high, v_low)")
    vbl, hi, lo = sweep[:, 0], sweep[:, 1], sweep[:, 2]
    if not np.all(np.diff(vbl) < 0):
        raise StudyError(f"{name}: the bitline sweep does not fall monotonically")
    if not hi[0] > lo[0]:
        raise StudyError(
            f"{name}: the cell does not start in its state (high node {hi[0]:.3f} V, "
            f"low node {lo[0]:.3f} V)")
    flipped = np.nonzero(hi < lo)[0]
    if flipped.size == 0:
        raise StudyError(f"{name}: the cell never flips down to {vbl[-1]:.3f} V")
    i = int(flipped[0])
    return float((vbl[i - 1] + vbl[i]) / 2)


def spiceinit_path() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    p = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not p.is_file():
        raise StudyError(f"the kit's .spiceinit is not at {p} (set PDK_ROOT)")
    return p


def run_one(corner: Corner, sizing: Sizing, out: Path) -> dict:
    """Write, run and measure one deck; returns the CSV row."""
    rdir = out / run_name(corner, sizing)
    if rdir.exists():
        shutil.rmtree(rdir)
    rdir.mkdir(parents=True)
    shutil.copy(spiceinit_path(), rdir / ".spiceinit")
    (rdir / "deck.sp").write_text(deck_text(corner, sizing))
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2",
               PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rdir, env=env,
                              capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{rdir.name}: ngspice ran over {NGSPICE_TIMEOUT_S} s") from None
    log = proc.stdout + proc.stderr
    (rdir / "ngspice.log").write_text(log)
    where = f"{rdir.name} (see {rdir / 'ngspice.log'})"
    if proc.returncode != 0:
        raise StudyError(f"{where}: ngspice exit {proc.returncode}")
    try:
        op = parse_op_values(log)
        if not (op["hs_iq"] < 0.5 * corner.vdd < op["hs_iqb"]):
            raise StudyError(
                f"read-current cell not holding Q low (Q {op['hs_iq']:.3f} V, "
                f"QB {op['hs_iqb']:.3f} V)")
        npts = int(round(corner.vdd / STEP_V)) + 1
        for f in ("read_q", "read_qb", "hold_q", "hold_qb"):
            read_columns(rdir / f"{f}.dat", 2, npts)
        rd = snm_files(rdir / "read_q.dat", rdir / "read_qb.dat")
        hd = snm_files(rdir / "hold_q.dat", rdir / "hold_qb.dat")
        wbl = write_trip(read_columns(rdir / "write_bl.dat", 3, npts), "write on BL")
        wblb = write_trip(read_columns(rdir / "write_blb.dat", 3, npts), "write on BLB")
    except (StudyError, ButterflyError) as exc:
        raise StudyError(f"{where}: {exc}") from None
    return {
        "point": sizing.name, "corner": corner.name, "process": corner.process,
        "vdd_v": f"{corner.vdd:.2f}", "temp_c": f"{corner.temp:g}",
        "pd_w_um": f"{sizing.pd_w:.2f}", "pd_l_um": f"{sizing.pd_l:.2f}",
        "ax_w_um": f"{sizing.ax_w:.2f}", "ax_l_um": f"{sizing.ax_l:.2f}",
        "pu_w_um": f"{sizing.pu_w:.2f}", "pu_l_um": f"{sizing.pu_l:.2f}",
        "read_snm_mv": f"{rd[0] * 1e3:.1f}", "read_lobe_a_mv": f"{rd[1] * 1e3:.1f}",
        "read_lobe_b_mv": f"{rd[2] * 1e3:.1f}", "hold_snm_mv": f"{hd[0] * 1e3:.1f}",
        "write_margin_bl_mv": f"{wbl * 1e3:.1f}", "write_margin_blb_mv": f"{wblb * 1e3:.1f}",
        "i_read_ua": f"{op['hs_i_read'] * 1e6:.1f}",
    }


def _run_job(args):
    corner, sizing, out = args
    return run_one(corner, sizing, Path(out))


def write_csv(rows, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as fh:
        fh.write("# written by make study-sizing "
                 "(python3 -m hasp_strap.studies.sizing --out build/study/sizing); "
                 "do not edit by hand\n")
        w = csv.DictWriter(fh, fieldnames=CSV_FIELDS, lineterminator="\n")
        w.writeheader()
        for r in rows:
            w.writerow(r)


def format_table(rows) -> str:
    head = ("point", "corner", "read_snm_mv", "hold_snm_mv",
            "write_margin_bl_mv", "write_margin_blb_mv", "i_read_ua")
    widths = [max(len(h), *(len(str(r[h])) for r in rows)) for h in head]
    lines = ["  ".join(h.ljust(w) for h, w in zip(head, widths))]
    for r in rows:
        lines.append("  ".join(str(r[h]).ljust(w) for h, w in zip(head, widths)))
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m hasp_strap.studies.sizing",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, type=Path,
                    help="folder for the run folders (under build/)")
    ap.add_argument("--csv", type=Path, default=DEFAULT_CSV,
                    help=f"table to write (default {DEFAULT_CSV.relative_to(REPO)})")
    ap.add_argument("--jobs", type=int, default=min(MAX_JOBS, os.cpu_count() or 1),
                    help=f"parallel ngspice runs, at most {MAX_JOBS}")
    args = ap.parse_args(argv)
    jobs = max(1, min(MAX_JOBS, args.jobs))
    try:
        spiceinit_path()
    except StudyError as exc:
        print(f"sizing: error: {exc}", file=sys.stderr)
        return 1
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    jobs_list = [(c, s, str(out)) for s in SIZINGS for c in CORNERS]
    rows, errors = [], []
    with cf.ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(_run_job, j): j for j in jobs_list}
        results = {}
        for fut in cf.as_completed(futs):
            c, s, _ = futs[fut]
            try:
                results[(c, s)] = fut.result()
            except StudyError as exc:
                errors.append(str(exc))
    if errors:
        for e in sorted(errors):
            print(f"sizing: error: {e}", file=sys.stderr)
        print(f"sizing: {len(errors)} of {len(jobs_list)} runs failed; no table written",
              file=sys.stderr)
        return 1
    rows = [results[(c, s)] for s in SIZINGS for c in CORNERS]
    write_csv(rows, out / "results.csv")
    write_csv(rows, args.csv)
    print(format_table(rows))
    print(f"# {len(rows)} runs in {out}; table in {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
