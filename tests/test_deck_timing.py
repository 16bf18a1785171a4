"""The deck-timing rule's check, on reports drawn here and on the committed ones."""

from pathlib import Path

import pytest
from conftest import listed_miss

from terse import cells, characterize as ch
from terse.liberty.parse import parse
from terse.report import deck_timing as D

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
TT_LIB = ROOT / "libraries/tt_025C_1v80/terse_sky130_fd_sc_hd_seq__tt_025C_1v80.lib"


def rows_for(cell, moves=None):
    """A row for each checked point of cell, every move 0.1 ps unless moves says
    otherwise ({(table, i, j): {deck time: move}})."""
    out = []
    for con, table, i, j in D.points(cell):
        xs, ys = cell.table_index(con, table)
        key = cells.table_key(con, table)
        m = {"lead": 0.1, "margin": -0.1, "settle": 0.0}
        m.update((moves or {}).get((key, i, j), {}))
        out.append(D.Row(cell.name, key, xs[i], ys[j], -17.0 - i - j, m))
    return out


def idle_rows_for(cell, rows, excess=None):
    """An idle-start row for each flop setup and hold point of cell, the idle start 3 ps
    under the row's value unless excess says otherwise ({(table, i, j): idle less value})."""
    value = {(r.table, r.index_1, r.index_2): r.value_ps for r in rows}
    out = []
    for con, table, i, j in D.idle_points(cell):
        xs, ys = cell.table_index(con, table)
        key = cells.table_key(con, table)
        v = value[(key, xs[i], ys[j])]
        out.append(D.IdleRow(cell.name, key, xs[i], ys[j], v,
                             v + (excess or {}).get((key, i, j), -3.0),
                             ", ".join(con.histories)))
    return out


def held_rows_for(idle, held=None):
    """A held row for each idle-start row, every held value 1 ps under the row's value
    and the last one at the idle start, unless held says otherwise ({(table, index_1):
    {held history: value less the row's}})."""
    out = []
    names = D.held_names()
    for r in idle:
        vals = {n: r.value_ps - 1.0 for n in names}
        vals[names[-1]] = r.idle_ps
        for n, dv in (held or {}).get((r.table, r.index_1), {}).items():
            vals[n] = r.value_ps + dv
        out.append(D.HeldRow(r.cell, r.table, r.index_1, r.index_2, r.value_ps, vals,
                             r.idle_ps, r.histories))
    return out


def idle_problems(problems):
    """The problems of the idle-start table alone (the held table repeats its figures)."""
    return [p for p in problems if "held" not in p]


def write(tmp_path, rows, name="deck-timing-tt_025C_1v80.md", idle=None, held=None):
    """A report of rows; idle: its idle-start rows (default: every one, 3 ps under);
    held: its held rows (default: held_rows_for the idle-start rows)."""
    path = tmp_path / name
    cell = cells.load(rows[0].cell)
    idle = idle_rows_for(cell, rows_for(cell)) if idle is None else idle
    held = held_rows_for(idle) if held is None else held
    path.write_text(D.render("20261221T000000Z-00000000", "tt_025C_1v80", "extracted", rows,
                             100, 60.0, idle_rows=idle, held_rows=held))
    return path


def test_two_points_of_every_table():
    cell = cells.load(CELL)
    pts = D.points(cell)
    assert len(pts) == 2 * sum(len(c.criteria) for c in cell.constraints)
    for con, table, i, j in pts:
        xs, ys = cell.table_index(con, table)
        assert (i, j) in ((0, 0), (len(xs) - 1, len(ys) - 1))


def test_a_report_that_holds_passes(tmp_path):
    cell = cells.load(CELL)
    assert D.check(write(tmp_path, rows_for(cell)), [cell], CORNER) == []


@pytest.mark.parametrize("name", ch.DECK_TIMES)
@pytest.mark.parametrize("move, ok", [(0.25, True), (-0.25, True), (0.26, False),
                                      (-0.26, False)])
def test_a_move_just_past_the_bracket_fails(tmp_path, name, move, ok):
    cell = cells.load(CELL)
    con = cell.constraints[1]
    xs, ys = cell.table_index(con, "rise_constraint")
    key = (cells.table_key(con, "rise_constraint"), len(xs) - 1, len(ys) - 1)
    problems = D.check(write(tmp_path, rows_for(cell, {key: {name: move}})), [cell], CORNER)
    if ok:
        assert problems == []
    else:
        [p] = problems
        assert f"{move:+.3f} ps with the {name} doubled" in p and key[0] in p


def test_a_table_missing_from_the_report_fails(tmp_path):
    cell = cells.load(CELL)
    key = cells.table_key(cell.constraints[0], "fall_constraint")
    rows = [r for r in rows_for(cell) if r.table != key]
    problems = D.check(write(tmp_path, rows), [cell], CORNER)
    assert len(problems) == 2 and all(f"no row for {CELL} {key}" in p for p in problems)


def test_a_point_missing_from_the_report_fails(tmp_path):
    cell = cells.load(CELL)
    rows = rows_for(cell)
    [p] = D.check(write(tmp_path, rows[:3] + rows[4:]), [cell], CORNER)
    assert p.startswith(f"{tmp_path}") and "no row for" in p


def test_a_row_standing_twice_fails(tmp_path):
    cell = cells.load(CELL)
    rows = rows_for(cell)
    [p] = D.check(write(tmp_path, rows + rows[:1]), [cell], CORNER)
    assert "stands twice" in p


@pytest.mark.parametrize("old, new", [
    ("| +0.100 |", "| 0.1ps |"),          # a word in a number's place
    ("| +0.100 |", "|"),                  # a cell short
    ("| yes |", "| maybe |"),             # no verdict
    ("| yes |", "| no |"),                # a verdict its moves contradict
])
def test_a_garbled_line_fails(tmp_path, old, new):
    cell = cells.load(CELL)
    path = write(tmp_path, rows_for(cell))
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(D.DeckTimingError, match=r":\d+: "):
        D.check(path, [cell], CORNER)


@pytest.mark.parametrize("damage", ["first line", "run", "rows", "file"])
def test_a_report_without_its_parts_fails(tmp_path, damage):
    cell = cells.load(CELL)
    path = write(tmp_path, rows_for(cell))
    text = path.read_text()
    if damage == "first line":
        path.write_text(text.split("\n", 1)[1])
    elif damage == "run":
        path.write_text(text.replace("of `terse deck-timing`", "of something"))
    elif damage == "rows":
        path.write_text("\n".join(line for line in text.splitlines()
                                  if not line.startswith(f"| {CELL}")))
    else:
        path.unlink()
    with pytest.raises(D.DeckTimingError):
        D.check(path, [cell], CORNER)


def test_other_deck_timing_than_the_products_fails(tmp_path):
    cell = cells.load(CELL)
    path = write(tmp_path, rows_for(cell))
    lead = ch.deck_timing(ch.FLOP_TEMPLATE, CORNER).lead * 1e9
    path.write_text(path.read_text().replace(f"| constraint_flop.sp | {lead:g} |",
                                             f"| constraint_flop.sp | {lead / 2:g} |"))
    [p] = D.check(path, [cell], CORNER)
    assert "other deck timing" in p


def test_doubling_a_deck_time():
    t = ch.DeckTiming(1e-9, 1.5e-9, 2e-9)
    assert t.doubled("lead") == ch.DeckTiming(2e-9, 1.5e-9, 2e-9)
    assert t.doubled("margin") == ch.DeckTiming(1e-9, 3e-9, 2e-9)
    assert t.doubled("settle") == ch.DeckTiming(1e-9, 1.5e-9, 4e-9)
    with pytest.raises(ValueError, match="no deck time"):
        t.doubled("step")


def library_cells():
    lib = parse(TT_LIB.read_text(), str(TT_LIB))
    return sorted(g.args[0].strip('"') for g in lib.groups("cell"))


def test_committed_tt_report_holds_for_every_cell_of_the_library():
    """The doubling and idle-start rules hold for every cell of the library; where a
    held history misses, the miss is listed (the held histories came after the cells)."""
    descs = [cells.load(c) for c in library_cells()]
    assert len(descs) >= 3
    problems = D.check(ROOT / "reports" / "deck-timing-tt_025C_1v80.md", descs,
                       "tt_025C_1v80")
    assert [p for p in problems if "held" not in p] == []
    held = [p for p in problems if "held" in p]
    listed_miss(not held, "terse:miss:deck_timing_held_tt_025C_1v80", "; ".join(held))


def test_committed_tt_report_for_the_described_cells_outside_the_library():
    """A cell is described before it joins the library; the tt report covers it too, and
    where the rule does not hold for it the miss is listed."""
    for name in sorted(set(cells.known_cells()) - set(library_cells())):
        problems = D.check(ROOT / "reports" / "deck-timing-tt_025C_1v80.md",
                           [cells.load(name)], "tt_025C_1v80")
        short = name.removeprefix("sky130_fd_sc_hd__")
        listed_miss(not problems, f"terse:miss:deck_timing_{short}_tt_025C_1v80",
                    "; ".join(problems))


def test_committed_slowest_corner_report_for_every_cell_of_the_library():
    corner = "tt_n40C_1v40"
    descs = [cells.load(c) for c in library_cells()]
    problems = D.check(ROOT / "reports" / f"deck-timing-{corner}.md", descs, corner)
    listed_miss(not problems, "terse:miss:deck_timing_tt_n40C_1v40", "; ".join(problems))


def test_a_report_of_another_corner_fails(tmp_path):
    cell = cells.load(CELL)
    problems = D.check(write(tmp_path, rows_for(cell)), [cell], "tt_n40C_1v40")
    assert any("made at tt_025C_1v80, not tt_n40C_1v40" in p for p in problems)


# ---- the idle start (design review, R38)

def test_idle_points_are_a_flops_setup_and_hold():
    cell = cells.load("sky130_fd_sc_hd__dfrtp_4")
    pts = D.idle_points(cell)
    assert pts and {con.timing_type for con, *_ in pts} == {"setup_rising", "hold_rising"}
    assert D.idle_points(cells.load("sky130_fd_sc_hd__dlxtp_1")) == []


@pytest.mark.parametrize("excess, ok", [(0.25, True), (0.26, False), (-9.5, True)])
def test_an_idle_start_just_past_the_bracket_fails(tmp_path, excess, ok):
    cell = cells.load(CELL)
    rows = rows_for(cell)
    con = cell.constraints[0]
    key = (cells.table_key(con, "fall_constraint"), 0, 0)
    path = write(tmp_path, rows, idle=idle_rows_for(cell, rows, {key: excess}))
    problems = idle_problems(D.check(path, [cell], CORNER))
    if ok:
        assert problems == []
    else:
        [p] = problems
        assert f"idle start gives {excess:+.3f} ps more" in p and key[0] in p


def test_a_cell_keeping_both_histories_holds_with_a_larger_idle_start(tmp_path):
    """edfxtp_1 keeps the larger of its two histories: its value is the idle start's
    where that is larger, and the report says which histories it ran."""
    cell = cells.load("sky130_fd_sc_hd__edfxtp_1")
    assert all(c.histories == ["clocked", "idle"] for c in cell.constraints)
    rows = rows_for(cell)
    idle = idle_rows_for(cell, rows, {(r.table, 0, 0): 0.0 for r in rows})
    assert D.check(write(tmp_path, rows, idle=idle), [cell], CORNER) == []
    held = held_rows_for(idle)
    for r in idle:
        r.histories = "clocked"
    problems = D.check(write(tmp_path, rows, idle=idle, held=held), [cell], CORNER)
    assert len(problems) == len(idle) and all("the description lists clocked, idle" in p
                                              for p in problems)


def test_an_idle_start_missing_fails(tmp_path):
    cell = cells.load(CELL)
    rows = rows_for(cell)
    idle = idle_rows_for(cell, rows)
    [p] = idle_problems(D.check(write(tmp_path, rows, idle=idle[1:]), [cell], CORNER))
    assert "no idle-start row for" in p
    problems = idle_problems(D.check(write(tmp_path, rows, idle=[]), [cell], CORNER))
    assert len(problems) == len(idle)


def test_an_idle_start_standing_twice_or_with_another_value_fails(tmp_path):
    cell = cells.load(CELL)
    rows = rows_for(cell)
    idle = idle_rows_for(cell, rows)
    [p] = idle_problems(D.check(write(tmp_path, rows, idle=idle + idle[:1]), [cell], CORNER))
    assert "stands twice" in p
    idle[2].value_ps += 1.0
    idle[2].idle_ps += 1.0
    [p] = idle_problems(D.check(write(tmp_path, rows, idle=idle), [cell], CORNER))
    assert "the idle-start table gives the value" in p


@pytest.mark.parametrize("old, new", [
    ("| -3.000 |", "| 3.000 |"),          # a difference its values contradict
    ("| clocked | yes |", "| clocked | no |"),   # a verdict its values contradict
    ("| clocked | yes |", "| idle | yes |"),     # histories that are no list of ours
    ("| -3.000 |", "| -3 ps |"),           # a word in a number's place
])
def test_a_garbled_idle_start_line_fails(tmp_path, old, new):
    cell = cells.load(CELL)
    path = write(tmp_path, rows_for(cell))
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(D.DeckTimingError, match=r":\d+: "):
        D.check(path, [cell], CORNER)


# ---- the held histories (design review, R38)

def first_fall(cell):
    con = cell.constraints[0]
    xs, _ = cell.table_index(con, "fall_constraint")
    return cells.table_key(con, "fall_constraint"), xs[0]


@pytest.mark.parametrize("at", [0, -2])            # the largest first, or late
@pytest.mark.parametrize("excess, ok", [(0.25, True), (0.26, False)])
def test_a_held_value_just_past_the_bracket_fails(tmp_path, at, excess, ok):
    cell = cells.load(CELL)
    rows = rows_for(cell)
    idle = idle_rows_for(cell, rows)
    name = D.held_names()[at]
    held = held_rows_for(idle, {first_fall(cell): {name: excess}})
    problems = D.check(write(tmp_path, rows, idle=idle, held=held), [cell], CORNER)
    if ok:
        assert problems == []
    else:
        [p] = problems
        assert f"{name} gives {excess:+.3f} ps more" in p and first_fall(cell)[0] in p


@pytest.mark.parametrize("tail, ok", [(0.25, True), (-0.25, True), (0.26, False),
                                      (-0.26, False)])
def test_a_longest_held_time_away_from_the_idle_start_fails(tmp_path, tail, ok):
    """The last held value against the idle start, 3 ps under the value, so that only the
    tail can fail."""
    cell = cells.load(CELL)
    rows = rows_for(cell)
    idle = idle_rows_for(cell, rows)
    last = D.held_names()[-1]
    held = held_rows_for(idle, {first_fall(cell): {last: -3.0 + tail}})
    problems = D.check(write(tmp_path, rows, idle=idle, held=held), [cell], CORNER)
    if ok:
        assert problems == []
    else:
        [p] = problems
        assert f"longest held time is {tail:+.3f} ps from the idle start" in p


def test_a_cell_keeping_the_held_histories_may_have_a_larger_one(tmp_path):
    text = cells.description_path("sky130_fd_sc_hd__edfxtp_1").read_text()
    cell = cells.from_text(text.replace('histories = ["clocked", "idle"]',
                                        'histories = ["clocked", "held", "idle"]'))
    rows = rows_for(cell)
    idle = idle_rows_for(cell, rows)
    key = (cells.table_key(cell.constraints[0], "rise_constraint"), 0.01)
    held = held_rows_for(idle, {key: {D.held_names()[2]: 0.0}})
    assert D.check(write(tmp_path, rows, idle=idle, held=held), [cell], CORNER) == []
    held = held_rows_for(idle, {key: {D.held_names()[2]: 2.0}})
    for r in held:
        r.histories = "clocked, idle"
    problems = D.check(write(tmp_path, rows, idle=idle, held=held), [cell], CORNER)
    assert len(problems) == len(held) + 1
    assert sum("gives +2.000 ps more" in p for p in problems) == 1


def test_a_held_row_missing_twice_or_disagreeing_fails(tmp_path):
    cell = cells.load(CELL)
    rows = rows_for(cell)
    idle = idle_rows_for(cell, rows)
    held = held_rows_for(idle)
    [p] = D.check(write(tmp_path, rows, idle=idle, held=held[1:]), [cell], CORNER)
    assert "no held row for" in p
    [p] = D.check(write(tmp_path, rows, idle=idle, held=held + held[:1]), [cell], CORNER)
    assert "stands twice" in p
    other = held_rows_for(idle)
    other[3].idle_ps += 1.0
    other[3].held_ps[D.held_names()[-1]] += 1.0
    [p] = D.check(write(tmp_path, rows, idle=idle, held=other), [cell], CORNER)
    assert "the held table gives the idle start" in p
    other = held_rows_for(idle)
    other[2].value_ps += 1.0
    [p] = D.check(write(tmp_path, rows, idle=idle, held=other), [cell], CORNER)
    assert "the held table gives the value" in p


@pytest.mark.parametrize("damage", ["word", "short", "verdict", "histories"])
def test_a_garbled_held_line_fails(tmp_path, damage):
    cell = cells.load(CELL)
    path = write(tmp_path, rows_for(cell))
    lines = path.read_text().splitlines()
    k = lines.index(D.HELD_HEAD) + 2
    cols = lines[k].split(" | ")
    if damage == "word":
        cols[5] = "-18 ps"
    elif damage == "short":
        del cols[5]
    elif damage == "verdict":
        cols[-1] = "no |"
    else:
        cols[-2] = "held"
    lines[k] = " | ".join(cols)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(D.DeckTimingError, match=r":\d+: "):
        D.check(path, [cell], CORNER)
