"""The deck-timing and history rules' check, on reports drawn here and on the committed
ones."""

import dataclasses
import math
from pathlib import Path

import pytest
from conftest import clocked_alone, listed_miss

from terse import cells, characterize as ch, kit
from terse.liberty.parse import parse
from terse.report import deck_timing as D
from terse.spice.ngspice import Runner

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfxtp_1"
EDFX = "sky130_fd_sc_hd__edfxtp_1"
CORNER = "tt_025C_1v80"
CORNERS = ("tt_025C_1v80", "tt_n40C_1v40", "tt_125C_1v95")
TT_LIB = ROOT / "libraries/tt_025C_1v80/terse_sky130_fd_sc_hd_seq__tt_025C_1v80.lib"
L = ch.deck_timing(ch.FLOP_TEMPLATE, CORNER).lead


def rows_for(cell, leads=None, moves=None):
    """A row for each checked point of cell: the value -17 - i - j ps at L, each doubling
    of the lead moving it 0.5, 0.1 and 0.1 ps, the margin and settle moves 0.1 and 0,
    unless leads or moves say otherwise ({(table, i, j): {name: value or move}})."""
    out = []
    for con, table, i, j in D.points(cell):
        xs, ys = cell.table_index(con, table)
        key = cells.table_key(con, table)
        v = -17.0 - i - j
        lv = {"L/2": v - 0.5, "L": v, "2L": v + 0.1, "4L": v + 0.2}
        lv.update((leads or {}).get((key, i, j), {}))
        m = {"margin": -0.1, "settle": 0.0}
        m.update((moves or {}).get((key, i, j), {}))
        out.append(D.Row(cell.name, key, xs[i], ys[j], lv, m))
    return out


def scan_rows_for(cell, rows, held=None, idle=None, gmin=None):
    """A scan row for each flop setup and hold point: the decades from 10 L to 1 ms
    falling from 1 ps under the clocked value to the idle start, 3 ps under it, unless
    held, idle or gmin say otherwise ({(table, index_1): {age: value less the clocked},
    idle less the clocked, or the gmin move})."""
    value = {(r.table, r.index_1, r.index_2): r.value_ps for r in rows}
    out = []
    for con, table, i, j in D.scan_points(cell):
        xs, ys = cell.table_index(con, table)
        key = cells.table_key(con, table)
        v = value[(key, xs[i], ys[j])]
        at = (key, xs[i])
        low = v + (idle or {}).get(at, -3.0)
        ages = [D.rounded_age(L * 10 ** k) for k in range(1, 7)]
        h = {a: v - 1.0 - (2.0 * k / 5) for k, a in enumerate(ages)}
        h[ages[-1]] = low
        for a, dv in (held or {}).get(at, {}).items():
            h[D.rounded_age(a)] = v + dv
        out.append(D.ScanRow(cell.name, key, xs[i], ys[j], v, dict(sorted(h.items())), None,
                             {}, low, (gmin or {}).get(at, 0.01), "idle"))
    return out


def write(tmp_path, cell, rows=None, scan=None, kept=None, name=f"deck-timing-{CORNER}.md"):
    rows = rows_for(cell) if rows is None else rows
    scan = scan_rows_for(cell, rows) if scan is None else scan
    kept = D.kept_rows(cell, CORNER, scan) if kept is None else kept
    path = tmp_path / name
    path.write_text(D.render("20261222T000000Z-00000000", CORNER, "extracted", rows, 100,
                             60.0, scan_rows=scan, kept=kept))
    return path


def clocked_cell(name=CELL):
    """The description with every table keeping the clocked history alone, so that the
    drawn scans alone decide what joins."""
    return clocked_alone(cells.load(name))


def first_fall(cell):
    con = cell.constraints[0]
    xs, _ = cell.table_index(con, "fall_constraint")
    return cells.table_key(con, "fall_constraint"), xs[0]


# ---- the report as drawn

def test_two_points_of_every_table():
    cell = clocked_cell()
    pts = D.points(cell)
    assert len(pts) == 2 * sum(len(c.criteria) for c in cell.constraints)
    for con, table, i, j in pts:
        xs, ys = cell.table_index(con, table)
        assert (i, j) in ((0, 0), (len(xs) - 1, len(ys) - 1))


def test_scan_points_are_a_flops_setup_and_hold():
    pts = D.scan_points(cells.load("sky130_fd_sc_hd__dfrtp_4"))
    assert pts and {con.timing_type for con, *_ in pts} == {"setup_rising", "hold_rising"}
    assert D.scan_points(cells.load("sky130_fd_sc_hd__dlxtp_1")) == []


def test_a_report_that_holds_passes(tmp_path):
    cell = clocked_cell()
    assert D.check(write(tmp_path, cell), [cell], CORNER) == []


@pytest.mark.parametrize("name", ["margin", "settle"])
@pytest.mark.parametrize("move, ok", [(0.25, True), (-0.25, True), (0.26, False),
                                      (-0.26, False)])
def test_a_move_just_past_the_bracket_fails(tmp_path, name, move, ok):
    cell = clocked_cell()
    con = cell.constraints[1]
    xs, ys = cell.table_index(con, "rise_constraint")
    key = (cells.table_key(con, "rise_constraint"), len(xs) - 1, len(ys) - 1)
    path = write(tmp_path, cell, rows_for(cell, moves={key: {name: move}}))
    problems = D.check(path, [cell], CORNER)
    if ok:
        assert problems == []
    else:
        [p] = problems
        assert f"{move:+.3f} ps with the {name} doubled" in p and key[0] in p


# ---- the lead rule

@pytest.mark.parametrize("second, ok", [(0.24, True), (0.26, False), (-0.24, True),
                                        (-0.26, False)])
def test_a_lead_whose_two_moves_differ_past_the_bracket_is_refused(tmp_path, second, ok):
    """The value moves 0.1 ps from L to 2L; the move from 2L to 4L differs from it by
    `second`."""
    cell = clocked_cell()
    con = cell.constraints[0]
    key = (cells.table_key(con, "rise_constraint"), 0, 0)
    v = -17.0
    rows = rows_for(cell, leads={key: {"2L": v + 0.1, "4L": v + 0.2 + second}})
    problems = D.check(write(tmp_path, cell, rows), [cell], CORNER)
    if ok:
        assert problems == []
    else:
        [p] = problems
        assert "the lead's doublings move it +0.100 and" in p and key[0] in p


def test_a_lead_that_is_not_the_shortest_is_refused(tmp_path):
    """Where the rule also holds at L/2 at every point of the template, L is too long;
    one point where it misses at L/2 is enough to keep L."""
    cell = clocked_cell()
    every = {(cells.table_key(con, t), i, j): {"L/2": -17.0 - i - j - 0.1}
             for con, t, i, j in D.points(cell)}
    [p] = D.check(write(tmp_path, cell, rows_for(cell, leads=every)), [cell], CORNER)
    assert f"holds at every point at {L * 0.5e9:g} ns" in p
    one = dict(list(every.items())[1:])
    assert D.check(write(tmp_path, cell, rows_for(cell, leads=one)), [cell], CORNER) == []


def test_a_cell_with_its_own_lead_is_judged_apart(tmp_path):
    """edfxtp_1 has its own flop-deck lead at tt: the template's L is checked over the
    other cells, and edfxtp_1's own L over its rows alone, each named by what it is."""
    dfx, edfx = clocked_cell(), clocked_cell(EDFX)
    own = ch.deck_timing(ch.FLOP_TEMPLATE, CORNER, EDFX).lead

    def every(cell, shift=-0.1):
        return {(cells.table_key(con, t), i, j): {"L/2": -17.0 - i - j + shift}
                for con, t, i, j in D.points(cell)}

    def report(dfx_leads, edfx_leads):
        rows = rows_for(dfx, leads=dfx_leads) + rows_for(edfx, leads=edfx_leads)
        scan = scan_rows_for(dfx, rows) + scan_rows_for(edfx, rows)
        kept = D.kept_rows(dfx, CORNER, scan) + D.kept_rows(edfx, CORNER, scan)
        return D.check(write(tmp_path, dfx, rows, scan, kept), [dfx, edfx], CORNER)

    one_dfx = dict(list(every(dfx).items())[1:])
    one_edfx = dict(list(every(edfx).items())[1:])
    assert report(one_dfx, one_edfx) == []
    [p] = report(one_dfx, every(edfx))
    assert f"constraint_flop.sp ({EDFX}): the lead rule holds at every point at " \
           f"{own * 0.5e9:g} ns, so {own * 1e9:g} ns" in p
    [p] = report(every(dfx), one_edfx)
    assert f"constraint_flop.sp: the lead rule holds at every point at {L * 0.5e9:g} ns" in p


def test_a_cells_own_deck_timing():
    """edfxtp_1 takes its own flop-deck timing where it has one, the template's at the
    corner elsewhere; the report's timing table gives both."""
    own = ch.deck_timing(ch.FLOP_TEMPLATE, CORNER, EDFX)
    assert own.lead == 2e-9 and ch.deck_timing(ch.FLOP_TEMPLATE, CORNER, CELL).lead == L
    assert ch.deck_timing(ch.FLOP_TEMPLATE, CORNER) == ch.deck_timing(
        ch.FLOP_TEMPLATE, CORNER, CELL)
    slow = "tt_n40C_1v40"
    assert ch.deck_timing(ch.FLOP_TEMPLATE, slow, EDFX) == ch.DECK_TIMING[ch.FLOP_TEMPLATE]
    assert ch.deck_timing(ch.LATCH_TEMPLATE, CORNER, EDFX) == ch.deck_timing(
        ch.LATCH_TEMPLATE, CORNER)
    assert f"| constraint_flop.sp ({EDFX}) | 2 | 1.5 | 1.5 | 1e-15 | 0.5 |" in D.times_table(CORNER)
    assert not any(EDFX in line for line in D.times_table(slow))


@pytest.mark.parametrize("values, ok", [([0.0, 0.5, 0.76], True), ([0.0, 0.5, 0.74], False),
                                        ([0.0, 0.5, 1.24], True), ([0.0, 0.5, 1.26], False)])
def test_the_lead_rule_on_three_values(values, ok):
    """Moves of 0.5 then 0.26 or 0.74 ps differ by 0.24 ps; 0.24 or 0.76 by 0.26."""
    assert D.lead_rule(values) == ok


# ---- the held scan and the envelope

@pytest.mark.parametrize("excess, joins", [(0.26, True), (0.24, False)])
def test_a_held_value_over_the_envelope_joins_past_the_bracket(excess, joins):
    pts = [{"clocked": 10.0, "idle": 7.0, "held 10ns": 10.0 + excess},
           {"clocked": 20.0, "idle": 17.0, "held 10ns": 19.0}]
    joined, left = D.join(pts)
    assert joined == (["clocked", "held 10ns"] if joins else ["clocked"])
    if not joins:
        assert left["held 10ns"] == pytest.approx(excess)


@pytest.mark.parametrize("order", [0, 1])
def test_two_unequal_histories_give_the_same_envelope_in_both_orders(order):
    """idle exceeds the clocked value by 2 ps at the first point and the held age by 1 ps
    at the second; each joins, the idle start first, whichever is named first."""
    a = {"clocked": 10.0, "idle": 12.0, "held 1us": 10.5}
    b = {"clocked": 20.0, "idle": 19.0, "held 1us": 21.0}
    names = ["idle", "held 1us"] if order else ["held 1us", "idle"]
    pts = [{"clocked": p["clocked"], **{n: p[n] for n in names}} for p in (a, b)]
    joined, _ = D.join(pts)
    assert joined == ["clocked", "idle", "held 1us"]
    joined, _ = D.join(list(reversed(pts)))
    assert joined == ["clocked", "idle", "held 1us"]


def test_a_larger_history_joins_first_and_may_leave_the_other_out():
    """The held age is 2 ps over, the idle start 1.9: once the held age joins, the idle
    start is within the bracket of the envelope and stays out."""
    joined, left = D.join([{"clocked": 0.0, "held 1us": 2.0, "idle": 1.9}])
    assert joined == ["clocked", "held 1us"] and left == {"idle": pytest.approx(-0.1)}


@pytest.mark.parametrize("values, peak", [
    ([364.72, 365.84, 366.36, 366.72, 366.66, 364.35, 359.30], "inside"),
    ([92.61, 92.96, 92.95, 92.94, 92.90, 92.66, 92.14], "inside"),
    ([-30.0, -30.1, -30.2, -30.3, -30.4, -30.5, -30.5], None),    # the clocked end
    ([121.0, 121.1, 121.2, 121.3, 121.4, 121.5, 121.6], None),    # the longest end
])
def test_a_peak_inside_the_scan_and_at_its_ends(values, peak):
    held = {D.rounded_age(1e-9 * 10 ** k): v for k, v in enumerate(values[1:], 1)}
    age = D.peak_age(1e-9, values[0], held)
    if peak is None:
        assert age is None
        return
    ages = [1e-9] + sorted(held)
    m = max(range(len(values)), key=lambda k: values[k])
    assert ages[m - 1] < age < ages[m + 1]
    assert age == D.rounded_age(age)


def test_the_peak_of_a_parabola_where_it_is_known():
    """y = -(x - log10(3e-7))^2 through 1e-7, 1e-6 and 1e-5: the peak is at 300 ns."""
    import math
    f = lambda a: -(math.log10(a) - math.log10(3e-7)) ** 2
    held = {a: f(a) for a in (1e-8, 1e-7, 1e-6, 1e-5)}
    assert D.peak_age(1e-9, f(1e-9), held) == pytest.approx(3e-7, rel=1e-3)


@pytest.mark.parametrize("tail, ok", [(0.25, True), (-0.25, True), (0.26, False),
                                      (-0.26, False)])
def test_a_carry_that_never_reaches_the_idle_start_fails_by_name(tmp_path, tail, ok):
    cell = clocked_cell()
    rows = rows_for(cell)
    key = first_fall(cell)
    scan = scan_rows_for(cell, rows, held={key: {L * 1e6: -3.0 + tail}})
    problems = D.check(write(tmp_path, cell, rows, scan), [cell], CORNER)
    if ok:
        assert problems == []
    else:
        [p] = problems
        assert "never reaches the idle start" in p and f"is {tail:+.3f} ps from it" in p
        assert key[0] in p and D.age_name(D.rounded_age(L * 1e6)) in p


@pytest.mark.parametrize("move, ok", [(0.25, True), (0.26, False), (-0.26, False)])
def test_gmin_divided_by_ten_moving_a_value_past_the_bracket_fails(tmp_path, move, ok):
    cell = clocked_cell()
    rows = rows_for(cell)
    scan = scan_rows_for(cell, rows, gmin={first_fall(cell): move})
    problems = D.check(write(tmp_path, cell, rows, scan), [cell], CORNER)
    if ok:
        assert problems == []
    else:
        [p] = problems
        assert f"gmin / 10 moves the idle value {move:+.3f} ps" in p


def test_a_search_that_failed_with_gmin_divided_by_ten_is_its_points_miss(tmp_path):
    """A failed gmin / 10 search is written as such, with its reason, reads back as a
    miss of that point alone, and is never a pass or a zero."""
    cell = clocked_cell()
    rows = rows_for(cell)
    scan = scan_rows_for(cell, rows)
    why = "offset 3016.667 ps: Q is 0 before the measured edge"
    scan[0] = dataclasses.replace(scan[0], gmin_move_ps=math.nan, gmin_why=why)
    path = write(tmp_path, cell, rows, scan)
    text = path.read_text()
    assert " | failed (idle) | no |" in text and f"failed: {why}" in text
    assert "gmin / 10 moves a value by at most +0.010 ps" in text
    [p] = D.check(path, [cell], CORNER)
    assert "with gmin / 10 the search of the idle value failed" in p
    assert scan[0].table in p
    # a row that says it holds with a failed search is garbled
    path.write_text(text.replace(" | failed (idle) | no |", " | failed (idle) | yes |"))
    with pytest.raises(D.DeckTimingError):
        D.check(path, [cell], CORNER)


def test_search_points_writes_a_failed_point_and_runs_the_others(monkeypatch):
    """With failures, a point whose search fails is written there by index and the
    others run again without it; an error that names no point still stops."""
    ctx = ch.Context(cells.load(CELL), kit.Corner.parse(CORNER),
                     kit.header(kit.Corner.parse(CORNER)), Runner(1, progress=False))
    con = ctx.cell.constraints[0]
    pts = [(con, "rise_constraint", 0.01, 0.01, None), (con, "fall_constraint", 0.01, 0.01,
                                                        None)]
    calls = []

    def fake(ctx, runner, entries, waves, start, bare=False, progress=None):
        calls.append(sorted(entries))
        if 1 in entries:
            raise ch.CharacterizationError(entries[1].cases[0].where, "Q did not store")
        return {k: f"search {k}" for k in entries}

    monkeypatch.setattr(ch, "run_searches", fake)
    failures = {}
    assert ch.search_points(ctx, pts, failures=failures) == ["search 0", None]
    assert failures == {1: "Q did not store"} and calls == [[0, 1], [0]]
    with pytest.raises(ch.CharacterizationError):
        ch.search_points(ctx, pts)

    def elsewhere(ctx, runner, entries, waves, start, bare=False, progress=None):
        raise ch.CharacterizationError(ch.Where("nokit", CORNER, "arc", "point"), "lost")

    monkeypatch.setattr(ch, "run_searches", elsewhere)
    with pytest.raises(ch.CharacterizationError, match="lost"):
        ch.search_points(ctx, pts, failures={})


def test_a_description_that_lacks_a_joined_history_fails(tmp_path):
    """A held age 0.5 ps over the clocked value joins dfxtp_1's table, which keeps the
    clocked history alone."""
    cell = clocked_cell()
    rows = rows_for(cell)
    key = first_fall(cell)
    scan = scan_rows_for(cell, rows, held={key: {L * 100: 0.5}})
    [p] = D.check(write(tmp_path, cell, rows, scan), [cell], CORNER)
    assert f"the rule joins clocked, held (held {D.age_name(L * 100)})" in p
    assert "the description keeps clocked" in p and key[0] in p


def with_held(cell_name, table, ages):
    """The description with a held history on its first constraint's table, at ages
    {corner: age name}."""
    cell = clocked_cell(cell_name)
    con = cell.constraints[0]
    hs = dict(con.table_histories)
    hs[table] = ["clocked", "held"]
    ages = {table: {k: D.age_of(v) for k, v in ages.items()}}
    cell.constraints[0] = dataclasses.replace(con, table_histories=hs, held_age=ages)
    return cell


def test_a_description_that_keeps_the_joined_held_age_passes(tmp_path):
    cell = with_held(CELL, "fall_constraint", {CORNER: D.age_name(L * 100)})
    rows = rows_for(cell)
    scan = scan_rows_for(cell, rows, held={first_fall(cell): {L * 100: 0.5}})
    assert D.check(write(tmp_path, cell, rows, scan), [cell], CORNER) == []
    other = with_held(CELL, "fall_constraint", {CORNER: D.age_name(L * 1000)})
    [p] = D.check(write(tmp_path, cell, rows, scan), [other], CORNER)
    assert "was run with" not in p and f"(held {D.age_name(L * 1000)})" in p


def test_a_description_with_a_held_age_at_another_corner_only_fails(tmp_path):
    cell = with_held(CELL, "fall_constraint", {"tt_n40C_1v40": "1us"})
    rows = rows_for(cell)
    scan = scan_rows_for(cell, rows, held={first_fall(cell): {L * 100: 0.5}})
    [p] = D.check(write(tmp_path, cell, rows, scan), [cell], CORNER)
    assert "the rule joins clocked, held" in p


# ---- a report missing or garbled

def test_a_table_missing_from_the_report_fails(tmp_path):
    cell = clocked_cell()
    key = cells.table_key(cell.constraints[0], "fall_constraint")
    scan = scan_rows_for(cell, rows_for(cell))
    rows = [r for r in rows_for(cell) if r.table != key]
    problems = D.check(write(tmp_path, cell, rows, scan), [cell], CORNER)
    assert sum(f"no row for {CELL} {key}" in p for p in problems) == 2


def test_a_point_missing_or_standing_twice_fails(tmp_path):
    cell = clocked_cell()
    rows = rows_for(cell)
    scan = scan_rows_for(cell, rows)
    [p] = D.check(write(tmp_path, cell, rows[:3] + rows[4:], scan), [cell], CORNER)
    assert p.startswith(f"{tmp_path}") and "no row for" in p
    [p] = D.check(write(tmp_path, cell, rows + rows[:1], scan), [cell], CORNER)
    assert "stands twice" in p
    [p] = D.check(write(tmp_path, cell, rows, scan[1:]), [cell], CORNER)
    assert "no scan row for" in p
    kept = D.kept_rows(cell, CORNER, scan)
    [p] = D.check(write(tmp_path, cell, rows, scan, kept[1:]), [cell], CORNER)
    assert "no kept row for" in p


def test_a_scan_row_with_another_clocked_value_fails(tmp_path):
    cell = clocked_cell()
    rows = rows_for(cell)
    scan = scan_rows_for(cell, rows)
    scan[2].clocked_ps += 1.0
    problems = D.check(write(tmp_path, cell, rows, scan), [cell], CORNER)
    assert any("the scan gives the clocked value" in p for p in problems)


@pytest.mark.parametrize("old, new", [
    ("| -0.100 |", "| 0.1ps |"),          # a word in a number's place
    ("| -0.100 |", "|"),                  # a cell short
    ("| no | yes |", "| no | maybe |"),   # no verdict
    ("| -0.100 | +0.000 | no | yes |", "| -0.100 | +0.000 | yes | yes |"),  # contradicted
    ("10ns: ", "10 ns: "),                # an age that does not parse
    ("| +0.010 (idle) |", "| +0.010 |"),  # a gmin move without where
    ("| clocked | 10ns |", "| clocked, dc | 10ns |"),    # no list of histories
    ("| clocked | 10ns | clocked | yes |", "| clocked | 10ns | clocked | no |"),
])
def test_a_garbled_line_fails(tmp_path, old, new):
    cell = clocked_cell()
    path = write(tmp_path, cell)
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(D.DeckTimingError, match=r":\d+: "):
        D.check(path, [cell], CORNER)


@pytest.mark.parametrize("damage", ["first line", "run", "rows", "file"])
def test_a_report_without_its_parts_fails(tmp_path, damage):
    cell = clocked_cell()
    path = write(tmp_path, cell)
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
    cell = clocked_cell()
    path = write(tmp_path, cell)
    lead = L * 1e9
    path.write_text(path.read_text().replace(f"| constraint_flop.sp | {lead:g} |",
                                             f"| constraint_flop.sp | {lead / 2:g} |"))
    [p] = D.check(path, [cell], CORNER)
    assert "other deck timing" in p


def test_another_state_setting_pulse_than_the_products_fails(tmp_path):
    """The flop deck's CLK pulse is a deck time: a report made with another fails, and a
    report without the pulse column is garbled."""
    cell = clocked_cell()
    path = write(tmp_path, cell)
    text = path.read_text()
    row = [x for x in text.splitlines() if x.startswith("| constraint_flop.sp |")][0]
    assert row.endswith(" | 1e-15 | 0.5 |")
    path.write_text(text.replace(row, row.replace(" | 0.5 |", " | 1 |")))
    [p] = D.check(path, [cell], CORNER)
    assert "other deck timing" in p
    path.write_text(text.replace(" | CLK pulse (ns) |", " |").replace(
        "|---|---:|---:|---:|---:|---:|", "|---|---:|---:|---:|---:|"))
    with pytest.raises(D.DeckTimingError):
        D.check(path, [cell], CORNER)


def test_the_slowest_corners_timing_table_gives_its_pulse():
    rows = D.times_table("tt_n40C_1v40")
    assert "| constraint_flop.sp | 4 | 3 | 6 | 1e-15 | 1.5 |" in rows
    assert "| constraint_latch.sp | 0.3 | 3 | 12 | default | - |" in rows


def test_a_report_of_another_corner_fails(tmp_path):
    cell = clocked_cell()
    problems = D.check(write(tmp_path, cell), [cell], "tt_n40C_1v40")
    assert any("made at tt_025C_1v80, not tt_n40C_1v40" in p for p in problems)


def test_perturbing_a_deck_parameter():
    t = ch.DeckTiming(1e-9, 1.5e-9, 2e-9)
    assert t.gmin == ch.GMIN
    assert t.perturbed("lead") == ch.DeckTiming(2e-9, 1.5e-9, 2e-9)
    assert t.perturbed("margin") == ch.DeckTiming(1e-9, 3e-9, 2e-9)
    assert t.perturbed("settle") == ch.DeckTiming(1e-9, 1.5e-9, 4e-9)
    assert t.perturbed("gmin").gmin == pytest.approx(ch.GMIN / 10)
    with pytest.raises(ValueError, match="no deck time"):
        t.perturbed("step")


# ---- the committed reports

def library_cells():
    lib = parse(TT_LIB.read_text(), str(TT_LIB))
    return sorted(g.args[0].strip('"') for g in lib.groups("cell"))


def committed_problems(descs, corner):
    """Why the committed report of a corner does not hold for descs; a report that is
    missing or cannot be read is a problem too, never a pass."""
    try:
        return D.check(ROOT / "reports" / f"deck-timing-{corner}.md", descs, corner)
    except D.DeckTimingError as e:
        return [str(e)]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_report_for_every_cell_of_the_library(corner):
    """Every rule holds at the corner for the library's cells, or the miss is listed."""
    descs = [cells.load(c) for c in library_cells()]
    assert len(descs) >= 3
    problems = committed_problems(descs, corner)
    listed_miss(not problems, f"terse:miss:deck_timing_{corner}", "; ".join(problems))


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_report_for_the_described_cells_outside_the_library(corner):
    """A cell is described before it joins the library; the reports cover it too, and
    where a rule does not hold for it the miss is listed."""
    for name in sorted(set(cells.known_cells()) - set(library_cells())):
        problems = committed_problems([cells.load(name)], corner)
        short = name.removeprefix("sky130_fd_sc_hd__")
        listed_miss(not problems, f"terse:miss:deck_timing_{short}_{corner}",
                    "; ".join(problems))


def test_a_history_that_joins_at_one_corner_is_kept_at_every_corner():
    paths = [ROOT / "reports" / f"deck-timing-{c}.md" for c in CORNERS]
    descs = [cells.load(c) for c in cells.known_cells()]
    missing = [str(p.relative_to(ROOT)) for p in paths if not p.is_file()]
    union = D.joined_union([p for p in paths if p.is_file()], descs)
    assert union
    wrong = [f"{', '.join(missing)} not made, so the union is not complete"] if missing else []
    for d in descs:
        for con in d.constraints:
            for table in con.criteria:
                key = (d.name, cells.table_key(con, table))
                if key in union and set(con.histories_of(table)) != union[key]:
                    wrong.append(f"{key[1]} of {d.name} keeps {con.histories_of(table)}, "
                                 f"the three corners join {sorted(union[key])}")
    listed_miss(not wrong, "terse:miss:deck_timing_histories_union", "; ".join(wrong))


# ---- the envelope's second simulation

def second_case(tmp_path, second="ok"):
    """dfxtp_1 keeping a held age 100 L, 1 ps over the clocked value at its first fall
    point, and the report's second simulation there: ok, None, or one whose envelope or
    ratios are given."""
    cell = with_held(CELL, "fall_constraint", {CORNER: D.age_name(L * 100)})
    rows = rows_for(cell)
    scan = scan_rows_for(cell, rows, held={first_fall(cell): {L * 100: 1.0}})
    kept = D.kept_rows(cell, CORNER, scan)
    r = scan[D.scan_points(cell).index(next(p for p in D.scan_points(cell)
                                            if p[1] == "fall_constraint"))]
    row = D.SecondRow(CELL, r.table, r.index_1, r.index_2, r.clocked_ps, r.clocked_ps + 1.0,
                      D.rounded_age(L * 100), 1.049, 1.051, "0123456789abcdef")
    if isinstance(second, dict):
        row = dataclasses.replace(row, **second)
    path = tmp_path / "r.md"
    path.write_text(D.render("20261222T000000Z-00000000", CORNER, "extracted", rows, 100,
                             60.0, scan_rows=scan, kept=kept,
                             second=None if second is None else row))
    return cell, path


def test_the_second_simulation_at_the_envelope_passes(tmp_path):
    cell, path = second_case(tmp_path)
    assert D.check(path, [cell], CORNER) == []
    assert D.read_second(path).envelope_ps == pytest.approx(-17.0 + 1.0)


def test_a_second_simulation_missing_where_the_envelope_needs_one_fails(tmp_path):
    cell, path = second_case(tmp_path, None)
    [p] = D.check(path, [cell], CORNER)
    assert "no second simulation of the envelope" in p


@pytest.mark.parametrize("change, says", [
    ({"envelope_ps": -16.5}, "the scan's envelope is -16.000 ps"),
    ({"safe": 1.0505}, "misses"),
    ({"short": 1.0495}, "misses"),
])
def test_a_second_simulation_that_disagrees_or_misses_fails(tmp_path, change, says):
    cell, path = second_case(tmp_path, change)
    [p] = D.check(path, [cell], CORNER)
    assert says in p


def test_a_garbled_second_simulation_fails(tmp_path):
    cell, path = second_case(tmp_path)
    path.write_text(path.read_text().replace("| 0123456789abcdef |", "| 0123 |"))
    with pytest.raises(D.DeckTimingError, match=r":\d+: "):
        D.check(path, [cell], CORNER)


def test_a_tie_goes_to_the_idle_start_then_the_youngest_held_age():
    """edfxtp_1's hold of rising DE under "!D&Q" reaches the idle start by 1 s: the two
    give the same excess, and the idle start joins, which needs no carry."""
    pts = [{"clocked": -274.519, "held 1s": -270.662, "idle": -270.662, "held 100ms": -272.0}]
    assert D.join(pts)[0] == ["clocked", "idle"]
    pts = [{"clocked": 0.0, "held 1ms": 1.0, "held 10us": 1.0, "idle": -3.0}]
    assert D.join(pts)[0] == ["clocked", "held 10us"]
