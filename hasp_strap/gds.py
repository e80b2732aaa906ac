"""Reading a GDS file with klayout.db, refusing anything that is not one."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

HEADER = b"\x00\x06\x00\x02"


class GdsError(ValueError):
    """The file is missing, is not a GDS file or cannot be read."""


def read(path) -> db.Layout:
    """The layout in a GDS file.

    Raises GdsError with a short reason and without the path, which the caller puts in its own
    message.
    """
    path = Path(path)
    if not path.is_file():
        raise GdsError("no such file")
    with path.open("rb") as stream:
        header = stream.read(len(HEADER))
    if header != HEADER:
        raise GdsError("not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        reason = (str(exc).splitlines() or [type(exc).__name__])[0].split(", in file:")[0]
        raise GdsError(f"the GDS cannot be read ({reason})") from None
    return layout
