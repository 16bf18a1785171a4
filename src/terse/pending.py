"""signoff/pending: the one list of unmet figures and unbuilt parts.

A row is `KEY  reason`: KEY is signoff's NAME:CHECK[:ITEM] or one of the project's
own keys (terse:...), the reason says why the item is open.  `python -m terse.pending
FILE` prints the list and exits 1 if a row is garbled or if an accuracy check stands
on it: an accuracy gate (the kit median, the arcs against fresh ngspice, unseen
corners, timed paths) is never pending; a model that misses is left out of the
library and listed by its presence key instead.
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass

# Keys of accuracy checks.  signoff's `reference` is the kit median, `arcs` the tables
# against fresh ngspice; the project's own gates are its unseen-corner and timed-path tests.
ACCURACY = re.compile(r"^[^:\s]+:(reference|arcs)(:|$)|^terse:(unseen|paths)(:|$)")
KEY = re.compile(r"^[A-Za-z0-9_.*\-]+(:[A-Za-z0-9_.*/\-]+){1,2}$")


class PendingError(Exception):
    pass


@dataclass
class Row:
    line: int
    key: str
    reason: str


def read(path) -> list[Row]:
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as e:
        raise PendingError(f"{path}: {e}") from e
    rows = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{n}: not a row (KEY reason): {raw!r}")
        rows.append(Row(n, parts[0], parts[1].strip()))
    return rows


def find(path, key: str) -> Row | None:
    """The row of `key`, or None; a key listed twice is garbled."""
    found = [r for r in read(path) if r.key == key]
    if len(found) > 1:
        raise PendingError(f"{path}: {key} is listed {len(found)} times")
    return found[0] if found else None


def accuracy_rows(rows: list[Row]) -> list[Row]:
    return [r for r in rows if ACCURACY.search(r.key)]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read(path)
    except PendingError as e:
        print(f"pending: {e}", file=sys.stderr)
        return 1
    print(f"{path}: {len(rows)} open rows")
    for r in rows:
        print(f"  {r.key}  {r.reason}")
    bad = accuracy_rows(rows)
    for r in bad:
        print(f"pending: line {r.line}: accuracy check {r.key} may not be pending",
              file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
