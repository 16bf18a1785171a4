"""`terse grid`: a cell's one grid, for every corner.

The grid of each lookup-table template that the cell uses is the kit's tt_025C_1v80
index points of that cell, read from its shipped Liberty.  It is written into the
[grid] table of cells/<cell>.toml, below the marker line, and nothing else of that
file is touched.

A constraint table may have axes of its own ([grid.table."D setup_rising
fall_constraint"]), the template's points and more: `terse grid --refine` adds the
middle of each interval where the between-point check (terse.measure.between) fails,
one table at a time, round by round, until every interval holds the bound, a cliff
is found, or MAX_ROUNDS rounds have split.  A table's own axes override the template in
its Liberty group only, so they do not multiply the entries of the other tables; they
are the same at every corner.  (Extension to the span of other kit corners comes with
those corners.)
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from terse import cells, kit
from terse.measure import between as B
from terse.measure.search import BRACKET_END
from terse.liberty import view
from terse.liberty.tables import Table

GRID_CORNER = "tt_025C_1v80"


def kit_grid(cell: cells.Cell) -> dict[str, dict[str, list[float]]]:
    """template -> {index_1, index_2} from the kit's tables of this cell at GRID_CORNER."""
    g = kit.cell_group(cell.name, GRID_CORNER)
    grid: dict[str, dict[str, list[float]]] = {}

    def take(template: str, t: Table, where: str):
        idx = {"index_1": [float(x) for x in t.index_1]}
        if t.index_2 is not None and len(t.index_2):
            idx["index_2"] = [float(x) for x in t.index_2]
        if template in grid and grid[template] != idx:
            raise cells.CellError(f"{cell.name}: the kit's {template} tables differ in their "
                                  f"index ({where}); one grid a template is needed")
        grid[template] = idx

    for arc in cell.arcs:
        pin = view.pin(g, arc["pin"])
        ts = view.timings(pin, arc["related_pin"], arc["timing_type"])
        if not ts:
            raise cells.CellError(f"{cell.name}: the kit has no {arc['timing_type']} arc "
                                  f"{arc['related_pin']}->{arc['pin']}")
        # a clear or preset arc has one output edge only
        first = "cell_rise" if ts[0].group.group("cell_rise") else "cell_fall"
        take(arc["template"], view.table(ts[0], first),
             f"{arc['related_pin']}->{arc['pin']} {first}")
    for c in cell.constraints:
        pin = view.pin(g, c.pin)
        ts = view.timings(pin, c.related_pin, c.timing_type)
        if not ts:
            raise cells.CellError(f"{cell.name}: the kit has no {c.timing_type} on {c.pin}")
        first = "rise_constraint" if ts[0].group.group("rise_constraint") else "fall_constraint"
        take(c.template, view.table(ts[0], first), f"{c.pin} {c.timing_type}")
    return grid


def _fmt(xs: list[float]) -> str:
    return "[" + ", ".join(repr(float(x)) for x in xs) + "]"


def grid_text(grid: dict[str, dict[str, list[float]]],
              table_axes: dict[str, dict[str, list[float]]] | None = None,
              note: str = "") -> str:
    lines = [f"# kit {kit.LIBRARY}__{GRID_CORNER} index points of this cell", ""]
    for template in sorted(grid):
        lines.append(f"[grid.{template}]")
        for k in ("index_1", "index_2"):
            if k in grid[template]:
                lines.append(f"{k} = {_fmt(grid[template][k])}")
        lines.append("")
    if table_axes:
        lines += ["# Constraint tables with axes of their own: the template's points and the",
                  "# middle of each interval that `terse grid --refine` split"
                  + (f" ({note})" if note else "") + ".", ""]
        for key in sorted(table_axes):
            lines.append(f'[grid.table."{key}"]')
            for k in ("index_1", "index_2"):
                lines.append(f"{k} = {_fmt(table_axes[key][k])}")
            lines.append("")
    return "\n".join(lines)


def write_grid(cell_name: str, table_axes: dict | None = None, note: str = "") -> Path:
    """Write the cell's template grids from the kit, and the tables' own axes: those
    given, else those already in the description whose template points are still the
    kit's."""
    cell = cells.load(cell_name)
    path = cells.description_path(cell_name)
    text = path.read_text()
    if cells.GRID_MARKER not in text:
        raise cells.CellError(f"{path}: no grid marker line {cells.GRID_MARKER!r}")
    grid = kit_grid(cell)
    if table_axes is None:
        table_axes, note = {}, note or _note(text)
        for con in cell.constraints:
            for table in con.criteria:
                own = cell.table_axes.get(cells.table_key(con, table))
                g = grid[con.template]
                if own and set(g["index_1"]) <= set(own["index_1"]) and \
                        set(g["index_2"]) <= set(own["index_2"]):
                    table_axes[cells.table_key(con, table)] = own
    head = text.split(cells.GRID_MARKER)[0]
    path.write_text(head + cells.GRID_MARKER + "\n" + grid_text(grid, table_axes, note))
    return path


def _note(text: str) -> str:
    """The run named in the description's table-axes comment, to keep on a rewrite."""
    import re
    m = re.search(r"`terse grid --refine` split \((.*)\)\.$", text, re.M)
    return m.group(1) if m else ""


# ---------------------------------------------------------------- refinement

MAX_ROUNDS = 4             # splitting rounds a refinement makes at most
# The refinement splits until every probe lies within REFINE_TARGET_PS, short of the
# bound: a library built later searches every entry afresh, each to a bracket of
# BRACKET_END, so its between-point errors can differ from the refinement's by the
# brackets of a probe and of the entries around it.
REFINE_TARGET_PS = B.BOUND_PS - 2 * BRACKET_END * 1e12


@dataclass
class TableRefinement:
    """One constraint table through the refinement: its axes and checks, round by round."""

    key: str                                   # cells.table_key
    con: object
    table: str
    index_1: list[float]
    index_2: list[float]
    rounds: list[dict] = field(default_factory=list)   # axes, results, splits, per round
    cliffs: list[tuple[str, B.Cliff, float]] = field(default_factory=list)  # axis, cliff, at
    cliff_intervals: set = field(default_factory=set)  # (axis, lo, hi) not split again

    @property
    def holds(self) -> bool:
        """Every probe of the last round within REFINE_TARGET_PS."""
        return bool(self.rounds) and all(abs(r.error_ps) <= REFINE_TARGET_PS
                                         for r in self.rounds[-1]["results"])


def refine(cell_name: str, corner_name: str = GRID_CORNER, flavour: str | None = None,
           jobs: int | None = None, progress: bool = True):
    """Refine every constraint table's own axes at one corner (see the module).  Returns
    (run id, [TableRefinement]); the caller writes the axes and the report."""
    import sys

    from terse import characterize as ch, netlist
    from terse.liberty.tables import Table
    from terse.runs import run_id
    from terse.spice.ngspice import Runner

    flavour = flavour or netlist.DEFAULT
    corner = kit.Corner.parse(corner_name)
    kit.check_range(corner)
    cell = cells.load(cell_name)
    ctx = ch.Context(cell, corner, kit.header(corner), Runner(jobs, progress=progress),
                     flavour)
    unit_ps = ctx.t_unit * 1e12
    rid = run_id([f"{cell.name} {corner.name} {flavour} refine"])

    def prog(done, total):
        if progress:
            print(f"[terse] grid refinement searches: {done}/{total} ended", file=sys.stderr,
                  flush=True)

    found = ch.cell_constraint_tables(ctx, cell.constraints, prog)
    known: dict[tuple[str, float, float], float] = {}    # (key, x, y) -> value, Liberty units
    states: list[TableRefinement] = []
    for con, (tables, _) in zip(cell.constraints, found, strict=True):
        for table, values in tables.items():
            xs, ys = cell.table_index(con, table)
            key = cells.table_key(con, table)
            states.append(TableRefinement(key, con, table, list(xs), list(ys)))
            for i, x in enumerate(xs):
                for j, y in enumerate(ys):
                    known[(key, x, y)] = float(values[i, j])
    parent: dict[tuple[str, str, float, float], float] = {}   # a split interval's error

    def table_of(st: TableRefinement) -> Table:
        vals = [[known[(st.key, x, y)] for y in st.index_2] for x in st.index_1]
        return Table(np.array(st.index_1), np.array(st.index_2), np.array(vals))

    def search(asks: list[tuple[TableRefinement, float, float, float | None]]):
        pts = [(st.con, st.table, x, y, None if g is None else g * ctx.t_unit)
               for st, x, y, g in asks]
        for (st, x, y, _), s in zip(asks, ch.search_points(ctx, pts, " (grid refinement)",
                                                           prog), strict=True):
            known[(st.key, x, y)] = s.value() / ctx.t_unit

    for rnd in range(MAX_ROUNDS + 1):
        asks = []
        for st in states:
            t = table_of(st)
            for p in B.probes(st.index_1, st.index_2):
                if (st.key, p.x, p.y) not in known:
                    asks.append((st, p.x, p.y, t.lookup(p.x, p.y)))
        if asks:
            search(asks)
        for st in states:
            t = table_of(st)
            results = [B.compare(st.key, t, p, known[(st.key, p.x, p.y)], unit_ps)
                       for p in B.probes(st.index_1, st.index_2)]
            st.rounds.append({"index_1": list(st.index_1), "index_2": list(st.index_2),
                              "results": results, "split": ([], [])})
        if all(st.holds for st in states) or rnd == MAX_ROUNDS:
            break
        for st in states:
            if st.holds:
                continue
            f1, f2 = B.failing_intervals(st.rounds[-1]["results"], REFINE_TARGET_PS)
            for axis_name, fails, axis in (("index_1", f1, st.index_1),
                                           ("index_2", f2, st.index_2)):
                split = []
                for k, err in sorted(fails.items()):
                    lo, hi = axis[k], axis[k + 1]
                    if (axis_name, lo, hi) in st.cliff_intervals:
                        continue
                    before = parent.get((st.key, axis_name, lo, hi))
                    if before is not None and B.is_cliff(before, err):
                        cliff = _locate(ctx, st, axis_name, lo, hi, known, search)
                        if cliff[0].is_cliff(unit_ps):
                            st.cliffs.append((axis_name, cliff[0], cliff[1]))
                            st.cliff_intervals.add((axis_name, lo, hi))
                            continue
                    split.append(k)
                    mid = B.split([lo, hi], [0])[1]
                    parent[(st.key, axis_name, lo, mid)] = err
                    parent[(st.key, axis_name, mid, hi)] = err
                new = B.split(axis, split)
                st.rounds[-1]["split"][0 if axis_name == "index_1" else 1].extend(
                    sorted(set(new) - set(axis)))
                if axis_name == "index_1":
                    st.index_1 = new
                else:
                    st.index_2 = new
            # every new entry of the grid was a probe of this round
            missing = [(x, y) for x in st.index_1 for y in st.index_2
                       if (st.key, x, y) not in known]
            if missing:
                raise B.BetweenError(f"{st.key}: new grid entries {missing} were not probed")
    return rid, corner.name, flavour, states


def _locate(ctx, st: TableRefinement, axis_name: str, lo: float, hi: float, known, search):
    """Bisect the jump in [lo, hi] on one axis, along the line of the worst probe in it:
    (Cliff, the other axis's value where it was located)."""
    results = st.rounds[-1]["results"]
    inside = [r for r in results if (r.probe.x if axis_name == "index_1" else r.probe.y)
              == B.split([lo, hi], [0])[1]]
    w = B.worst(inside)
    at = w.probe.y if axis_name == "index_1" else w.probe.x

    def point(v: float) -> tuple[float, float]:
        return (v, at) if axis_name == "index_1" else (at, v)

    def value(v: float) -> float:
        x, y = point(v)
        if (st.key, x, y) not in known:
            search([(st, x, y, None)])
        return known[(st.key, x, y)]

    return B.locate_cliff(value, lo, hi, value(lo), value(hi)), at


def refined_axes(states: list[TableRefinement], cell: cells.Cell) -> dict:
    """The table axes to write: those of each table that differ from its template's."""
    out = {}
    for st in states:
        g = cell.grid_index(st.con.template)
        if (st.index_1, st.index_2) != (list(g[0]), list(g[1])):
            out[st.key] = {"index_1": st.index_1, "index_2": st.index_2}
    return out


def refine_section(rid: str, corner: str, flavour: str, states: list[TableRefinement]) -> str:
    lines = [
        f"Run `{rid}` of `terse grid --refine` searched every entry of each constraint table "
        f"at {corner} ({flavour} netlist), then, round by round, every probe between its grid "
        f"points (the middle of every interval of both axes, the last included, and the "
        f"centre of every cell) and compared it with the table's bilinear value.  The "
        f"middle of each interval erring more than {REFINE_TARGET_PS:g} ps joined that "
        f"table's own axis (the bound is {B.BOUND_PS:g} ps; the {B.BOUND_PS - REFINE_TARGET_PS:g} ps "
        f"short of it are for the search brackets of a library built afresh), until every "
        f"probe held {REFINE_TARGET_PS:g} ps, a cliff was found (a half failing again with at least "
        f"{B.CLIFF_SHARE:g} of its parent's error, bisected to {B.CLIFF_RESOLUTION:g} ns, "
        f"with a jump of more than {B.BOUND_PS:g} ps across the final bracket that the "
        f"last two halvings did not shrink below {B.CLIFF_SHARE:g} of itself), or "
        f"{MAX_ROUNDS} rounds had split.",
        "",
        f"| table | round | index_1 (ns) | index_2 (ns) | probes | over {REFINE_TARGET_PS:g} ps | worst error (ps) | at (index_1, index_2) | points added |",
        "|---|---:|---|---|---:|---:|---:|---|---|",
    ]
    for st in states:
        for n, r in enumerate(st.rounds):
            w = B.worst(r["results"])
            bad = sum(abs(x.error_ps) > REFINE_TARGET_PS for x in r["results"])
            added = []
            if r["split"][0]:
                added.append("index_1 " + ", ".join(f"{v:g}" for v in r["split"][0]))
            if r["split"][1]:
                added.append("index_2 " + ", ".join(f"{v:g}" for v in r["split"][1]))
            lines.append(f"| {st.key} | {n} | {_fmt_axis(r['index_1'])} | "
                         f"{_fmt_axis(r['index_2'])} | {len(r['results'])} | {bad} | "
                         f"{w.error_ps:+.2f} | ({w.probe.x:g}, {w.probe.y:g}) | "
                         f"{'; '.join(added) or '-'} |")
    cliffs = [(st, c) for st in states for c in st.cliffs]
    lines.append("")
    if cliffs:
        lines += ["Cliffs found:", "",
                  "| table | axis | bracket (ns) | other axis at (ns) | below (ps) | above (ps) | height (ps) |",
                  "|---|---|---|---:|---:|---:|---:|"]
        for st, (axis, c, at) in cliffs:
            lines.append(f"| {st.key} | {axis} | [{c.lo:g}, {c.hi:g}] | {at:g} | "
                         f"{c.below * 1000:.2f} | {c.above * 1000:.2f} | "
                         f"{c.height * 1000:+.2f} |")
    else:
        lines.append("No cliff was found in any table at this corner.")
    unresolved = [st.key for st in states if not st.holds]
    lines.append("")
    lines.append(f"Every table holds {REFINE_TARGET_PS:g} ps after the last round."
                 if not unresolved else
                 f"Tables that still miss {REFINE_TARGET_PS:g} ps after the last round: "
                 + ", ".join(unresolved) + ".")
    return "\n".join(lines)


def _fmt_axis(xs) -> str:
    return "[" + ", ".join(f"{x:g}" for x in xs) + "]"
