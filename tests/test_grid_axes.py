"""Constraint tables with axes of their own: the cell description, the grid writer, the
refinement's bookkeeping and the Liberty writer.  No simulation."""

import tomllib

import numpy as np
import pytest

from terse import cells, grid
from terse.cells import CellError, from_text, table_key
from terse.liberty import view
from terse.liberty.ast import Group
from terse.liberty.parse import parse
from terse.liberty.write import write
from terse.library import CellResult, cell_group

CELL = "sky130_fd_sc_hd__dfxtp_1"
KEY = "D setup_rising fall_constraint"


def description(extra: str = "") -> str:
    text = cells.description_path(CELL).read_text()
    head = text.split(cells.GRID_MARKER)[0]
    base = from_text(text)
    g = dict(base.grid)
    return head + cells.GRID_MARKER + "\n" + grid.grid_text(g) + extra


def test_table_axes_override_the_template_for_that_table_only():
    extra = (f'[grid.table."{KEY}"]\nindex_1 = [0.01, 0.5, 1.0, 1.5]\n'
             'index_2 = [0.01, 0.5, 1.5]\n')
    c = from_text(description(extra))
    [setup] = [k for k in c.constraints if k.timing_type == "setup_rising"]
    [hold] = [k for k in c.constraints if k.timing_type == "hold_rising"]
    assert c.table_index(setup, "fall_constraint") == ([0.01, 0.5, 1.0, 1.5], [0.01, 0.5, 1.5])
    assert c.table_index(setup, "rise_constraint") == ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
    assert c.table_index(hold, "fall_constraint") == ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
    assert table_key(setup, "fall_constraint") == KEY


@pytest.mark.parametrize("extra, message", [
    ('[grid.table."D setup_falling fall_constraint"]\nindex_1 = [0.01, 1.5]\n'
     'index_2 = [0.01, 1.5]\n', "names no constraint table"),
    (f'[grid.table."{KEY}"]\nindex_1 = [0.01, 0.5, 0.5, 1.5]\nindex_2 = [0.01, 1.5]\n',
     "not strictly increasing"),
    (f'[grid.table."{KEY}"]\nindex_1 = [0.01, 0.5, 1.5]\n', "index_1 and index_2 only"),
    (f'[grid.table."{KEY}"]\nindex_1 = [0.01]\nindex_2 = [0.01, 1.5]\n',
     "not strictly increasing"),
    (f'[grid.table."{KEY}"]\nindex_1 = [0.01, 0.5, 1.0]\nindex_2 = [0.01, 0.5, 1.5]\n',
     r"lacks the template's points \[1.5\]"),
])
def test_garbled_table_axes_fail(extra, message):
    with pytest.raises(CellError, match=message):
        from_text(description(extra))


def test_grid_text_writes_table_axes_that_read_back():
    base = from_text(description())
    axes = {KEY: {"index_1": [0.01, 0.5, 1.0, 1.5], "index_2": [0.01, 0.255, 0.5, 1.5]}}
    text = grid.grid_text(base.grid, axes, "run 20261220T000000Z-00000000 at tt_025C_1v80")
    d = tomllib.loads(text)
    assert d["grid"]["table"][KEY] == axes[KEY]
    assert d["grid"]["vio_3_3_1"] == base.grid["vio_3_3_1"]
    assert "run 20261220T000000Z-00000000 at tt_025C_1v80" in text


def test_refined_axes_keep_only_tables_that_differ():
    base = from_text(description())
    [setup] = [k for k in base.constraints if k.timing_type == "setup_rising"]
    same = grid.TableRefinement("D setup_rising rise_constraint", setup, "rise_constraint",
                                [0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
    more = grid.TableRefinement(KEY, setup, "fall_constraint", [0.01, 0.5, 1.0, 1.5],
                                [0.01, 0.5, 1.5])
    assert grid.refined_axes([same, more], base) == {
        KEY: {"index_1": [0.01, 0.5, 1.0, 1.5], "index_2": [0.01, 0.5, 1.5]}}


def test_liberty_table_carries_its_own_index():
    extra = (f'[grid.table."{KEY}"]\nindex_1 = [0.01, 0.5, 1.0, 1.5]\n'
             'index_2 = [0.01, 0.5, 1.5]\n')
    c = from_text(description(extra))
    res = CellResult(c)
    d1, d2 = c.grid_index("del_1_7_7")
    slews, loads = np.array(d1), np.array(d2)
    base = np.add.outer(slews, 10 * loads) + 0.02
    res.delays["CLK->Q:rising_edge"] = {"cell_rise": base, "cell_fall": base,
                                         "rise_transition": base, "fall_transition": base}
    for con in c.constraints:
        res.constraints[cells.constraint_key(con)] = {
            t: np.arange(len(c.table_index(con, t)[0]) * 3, dtype=float).reshape(-1, 3) / 100
            for t in ("rise_constraint", "fall_constraint")}
    res.capacitance = {"CLK": (0.0017, 0.0018), "D": (0.0019, 0.0016)}
    g = cell_group(res, None)
    lib = parse(write(Group("library", ['"l"'], [g])), "written")
    [t] = view.timings(view.pin(view.cell(lib, CELL), "D"), "CLK", "setup_rising")
    fall = view.table(t, "fall_constraint")
    rise = view.table(t, "rise_constraint")
    assert list(fall.index_1) == [0.01, 0.5, 1.0, 1.5] and fall.values.shape == (4, 3)
    assert list(rise.index_1) == [0.01, 0.5, 1.5] and rise.values.shape == (3, 3)
    assert fall.lookup(0.75, 0.5) == pytest.approx((0.04 + 0.07) / 2)


def test_axis_levels_follow_the_refinement_rounds():
    from terse.characterize import axis_levels
    kit = [0.01, 0.5, 1.5]
    assert axis_levels(kit, kit) == [0, 0, 0]
    assert axis_levels([0.01, 0.1325, 0.255, 0.5, 1.0, 1.5], kit) == [0, 2, 1, 0, 1, 0]
    # a point that is no middle (a cliff's bracket end) comes after every level
    assert axis_levels([0.01, 0.0253, 0.255, 0.5, 1.5], kit) == [0, 2, 1, 0, 0]


def test_plain_terse_grid_keeps_the_refinement_run():
    """`terse grid` without --refine rewrites the description from the kit and keeps the
    tables' axes with the run that refined them."""
    base = from_text(description())
    axes = {KEY: {"index_1": [0.01, 0.5, 1.0, 1.5], "index_2": [0.01, 0.5, 1.5]}}
    text = grid.grid_text(base.grid, axes, "run 20261220T000000Z-00000000 at tt_025C_1v80")
    assert grid._note(text) == "run 20261220T000000Z-00000000 at tt_025C_1v80"
    assert grid._note(grid.grid_text(base.grid, axes)) == ""


# ---- the refinement loop on synthetic tables (the searches replaced by functions)

class _Found:
    def __init__(self, v):
        self.v = v
        self.points = []

    def value(self):
        return self.v


def _refine_with(monkeypatch, surface):
    """grid.refine with every search replaced by surface(table_key, x, y) in ns."""
    from terse import characterize as ch
    cell = cells.load(CELL)

    def tables(ctx, constraints, progress=None, bare=False):
        out = []
        for con in constraints:
            tabs = {}
            for t in con.criteria:
                xs, ys = cell.grid_index(con.template)
                tabs[t] = np.array([[surface(table_key(con, t), x, y) for y in ys] for x in xs])
            out.append((tabs, []))
        return out

    def points(ctx, pts, note="", progress=None):
        return [_Found(surface(table_key(con, t), x, y) * 1e-9) for con, t, x, y, _ in pts]

    monkeypatch.setattr(ch, "cell_constraint_tables", tables)
    monkeypatch.setattr(ch, "search_points", points)
    monkeypatch.setattr(cells, "load", lambda name: from_text(description()))
    return grid.refine(CELL, progress=False)


def test_refinement_splits_only_the_failing_axis(monkeypatch):
    """A surface curved along index_1 only, in one table: only that table's index_1
    gains points, until every probe holds the target."""
    def surface(key, x, y):
        bend = 0.08 * np.sqrt(x) if key == KEY else 0.0
        return 0.1 + bend + 0.02 * y

    _, _, _, states = _refine_with(monkeypatch, surface)
    by = {st.key: st for st in states}
    assert all(st.holds for st in states)
    assert len(by[KEY].index_1) > 3 and by[KEY].index_2 == [0.01, 0.5, 1.5]
    for key, st in by.items():
        if key != KEY:
            assert (st.index_1, st.index_2) == ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
            assert len(st.rounds) >= 1 and not st.cliffs
    last = by[KEY].rounds[-1]["results"]
    assert max(abs(r.error_ps) for r in last) <= grid.REFINE_TARGET_PS


def test_refinement_stops_at_a_cliff(monkeypatch):
    """A 60 ps step at index_1 1.13 ns: no added point shrinks it, so it is located by
    bisection, reported, and its interval is not split again."""
    def surface(key, x, y):
        return 0.1 + (0.06 if (key == KEY and x >= 1.13) else 0.0) - 0.01 * x

    _, _, _, states = _refine_with(monkeypatch, surface)
    [st] = [s for s in states if s.key == KEY]
    assert st.cliffs and not st.holds
    axis, cliff, _ = st.cliffs[0]
    assert axis == "index_1" and cliff.lo <= 1.13 <= cliff.hi
    assert cliff.hi - cliff.lo <= 0.02 and cliff.height * 1000 == pytest.approx(60, abs=1)
    assert len(st.rounds) <= grid.MAX_ROUNDS + 1
    text = grid.refine_section("r", "tt_025C_1v80", "extracted", states)
    assert "Cliffs found:" in text and f"Tables that still miss {grid.REFINE_TARGET_PS:g} ps" in text
