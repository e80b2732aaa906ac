"""Bitline splits of a trim sweep at one corner, and the code calibration picks."""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

HEADER = "code,column,split_mv"
LOWEST_CODE = 0
HIGHEST_CODE = 7

STEP_LIMIT_MV = 15.0
TARGET_MV = 110.0
WINDOW_LOW_MV = 90.0
WINDOW_HIGH_MV = 190.0

# Round steps and distances to a nanovolt before comparing them, because the splits are decimal
# figures held in binary, and 128.3 - 113.3 comes out as 15.000000000000014.
DIGITS = 6

WHOLE_NUMBER = re.compile(r"[0-9]+")


class SplitError(ValueError):
    """The table of splits cannot be read, or does not hold a sweep that can be judged."""


@dataclass(frozen=True)
class Sweep:
    """Figures of one corner's trim sweep, splits in mV.

    | Field       | Meaning                                                     |
    |-------------|-------------------------------------------------------------|
    | step_mv     | largest change of one column's split between adjacent codes |
    | step_codes  | the two codes of that step, lower first                     |
    | step_column | the column of that step                                     |
    | monotonic   | no column's split falls from one code to the next           |
    | fall_codes  | the two codes of the first fall, lower first, or None       |
    | fall_column | the column of the first fall, or None                       |
    | smallest_mv | {code: smallest column split at that code}                  |
    | code        | the code calibration picks, or None                         |
    | failures    | one message per failed check, empty when the sweep passes   |

    The step is a magnitude, so a fall of 20 mV gives step_mv = 20.0. The first fall is the one
    at the lowest pair of codes and, within that pair, at the lowest column.
    """

    step_mv: float
    step_codes: tuple[int, int]
    step_column: int
    monotonic: bool
    fall_codes: tuple[int, int] | None
    fall_column: int | None
    smallest_mv: dict[int, float]
    code: int | None
    failures: list[str]

    @property
    def passed(self) -> bool:
        """The step is within the limit, every column rises and calibration found a code."""
        return self.step_mv <= STEP_LIMIT_MV and self.monotonic and self.code is not None


def _whole_number(path: Path, number: int, name: str, text: str) -> int:
    if not WHOLE_NUMBER.fullmatch(text):
        raise SplitError(f"{path}:{number}: {name} is not a whole number: {text!r}")
    return int(text)


def _row(path: Path, number: int, line: str) -> tuple[int, int, float]:
    fields = [field.strip() for field in line.split(",")]
    if len(fields) != 3:
        raise SplitError(f"{path}:{number}: expected 3 fields ({HEADER}), found {len(fields)}: "
                         f"{line[:80]!r}")
    code = _whole_number(path, number, "code", fields[0])
    column = _whole_number(path, number, "column", fields[1])
    try:
        split = float(fields[2])
    except ValueError:
        raise SplitError(f"{path}:{number}: split_mv is not a number: {fields[2]!r}") from None
    if not math.isfinite(split):
        raise SplitError(f"{path}:{number}: non-finite split_mv {fields[2]!r}")
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise SplitError(f"{path}:{number}: code {code} is outside {LOWEST_CODE} to {HIGHEST_CODE}")
    return code, column, split


def _table_fault(splits) -> tuple[int, str] | None:
    """The first code at which the table cannot be judged, with the reason, or None."""
    codes = sorted(splits)
    if len(codes) < 2:
        return codes[0], f"only code {codes[0]}, a step needs at least 2 codes"
    for lower, upper in zip(codes, codes[1:]):
        if upper != lower + 1:
            return upper, f"code {upper} follows code {lower}, so code {lower + 1} is missing"
    columns = set().union(*(splits[code] for code in codes))
    for code in codes:
        missing = columns - set(splits[code])
        if missing:
            column = min(missing)
            holder = next(other for other in codes if column in splits[other])
            return code, f"code {code} has no column {column}, which code {holder} has"
    return None


def read(path) -> dict[int, dict[int, float]]:
    """{code: {column: split_mv}} from a CSV table of one corner's trim sweep.

    Lines that start with "#" are comments. The first other line must be exactly
    code,column,split_mv, and each line after it one row such as 3,12,117.482 for column 12 at
    code 3. Codes are whole numbers from 0 to 7 and must run without a gap from the lowest one
    given, and every code must hold the same columns, each once. Blank lines are not allowed.

    Raises SplitError, with the file and line, on anything else. That includes a table with
    no rows or only one code, because we could then neither measure a step nor fail one.
    """
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path}: no such file")
    try:
        lines = path.read_text(encoding="utf-8", errors="strict").splitlines()
    except UnicodeDecodeError as exc:
        raise SplitError(f"{path}: not a text file ({exc})") from None

    # Header
    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if not line.startswith("#")]
    if not numbered:
        raise SplitError(f"{path}: no header, expected {HEADER!r}")
    header_line, header = numbered[0]
    if header != HEADER:
        raise SplitError(f"{path}:{header_line}: header {header[:80]!r}, expected {HEADER!r}")

    # Rows
    splits: dict[int, dict[int, float]] = {}
    first_line: dict[int, int] = {}
    seen: dict[tuple[int, int], int] = {}
    for number, line in numbered[1:]:
        if not line.strip():
            raise SplitError(f"{path}:{number}: blank line")
        code, column, split = _row(path, number, line)
        if (code, column) in seen:
            raise SplitError(f"{path}:{number}: code {code}, column {column} given again "
                             f"(first at line {seen[code, column]})")
        seen[code, column] = number
        first_line.setdefault(code, number)
        splits.setdefault(code, {})[column] = split
    if not splits:
        raise SplitError(f"{path}:{header_line}: no rows after the header")

    # Whole table
    fault = _table_fault(splits)
    if fault is not None:
        code, reason = fault
        raise SplitError(f"{path}:{first_line[code]}: {reason}")
    return {code: dict(sorted(splits[code].items())) for code in sorted(splits)}


def _checked(splits) -> dict[int, dict]:
    if not splits:
        raise SplitError("no splits")
    for code, columns in splits.items():
        if isinstance(code, bool) or not isinstance(code, int):
            raise SplitError(f"code {code!r} is not a whole number")
        if not LOWEST_CODE <= code <= HIGHEST_CODE:
            raise SplitError(f"code {code} is outside {LOWEST_CODE} to {HIGHEST_CODE}")
        if not columns:
            raise SplitError(f"code {code} has no columns")
        for column, split in columns.items():
            try:
                finite = math.isfinite(float(split))
            except (TypeError, ValueError):
                raise SplitError(f"code {code}, column {column}: not a number: {split!r}") from None
            if not finite:
                raise SplitError(f"code {code}, column {column}: non-finite split {split}")
    fault = _table_fault(splits)
    if fault is not None:
        raise SplitError(fault[1])
    return {code: {column: float(splits[code][column]) for column in sorted(splits[code])}
            for code in sorted(splits)}


def analyse(splits) -> Sweep:
    """Step, rise and calibration code of {code: {column: split_mv}}, as read() returns it.

    The step of a column from one code to the next is split(code + 1) - split(code), and
    step_mv is the largest magnitude over every column and pair of codes. It passes up to
    STEP_LIMIT_MV, the limit itself included. A negative step is a fall, so a column that goes
    100, 110, 108 mV over codes 0 to 2 is not monotonic, with its fall at codes (1, 2). A flat
    step is not a fall.

    Calibration looks at the smallest column split of each code, because that column is the
    one the sense amplifier must still resolve. It picks the code whose smallest split lies
    closest to TARGET_MV, among the codes that put every column inside WINDOW_LOW_MV to
    WINDOW_HIGH_MV, both bounds included. For example splits of (104, 120) mV at code 0 and
    (116, 130) mV at code 1 lie 6 mV either side of a 110 mV target, and we pick the lower
    code, 0.

    Raises SplitError when the splits cannot be judged, as read() does for a file.
    """
    splits = _checked(splits)
    codes = list(splits)

    # Steps and falls
    steps = [(lower, upper, column, round(splits[upper][column] - splits[lower][column], DIGITS))
             for lower, upper in zip(codes, codes[1:]) for column in splits[lower]]
    lower, upper, step_column, largest = max(steps, key=lambda step: abs(step[3]))
    step_mv, step_codes = abs(largest), (lower, upper)
    falls = [(lower, upper, column) for lower, upper, column, step in steps if step < 0]

    # Calibration code
    smallest_mv = {code: min(columns.values()) for code, columns in splits.items()}
    inside = [code for code in codes
              if all(WINDOW_LOW_MV <= split <= WINDOW_HIGH_MV for split in splits[code].values())]
    picked = min(inside, key=lambda code: (round(abs(smallest_mv[code] - TARGET_MV), DIGITS),
                                           code), default=None)

    # Failures
    failures: list[str] = []
    if step_mv > STEP_LIMIT_MV:
        lower, upper = step_codes
        failures.append(f"column {step_column} steps by {step_mv:g} mV from code {lower} to "
                        f"code {upper}, above the {STEP_LIMIT_MV:g} mV limit")
    if falls:
        lower, upper, column = falls[0]
        more = f", the first of {len(falls)} falls" if len(falls) > 1 else ""
        failures.append(f"column {column} falls from {splits[lower][column]:g} mV at code "
                        f"{lower} to {splits[upper][column]:g} mV at code {upper}{more}")
    if picked is None:
        failures.append(f"no code puts every column inside {WINDOW_LOW_MV:g} to "
                        f"{WINDOW_HIGH_MV:g} mV")

    first_fall = falls[0] if falls else None
    return Sweep(
        step_mv=step_mv,
        step_codes=step_codes,
        step_column=step_column,
        monotonic=not falls,
        fall_codes=first_fall[:2] if first_fall else None,
        fall_column=first_fall[2] if first_fall else None,
        smallest_mv=smallest_mv,
        code=picked,
        failures=failures,
    )


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m hasp_strap.analysis.split",
        description="Largest step, rise and calibration code of one corner's trim sweep.")
    parser.add_argument("table", help=f"CSV table with the header {HEADER}")
    args = parser.parse_args(argv)
    try:
        sweep = analyse(read(args.table))
    except SplitError as exc:
        print(f"split: error: {exc}", file=sys.stderr)
        return 2
    print(f"step_mv = {sweep.step_mv}")
    print(f"monotonic = {int(sweep.monotonic)}")
    if sweep.code is not None:
        print(f"code = {sweep.code}")
        print(f"smallest_split_mv = {sweep.smallest_mv[sweep.code]}")
    for failure in sweep.failures:
        print(f"split: error: {failure}", file=sys.stderr)
    return 0 if sweep.passed else 1


if __name__ == "__main__":
    sys.exit(main())
