"""Between grid points: a constraint table against direct searches off its grid.

STA interpolates a table bilinearly between its points (Table.lookup, as OpenSTA's
Table2::findValue), so a constraint table is only as good as its worst point between
them.  The check searches directly at the middle of every interval of both axes, the
last interval included, and compares each value with the table's bilinear value there:

- the middle of each index_1 interval at every index_2 point ("index_1" probes),
- the middle of each index_2 interval at every index_1 point ("index_2" probes),
- the centre of every cell of the grid ("centre" probes).

An error is the searched value less the table's, signed, in picoseconds; a table holds
when every |error| is at most BOUND_PS, the specification's bound for constraints
against direct runs.  Refinement adds the middle of each failing interval to that
table's own axis; a probe on an index_1 interval blames that interval, one on an
index_2 interval that one, and a centre probe the interval of the axis whose two
probes beside it err more (index_1 on a tie).

A cliff is a jump that no added point shrinks.  A candidate is an interval that was
split for an error and whose half fails again with at least CLIFF_SHARE of that
error (is_cliff), or a sweep's step.  It is bisected (locate_cliff) to
CLIFF_RESOLUTION on its axis: each added point halves the bracket, so a smooth slope's
jump across it halves too, and after two halvings keeps about a quarter, while a
discontinuity keeps all of it.  The candidate is a cliff (Cliff.is_cliff) when the jump
across the final bracket exceeds BOUND_PS and is at least CLIFF_SHARE of the jump
across the bracket two halvings wider.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from terse.liberty.tables import Table

BOUND_PS = 5.0               # the specification's bound for constraints between grid points
CLIFF_SHARE = 0.5            # a half keeping this share of its parent's error is a cliff
CLIFF_RESOLUTION = 0.02      # ns: a cliff's bracket on its axis
INDEX_1, INDEX_2, CENTRE = "index_1", "index_2", "centre"


class BetweenError(Exception):
    """A table that cannot be checked: missing, garbled, or a probe without a value."""


@dataclass(frozen=True)
class Probe:
    """A point between grid points: x on index_1, y on index_2; i (j) is the index_1
    (index_2) interval it lies in the middle of, None where it lies on a grid point."""

    x: float
    y: float
    i: int | None
    j: int | None

    @property
    def kind(self) -> str:
        if self.i is not None and self.j is not None:
            return CENTRE
        return INDEX_1 if self.i is not None else INDEX_2


def _mid(a: float, b: float) -> float:
    return round((a + b) / 2, 12)


def _axes(xs, ys) -> tuple[list[float], list[float]]:
    xs, ys = [float(v) for v in xs], [float(v) for v in ys]
    for name, axis in (("index_1", xs), ("index_2", ys)):
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise BetweenError(f"{name} {axis} is not a strictly increasing axis of two "
                               f"points or more")
    return xs, ys


def probes(xs, ys) -> list[Probe]:
    """Every probe of a grid: the middle of every interval of both axes (see module)."""
    xs, ys = _axes(xs, ys)
    out = []
    for i in range(len(xs) - 1):
        for j, y in enumerate(ys):
            out.append(Probe(_mid(xs[i], xs[i + 1]), y, i, None))
    for i, x in enumerate(xs):
        for j in range(len(ys) - 1):
            out.append(Probe(x, _mid(ys[j], ys[j + 1]), None, j))
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            out.append(Probe(_mid(xs[i], xs[i + 1]), _mid(ys[j], ys[j + 1]), i, j))
    return out


def sample(xs, ys) -> list[Probe]:
    """The fixed sample CI searches: the centre of the last cell (the last interval of
    both axes) and the middle of the last index_1 interval at the first index_2 point."""
    xs, ys = _axes(xs, ys)
    n, m = len(xs) - 2, len(ys) - 2
    return [Probe(_mid(xs[n], xs[n + 1]), _mid(ys[m], ys[m + 1]), n, m),
            Probe(_mid(xs[n], xs[n + 1]), ys[0], n, None)]


@dataclass(frozen=True)
class Result:
    """One probe of one table: the searched value against the table's (Liberty units)."""

    table: str
    probe: Probe
    searched: float
    interpolated: float
    time_unit_ps: float = 1000.0     # picoseconds a Liberty time unit (ns: 1000)

    @property
    def error_ps(self) -> float:
        return (self.searched - self.interpolated) * self.time_unit_ps

    @property
    def passes(self) -> bool:
        return abs(self.error_ps) <= BOUND_PS


def compare(name: str, table: Table, probe: Probe, searched: float,
            time_unit_ps: float = 1000.0) -> Result:
    """The probe's searched value against the table's bilinear value there."""
    if table.index_2 is None:
        raise BetweenError(f"{name}: a one-axis table; the check needs index_1 and index_2")
    if not np.all(np.isfinite(table.values)):
        raise BetweenError(f"{name}: the table holds values that are not numbers")
    if not np.isfinite(searched):
        raise BetweenError(f"{name}: no searched value at ({probe.x:g}, {probe.y:g})")
    return Result(name, probe, float(searched), table.lookup(probe.x, probe.y), time_unit_ps)


def worst(results: list[Result]) -> Result:
    """The result of largest |error| (the first of equals)."""
    if not results:
        raise BetweenError("no results to pick the worst of")
    return max(results, key=lambda r: abs(r.error_ps))


def failing_intervals(results: list[Result], bound_ps: float = BOUND_PS
                      ) -> tuple[dict[int, float], dict[int, float]]:
    """({index_1 interval: worst |error| ps}, {index_2 interval: worst |error| ps}) of the
    probes of one table erring more than bound_ps (see the module for which interval a
    probe blames)."""
    edge1: dict[tuple[int, float], float] = {}
    edge2: dict[tuple[float, int], float] = {}
    for r in results:
        if r.probe.kind == INDEX_1:
            edge1[(r.probe.i, r.probe.y)] = abs(r.error_ps)
        elif r.probe.kind == INDEX_2:
            edge2[(r.probe.x, r.probe.j)] = abs(r.error_ps)
    by_y = sorted({y for _, y in edge1})
    by_x = sorted({x for x, _ in edge2})
    f1: dict[int, float] = {}
    f2: dict[int, float] = {}

    def blame(d: dict[int, float], k: int, e: float):
        d[k] = max(d.get(k, 0.0), e)

    for r in results:
        if abs(r.error_ps) <= bound_ps:
            continue
        e, p = abs(r.error_ps), r.probe
        if p.kind == INDEX_1:
            blame(f1, p.i, e)
        elif p.kind == INDEX_2:
            blame(f2, p.j, e)
        else:
            side1 = max((edge1.get((p.i, y), 0.0) for y in by_y[p.j:p.j + 2]), default=0.0)
            side2 = max((edge2.get((x, p.j), 0.0) for x in by_x[p.i:p.i + 2]), default=0.0)
            if side1 >= side2:
                blame(f1, p.i, e)
            else:
                blame(f2, p.j, e)
    return f1, f2


def split(axis: list[float], intervals) -> list[float]:
    """The axis with the middle of each named interval added."""
    out = list(axis)
    for k in sorted(set(intervals), reverse=True):
        if not 0 <= k < len(axis) - 1:
            raise BetweenError(f"interval {k} is not on an axis of {len(axis)} points")
        out.insert(k + 1, _mid(axis[k], axis[k + 1]))
    return out


def is_cliff(parent_error_ps: float, half_error_ps: float) -> bool:
    """A half that fails again with at least CLIFF_SHARE of its parent's error."""
    return abs(half_error_ps) > BOUND_PS and abs(half_error_ps) >= CLIFF_SHARE * abs(parent_error_ps)


@dataclass(frozen=True)
class Cliff:
    """A bisected jump: its final bracket (lo, hi) on its axis, the values at both ends,
    and the jump across the bracket before each halving and after the last."""

    lo: float
    hi: float
    below: float
    above: float
    jumps: tuple[float, ...] = ()

    @property
    def height(self) -> float:
        return self.above - self.below

    @property
    def kept(self) -> float:
        """|jump| across the final bracket over |jump| across the one two halvings wider
        (the first bracket where there were fewer halvings)."""
        if not self.jumps:
            return 1.0
        wider = self.jumps[max(0, len(self.jumps) - 3)]
        return abs(self.height) / abs(wider) if wider else 1.0

    def is_cliff(self, unit_ps: float = 1000.0) -> bool:
        """More than the bound across the final bracket, and kept (see the module)."""
        return abs(self.height) * unit_ps > BOUND_PS and self.kept >= CLIFF_SHARE


def locate_cliff(value, lo: float, hi: float, v_lo: float, v_hi: float,
                 resolution: float = CLIFF_RESOLUTION, max_steps: int = 20) -> Cliff:
    """Bisection of a jump between lo and hi on one axis: value(x) gives the table's
    quantity at x; the half with the larger change keeps the jump, until the bracket is
    at most `resolution` wide."""
    if not lo < hi:
        raise BetweenError(f"cliff bracket [{lo:g}, {hi:g}] is empty")
    steps = 0
    jumps = [v_hi - v_lo]
    while hi - lo > resolution:
        if steps >= max_steps:
            raise BetweenError(f"cliff not located to {resolution:g} in {max_steps} steps")
        m = (lo + hi) / 2
        vm = value(m)
        if not np.isfinite(vm):
            raise BetweenError(f"no value at {m:g} while locating a cliff")
        if abs(vm - v_lo) >= abs(v_hi - vm):
            hi, v_hi = m, vm
        else:
            lo, v_lo = m, vm
        steps += 1
        jumps.append(v_hi - v_lo)
    return Cliff(lo, hi, v_lo, v_hi, tuple(jumps))


def library_table(lib, cell: str, pin: str, related_pin: str, timing_type: str, table: str,
                  when: str | None = None) -> Table:
    """One constraint table of a parsed library; BetweenError where it is missing or its
    numbers do not form a table."""
    from terse.liberty import view
    from terse.liberty.ast import LibertyError
    name = f"{cell} {pin} {timing_type} {table}"
    try:
        found = [t for t in view.timings(view.pin(view.cell(lib, cell), pin), related_pin,
                                         timing_type) if t.when == when]
        if len(found) != 1:
            raise BetweenError(f"{name}: {len(found)} timing groups against {related_pin} "
                               f"in the library, not one")
        t = view.table(found[0], table, lib)
    except LibertyError as e:
        raise BetweenError(f"{name}: {e}") from e
    if t.index_2 is None:
        raise BetweenError(f"{name}: a one-axis table; the check needs index_1 and index_2")
    if not np.all(np.isfinite(t.values)):
        raise BetweenError(f"{name}: the table holds values that are not numbers")
    return t
