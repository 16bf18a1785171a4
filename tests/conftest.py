"""Tests import terse from this tree's src/, also in a copy of the project."""

import sys
from pathlib import Path

SRC = str(Path(__file__).resolve().parents[1] / "src")
if sys.path[0] != SRC:
    sys.path.insert(0, SRC)


PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def listed_miss(holds: bool, key: str, message: str) -> None:
    """A case that misses stays in and passes only while signoff/pending lists it under
    `key`; once it holds, the row must go."""
    from terse import pending
    row = pending.find(PENDING, key)
    if holds:
        assert row is None, f"{key} now holds: remove its row from signoff/pending"
    else:
        assert row is not None, f"{message} (not listed in signoff/pending as {key})"


def clocked_alone(cell):
    """A loaded description with every table keeping the clocked history alone."""
    import dataclasses
    cell.constraints = [dataclasses.replace(
        con, table_histories={t: ["clocked"] for t in con.criteria}, held_age={})
        for con in cell.constraints]
    return cell
