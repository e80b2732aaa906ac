"""Latch-up verdicts of one cell from the report.json that `signoff run --only drc` writes.

A rule without an item of its own has passed only if the deck ran to its end on the cell, so a
crash or a report we cannot read raises ReportError rather than giving a pass.
"""

from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

LATCHUP_RULES = ("LU.a", "LU.b")
VIOLATION_COUNT = re.compile(r"KLayout: ([0-9]+) of ")

# Leave CELL/density items out of the rules. signoff writes them from a density deck of its own,
# with a text such as "2 density rules missed", and they say nothing about latch-up.
DENSITY = "density"


class ReportError(ValueError):
    """The report cannot be read, or its drc check did not judge the cell to completion."""


@dataclass(frozen=True)
class Verdict:
    rule: str
    passed: bool
    violations: int
    text: str


def _load(p: Path) -> dict:
    if not p.is_file():
        raise ReportError(f"{p}: no such file")
    try:
        report = json.loads(p.read_text(encoding="utf-8"))
    except UnicodeDecodeError as exc:
        raise ReportError(f"{p}: not a text file ({exc})") from None
    except json.JSONDecodeError as exc:
        raise ReportError(f"{p}: not valid JSON ({exc})") from None
    if not isinstance(report, dict):
        raise ReportError(f"{p}: not a JSON object but a {type(report).__name__}")
    return report


def _drc_items(p: Path, report: dict) -> list[dict]:
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise ReportError(f"{p}: no checks section")
    drc = checks.get("drc")
    if not isinstance(drc, dict):
        raise ReportError(f"{p}: no drc section in checks, so drc was not run")
    items = drc.get("items")
    if not isinstance(items, list):
        raise ReportError(f"{p}: the drc section has no items list")
    for n, item in enumerate(items):
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise ReportError(f"{p}: drc item {n} has no name: {str(item)[:80]!r}")
    return items


def _violation_count(p: Path, item: dict) -> int:
    """Violations in the text of a failing CELL/RULE item, at least 1."""
    text = item.get("text")
    found = VIOLATION_COUNT.match(text) if isinstance(text, str) else None
    if found is None or int(found.group(1)) < 1:
        raise ReportError(f"{p}: failing drc item {item['name']} has no count of violations "
                          f"in its text {str(text)[:80]!r}")
    return int(found.group(1))


def _not_judged(p: Path, items: list[dict], cell: str) -> ReportError:
    # A deck that stops on the whole run leaves one item "run" instead of the cells.
    run = [item for item in items if item["name"] == "run" and item.get("status") != "pass"]
    reason = f", and the run failed with {str(run[0].get('text'))[:200]!r}" if run else ""
    return ReportError(f"{p}: drc judged no item of cell {cell}{reason}")


def latchup(path, cell: str, rules=LATCHUP_RULES) -> dict[str, Verdict]:
    """{rule: Verdict} of cell in a signoff report.json, for each of rules.

    A clean cell has one item named after it with status pass. Otherwise each broken rule has a
    failing item CELL/RULE, and we read the count from its text, for example 18 from
    "KLayout: 18 of '<rule description>' at (25.75, 2.26), ...". Items of other cells are
    ignored, hs_sram16x16x2/LU.a too when cell is hs_sram16x16. A failing item of another rule
    of the cell does not stop the reading, since the deck ran to its end and found something
    else. Raises ReportError when the report cannot be read or the deck did not judge the cell
    to completion.
    """
    p = Path(path)
    items = _drc_items(p, _load(p))

    # Items of the cell
    own = [item for item in items if item["name"].partition("/")[0] == cell]
    if not own:
        raise _not_judged(p, items, cell)
    for item in own:
        if item.get("status") not in ("pass", "fail"):
            if item["name"] == cell:
                raise ReportError(f"{p}: drc did not complete on {cell} (status "
                                  f"{item.get('status')!r}): {str(item.get('text'))[:200]}")
            raise ReportError(f"{p}: drc item {item['name']} has the unknown status "
                              f"{item.get('status')!r}")

    # Bare cell item
    bare = [item for item in own if item["name"] == cell]
    for item in bare:
        if item["status"] != "pass":
            raise ReportError(f"{p}: drc did not complete on {cell} (status 'fail'): "
                              f"{str(item.get('text'))[:200]}")

    # Violations by rule
    violations: dict[str, int] = {}
    texts: dict[str, list[str]] = {}
    for item in own:
        rule = item["name"][len(cell) + 1:]
        if item["name"] == cell or item["status"] != "fail" or rule == DENSITY:
            continue
        violations[rule] = violations.get(rule, 0) + _violation_count(p, item)
        texts.setdefault(rule, []).append(item["text"])
    if not bare and not violations:
        raise ReportError(f"{p}: drc gave {cell} neither a passing item {cell} nor a rule "
                          f"violation, so the KLayout deck left no verdict on it")

    # Verdicts
    if bare:
        clean = str(bare[0].get("text") or "no violation")
    else:
        clean = f"no violation of this rule, {len(violations)} other rules failed"
    verdicts = {}
    for rule in rules:
        if rule in violations:
            verdicts[rule] = Verdict(rule, False, violations[rule], "; ".join(texts[rule]))
        else:
            verdicts[rule] = Verdict(rule, True, 0, clean)
    return verdicts


def widest_passing(verdicts_by_span: dict) -> int | None:
    """The greatest span at which every rule passed, or None when none did."""
    passing = [span for span, verdicts in verdicts_by_span.items()
               if all(verdict.passed for verdict in verdicts.values())]
    return max(passing, default=None)


def most_violations(verdicts_by_span: dict, rule: str) -> tuple[int, int]:
    """(span, violations) of the span with the most violations of rule.

    On a tie the wider span is given, because it is the one with the fewer straps.
    """
    if not verdicts_by_span:
        raise ReportError(f"no spans to compare for {rule}")
    counts = {}
    for span, verdicts in verdicts_by_span.items():
        if rule not in verdicts:
            raise ReportError(f"span {span} has no verdict for {rule}")
        counts[span] = verdicts[rule].violations
    worst = max(counts, key=lambda span: (counts[span], span))
    return worst, counts[worst]
