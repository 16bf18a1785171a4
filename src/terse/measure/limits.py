"""An output pin's max_capacitance from its own transition tables.

A design loaded to an output's max_capacitance must not break the max_transition the
same pin is given.  The limit is the load at which the largest transition over the
grid's input transitions, in any of the pin's transition tables (rise_transition,
fall_transition), reaches the pin's max_transition.  Along the load axis at one input
transition STA interpolates linearly (Table.lookup), so the load is found by linear
interpolation in the interval where that row crosses the limit; the smallest such load
over rows and tables is where the largest transition reaches it.  Where no row
reaches the limit within the grid, the grid's last load is the limit (nothing is
extrapolated).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from terse.liberty.tables import Table


class LimitError(Exception):
    """A transition table that cannot give a limit: missing, garbled or not increasing."""


@dataclass(frozen=True)
class LoadLimit:
    load: float              # Liberty capacitance units
    table: str | None        # the table that reaches the limit first (None: none reaches it)
    input_transition: float | None   # the row (index_1 value) that does
    reached: bool            # False: the grid's last load, no row reaches the limit


def load_at_transition(name: str, table: Table, limit: float) -> LoadLimit:
    """The least load at which any row of one transition table reaches `limit`."""
    if table.index_2 is None:
        raise LimitError(f"{name}: a one-axis table; a transition table needs index_1 "
                         "(input transition) and index_2 (load)")
    v = np.asarray(table.values, dtype=float)
    if not np.all(np.isfinite(v)):
        raise LimitError(f"{name}: the table holds values that are not numbers")
    loads = np.asarray(table.index_2, dtype=float)
    best: LoadLimit | None = None
    for r, row in enumerate(v):
        if np.any(np.diff(row) <= 0):
            raise LimitError(f"{name}: row {r + 1} (input transition "
                             f"{table.index_1[r]:g}) does not increase with load")
        if row[0] >= limit:
            load = float(loads[0])
        elif row[-1] < limit:
            continue
        else:
            k = int(np.searchsorted(row, limit))        # row[k - 1] < limit <= row[k]
            f = (limit - row[k - 1]) / (row[k] - row[k - 1])
            load = float(loads[k - 1] + f * (loads[k] - loads[k - 1]))
        if best is None or load < best.load:
            best = LoadLimit(load, name, float(table.index_1[r]), True)
    if best is None:
        return LoadLimit(float(loads[-1]), None, None, False)
    return best


def max_capacitance(tables: dict[str, Table], max_transition: float) -> LoadLimit:
    """The output's max_capacitance from its transition tables {name: Table}: the least
    load over tables (see the module)."""
    if not tables:
        raise LimitError("no transition tables to derive max_capacitance from")
    if not max_transition > 0:
        raise LimitError(f"max_transition {max_transition!r} is not a positive number")
    found = [load_at_transition(n, t, max_transition) for n, t in sorted(tables.items())]
    lasts = {float(t.index_2[-1]) for t in tables.values()}
    if len(lasts) != 1:
        raise LimitError(f"the transition tables end at different loads {sorted(lasts)}")
    reached = [f for f in found if f.reached]
    if not reached:
        return found[0]
    return min(reached, key=lambda f: f.load)
