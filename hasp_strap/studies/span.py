"""Strap span study: the row benches on the extracted tile at each span, and signoff's LU items."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hasp_strap import ground, rowdeck, tile
from hasp_strap.analysis import drc_report
from hasp_strap.cells import bitcell
from hasp_strap.studies import array

REPO = Path(__file__).resolve().parents[2]
TOP = "hs_sram16x16"
SPANS = (4, 8, 16)
CORNERS = ("typical", "slow", "fast")
BENCHES = ("rowread", "snm")
RULES = ("LU.a", "LU.b")
EDGE_LIMIT_MV = 20.0
BENCH_FIGURES = ("edge_imbalance_mv", "mid_imbalance_mv", "edge_imbalance_high_mv", "i_cell_ua",
                 "read_snm_mv")


def extracted(span):
    return REPO / "build" / "span" / str(span) / "extracted" / f"{TOP}.spice"


def layout(span):
    return REPO / "build" / "span" / str(span) / "gds" / f"{TOP}.gds"


def report(span):
    return REPO / "build" / "signoff" / f"span{span}" / "report.json"


def array_area(path):
    """Area in um2 of the drawn shapes of the top cell, as signoff's lvs counts it."""
    import klayout.db as db

    if not Path(path).is_file():
        raise FileNotFoundError(f"{path}: no such file")
    layout_db = db.Layout()
    layout_db.read(str(path))
    box = layout_db.top_cell().dbbox()
    return box.width() * box.height()


def edge_model_mv(span, i_cell_ua):
    """V_edge of the hand model with R_k and R_g counted on the drawn row."""
    r_k, r_g = ground.layout_resistances(bitcell.geometry())
    r_eff = ground.effective_resistance(r_k, r_g, span)
    return ground.edge_voltage(i_cell_ua * 1e-6, r_eff) * 1e3


def span_at_edge_limit(i_cell_ua, limit_mv=EDGE_LIMIT_MV):
    """The span N, in bit columns, at which the hand model's V_edge reaches the limit."""
    if not i_cell_ua > 0:
        raise ValueError(f"read current {i_cell_ua} uA must be above zero")
    r_k, r_g = ground.layout_resistances(bitcell.geometry())
    r_eff = limit_mv * 1e-3 / (i_cell_ua * 1e-6)
    return 2 * (r_eff - 2 * r_k) / r_g


def largest_current(results, spans, corner):
    """The largest mean read current in uA of the spans at a corner."""
    return max(results[(span, corner)]["i_cell_ua"] for span in spans)


def run_benches(spans, corners, out, jobs):
    """{(span, corner): {figure: value}} from one rowread and one snm run each."""
    cases = [(span, corner, bench) for span in spans for corner in corners for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case: pool.submit(array.run_bench, case[2], case[1], 0, extracted(case[0]),
                                     Path(out) / f"span{case[0]}" / case[2], ["--span", str(case[0])])
                   for case in cases}
        results = {}
        for (span, corner, bench), future in futures.items():
            figures = future.result()
            results.setdefault((span, corner), {}).update(
                {name: value for _, _, name, value in figures})
    return results


def latchup(spans):
    """{span: {rule: verdict}}, or {span: error text} where the drc run did not complete."""
    verdicts = {}
    for span in spans:
        try:
            verdicts[span] = drc_report.latchup(report(span), TOP, RULES)
        except drc_report.ReportError as err:
            verdicts[span] = str(err)
    return verdicts


def table_rows(spans, corners, results, verdicts, areas):
    """(span, corner, figure, value) rows; per-span figures carry the corner 'all'."""
    g = bitcell.geometry()
    rows = []
    for span in spans:
        for corner in corners:
            figures = results[(span, corner)]
            for name in BENCH_FIGURES:
                rows.append((span, corner, name, figures[name]))
            rows.append((span, corner, "v_edge_model_mv", edge_model_mv(span, figures["i_cell_ua"])))
            for column in range(rowdeck.BITS):
                rows.append((span, corner, f"knee_a_c{column}_mv", figures[f"knee_a_c{column}_mv"]))
        rows.append((span, "all", "area_um2", areas[span]))
        for rule, distance in tile.tie_distances(span, g).items():
            rows.append((span, "all", f"tie_distance_{rule}_um", distance))
            verdict = verdicts[span]
            if not isinstance(verdict, str):
                rows.append((span, "all", f"{rule}_violations", verdict[rule].violations))
    return rows


def plot(spans, corners, results, path):
    """Knee A of every cell of row 0 under All-Low data, one panel a corner, one curve a span."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(corners), figsize=(4.2 * len(corners), 3.6), squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for span in spans:
            figures = results[(span, corner)]
            columns = list(range(rowdeck.BITS))
            axis.plot(columns, [figures[f"knee_a_c{c}_mv"] for c in columns], marker="o",
                      markersize=3, label=f"span {span}")
        axis.set_title(corner)
        axis.set_xlabel("bit column of row 0")
        axis.set_xticks(range(0, rowdeck.BITS, 2))
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("conducting knee, mV")
    axes[0][0].legend()
    figure.suptitle("Knee voltage of the read row, All-Low data, extracted hs_sram16x16")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def summary(spans, corners, results, verdicts, areas):
    g = bitcell.geometry()
    lines = [f"{'span':>4}  {'corner':<8}{'edge mV':>9}{'model mV':>10}{'read SNM mV':>13}"
             f"{'area um2':>10}"]
    for span in spans:
        for corner in corners:
            figures = results[(span, corner)]
            lines.append(f"{span:>4}  {corner:<8}{figures['edge_imbalance_mv']:>9.2f}"
                         f"{edge_model_mv(span, figures['i_cell_ua']):>10.2f}"
                         f"{figures['read_snm_mv']:>13.2f}{areas[span]:>10.1f}")
    lines.append("")
    lines.append(f"{'span':>4}  {'LU.a':<10}{'tie um':>8}  {'LU.b':<10}{'tie um':>8}")
    for span in spans:
        distances = tile.tie_distances(span, g)
        verdict = verdicts[span]
        cells = []
        for rule in RULES:
            if isinstance(verdict, str):
                text = "not run"
            elif verdict[rule].passed:
                text = "pass"
            else:
                text = f"fail ({verdict[rule].violations})"
            cells.append(f"{text:<10}{distances[rule]:>8.2f}")
        lines.append(f"{span:>4}  " + "  ".join(cells))
    for span, verdict in verdicts.items():
        if isinstance(verdict, str):
            lines.append(f"span {span}: drc could not complete: {verdict}")
    widest = drc_report.widest_passing({s: v for s, v in verdicts.items() if not isinstance(v, str)})
    lines.append(f"widest span passing LU.a and LU.b: {widest}")
    if "fast" in corners:
        current = largest_current(results, spans, "fast")
        lines.append(f"span at which the hand model reaches {EDGE_LIMIT_MV:.0f} mV at fast: "
                     f"{span_at_edge_limit(current):.0f} bit columns ({current:.1f} uA)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spans", default=",".join(str(s) for s in SPANS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", required=True, help="folder of the runs")
    parser.add_argument("--table", required=True, help="CSV to write")
    parser.add_argument("--plot", required=True, help="PNG to write")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    spans = [int(s) for s in args.spans.split(",")]
    corners = args.corners.split(",")

    try:
        areas = {span: array_area(layout(span)) for span in spans}
        results = run_benches(spans, corners, args.out, args.jobs)
        verdicts = latchup(spans)
        rows = table_rows(spans, corners, results, verdicts, areas)
    except (RuntimeError, FileNotFoundError) as err:
        print(f"study: error: {err}", file=sys.stderr)
        return 1
    except KeyError as err:
        print(f"study: error: a bench printed no figure {err}", file=sys.stderr)
        return 1

    command = "python3 -m hasp_strap.studies.span " + " ".join(argv if argv is not None else sys.argv[1:])
    array.write_table(args.table, command, rows, columns=("span", "corner", "figure", "value"))
    plot(spans, corners, results, args.plot)
    print(summary(spans, corners, results, verdicts, areas))
    if any(isinstance(v, str) for v in verdicts.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
