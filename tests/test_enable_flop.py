"""The enable flop: its description, the cases its logic gives DE, and its Liberty groups."""

import numpy as np
import pytest

from terse import cells, characterize as ch, kit
from terse.cells import CellError, from_text
from terse.measure.outcome import HELD
from terse.spice.ngspice import Runner

CELL = "sky130_fd_sc_hd__edfxtp_1"
PS = 1e-12
VDD = 1.8

# what DE's edge must do in each case, and so its criterion
DE_CRITERIA = {
    ("setup_rising", "rise_constraint"): "pushout",   # enables the capture
    ("setup_rising", "fall_constraint"): "glitch",    # disables it, Q stands
    ("hold_rising", "rise_constraint"): "glitch",     # must not start a capture
    ("hold_rising", "fall_constraint"): "pushout",    # must not cut it short
}


def description(**change) -> str:
    """The cell's description text with one DE constraint's keys replaced."""
    text = cells.description_path(CELL).read_text()
    block = ('pin = "DE"\nrelated_pin = "CLK"\ntiming_type = "setup_rising"\n'
             'template = "vio_3_3_1"\nhistories = {rise_constraint = ["clocked", "held", "idle"], '
             'fall_constraint = ["clocked", "idle"]}\n'
             'held_age.rise_constraint = {tt_025C_1v80 = "1.07ms", tt_n40C_1v40 = "7.23ms", '
             'tt_125C_1v95 = "2us"}\n'
             'when = "D&!Q"\nsdf_cond = "D & !Q"\nside = {D = 1}\n'
             'first = {DE = 1, D = 0}\n')
    assert block in text
    new = block
    for key, value in change.items():
        lines = [line for line in new.splitlines() if not line.startswith(f"{key} =")]
        if value is not None:
            lines.append(f"{key} = {value}")
        new = "\n".join(lines) + "\n"
    return text.replace(block, new, 1)


def de_constraint(cell, timing_type, when):
    [con] = [c for c in cell.constraints
             if c.pin == "DE" and c.timing_type == timing_type and c.when == when]
    return con


# ---- description

def test_description_loads_as_an_enable_flop():
    c = cells.load(CELL)
    assert c.family == "flop" and c.side == {"DE": 1}
    assert c.storage["next_state"] == "(D&DE) | (IQ&!DE)"
    [arc] = c.arcs
    assert arc["related_pin"] == "CLK" and "when" not in arc
    keys = [cells.constraint_key(con) for con in c.constraints]
    assert keys == ["D setup_rising when DE", "D hold_rising when DE",
                    "DE setup_rising when D&!Q", "DE setup_rising when !D&Q",
                    "DE hold_rising when D&!Q", "DE hold_rising when !D&Q"]
    for con in c.constraints:
        assert con.sdf_cond and con.sdf_cond.replace(" ", "") == con.when


@pytest.mark.parametrize("when", ["D&!Q", "!D&Q"])
@pytest.mark.parametrize("timing_type, table", sorted(DE_CRITERIA))
def test_each_de_case_has_the_criterion_its_edge_asks_for(timing_type, table, when):
    c = cells.load(CELL)
    con = de_constraint(c, timing_type, when)
    assert con.criteria[table] == DE_CRITERIA[(timing_type, table)]
    first, dinit, q_before, q_after = ch.flop_case(c, con, table)
    assert dinit == 1 and first == {"D": 1 - con.side["D"]}
    assert q_before == 1 - con.side["D"]
    assert (q_after != q_before) == (con.criteria[table] == "pushout")


@pytest.mark.parametrize("timing_type, table", sorted(DE_CRITERIA))
def test_the_other_criterion_is_refused(timing_type, table):
    c = cells.load(CELL)
    con = de_constraint(c, timing_type, "D&!Q")
    other = {"pushout": "glitch", "glitch": "pushout"}[con.criteria[table]]
    con.criteria = {**con.criteria, table: other}
    with pytest.raises(ch.MeasurementError, match="does not fit"):
        ch.constraint_entry(_ctx(c), con, table, 0.01, 0.01)


def test_d_cases_hold_de_high_and_agree_with_the_plain_flop():
    c = cells.load(CELL)
    plain = cells.load("sky130_fd_sc_hd__dfxtp_1")
    for con, ref in zip([x for x in c.constraints if x.pin == "D"], plain.constraints,
                        strict=True):
        assert con.when == "DE" and con.timing_type == ref.timing_type
        for table in con.criteria:
            first, dinit, q_before, q_after = ch.flop_case(c, con, table)
            assert first == {}
            _, (want_dinit, _, _), want_before, want_after = ch.CASES[(con.timing_type, table)]
            assert (dinit, q_before, q_after) == (want_dinit, want_before, want_after)
            assert ch.flop_case(plain, ref, table) == (first, dinit, q_before, q_after)


def test_swapped_condition_is_refused():
    """D held at 0 under "D&!Q": the condition cannot hold when DE's edge is measured."""
    c = from_text(description(side="{D = 0}", first="{DE = 1, D = 1}"))
    con = de_constraint(c, "setup_rising", "D&!Q")
    with pytest.raises(ch.MeasurementError, match="does not hold"):
        ch.flop_case(c, con, "rise_constraint")


def test_first_edge_that_cannot_store_is_refused():
    """Without first, DE is low at the state-setting edge and Q keeps what it had."""
    c = from_text(description(first=None))
    con = de_constraint(c, "setup_rising", "D&!Q")
    with pytest.raises(ch.MeasurementError, match="keeps IQ"):
        ch.flop_case(c, con, "rise_constraint")


@pytest.mark.parametrize("change, message", [
    ({"sdf_cond": None}, "needs its sdf_cond"),
    ({"when": '"D&!QQ"'}, "QQ"),
    ({"when": '"D&(!Q"'}, "not closed"),
    ({"first": "{DE = 2}"}, "not 0 or 1"),
    ({"first": "{CLKX = 1}"}, "no input pin"),
])
def test_garbled_or_missing_condition_fails(change, message):
    with pytest.raises(CellError, match=message):
        from_text(description(**change))


def test_first_on_a_pin_the_case_does_not_hold_fails():
    c = from_text(description(first="{DE = 1, CLK = 1}"))
    con = de_constraint(c, "setup_rising", "D&!Q")
    with pytest.raises(ch.MeasurementError, match="does not hold"):
        ch.flop_case(c, con, "rise_constraint")


# ---- decks

def _ctx(c=None):
    corner = kit.Corner.parse("tt_025C_1v80")
    return ch.Context(c or cells.load(CELL), corner, kit.header(corner),
                      Runner(jobs=1, progress=False))


def test_held_pin_moves_to_its_level_after_the_state_setting_edge():
    ctx = _ctx()
    con = de_constraint(ctx.cell, "setup_rising", "!D&Q")
    cases = ch.constraint_entry(ctx, con, "rise_constraint", 0.01, 0.01).cases
    assert [c.history for c in cases] == ["clocked", "held 341us", "idle"]
    case = cases[0]
    text = ch.constraint_runner(ctx).circuit_for(case).text
    assert "VD D 0 pwl(0 1.8 {t1+700p} 1.8 {t1+700p+tfast} 0)" in text
    assert "VDE " not in text.split("VCLK")[0]
    assert case.levels == (1, 0, 1) and case.q == (1, 0)
    d_case = ch.constraint_entry(ctx, ctx.cell.constraints[0], "rise_constraint", 0.01,
                                 0.01).cases[0]
    assert "VDE DE 0 1.8" in ch.constraint_runner(ctx).circuit_for(d_case).text


@pytest.mark.parametrize("offset", [-300 * PS, 300 * PS])
def test_glitch_window_starts_at_the_earlier_edge(offset):
    """A hold of DE that is negative moves DE before CLK: the window opens with DE's
    ramp; a positive one opens it with CLK's.  A pushout case keeps CLK's."""
    case = ch.ConstraintCase("hold_rising", "rise_constraint", 40 * PS, 100 * PS,
                             criterion="glitch", dinit=1, q=(0, 0))
    t2, td, _ = case.timing(offset)
    assert case.window_start(offset) == pytest.approx(td - 50 * PS if offset < 0 else t2)
    push = ch.ConstraintCase("hold_rising", "fall_constraint", 40 * PS, 100 * PS,
                             dinit=1, q=(0, 1))
    assert push.window_start(offset) == t2


def test_glitch_counts_a_bump_before_the_clock_edge():
    """DE rises 300 ps before CLK and Q bumps by 0.4 V before CLK's ramp starts."""
    ctx = _ctx()
    runner = ch.constraint_runner(ctx)
    case = ch.ConstraintCase("hold_rising", "rise_constraint", 20 * PS, 20 * PS,
                             criterion="glitch", pin="DE", dinit=1, q=(0, 0))
    offset = -300 * PS
    t2, td, tstop = case.timing(offset)
    t = np.linspace(0.0, tstop, 200001)
    bump = 0.4 * np.clip(1 - np.abs(t - (td + 100 * PS)) / (50 * PS), 0.0, None)
    clk = VDD * np.clip((t - t2) / (20 * PS), 0.0, 1.0)
    assert td + 150 * PS < t2
    outcome, peak = runner.measure(case, offset, {"time": t, "v(clk)": clk, "v(q)": bump},
                                   "drawn")
    assert outcome == HELD and peak == pytest.approx(0.4, abs=1e-3)


# ---- Liberty

def test_writer_gives_each_condition_its_own_group():
    from terse.liberty import view
    from terse.liberty.ast import Group
    from terse.liberty.parse import parse
    from terse.liberty.write import write
    from terse.library import CellResult, arc_key, cell_group
    c = cells.load(CELL)
    res = CellResult(c)
    i1, i2 = (np.array(x) for x in c.grid_index("del_1_7_7"))
    res.delays[arc_key(c.arcs[0])] = {t: np.add.outer(i1, 2 * i2) for t in
                                      ("cell_rise", "cell_fall", "rise_transition",
                                       "fall_transition")}
    for k, con in enumerate(c.constraints):
        res.constraints[cells.constraint_key(con)] = {
            t: np.full([len(axis) for axis in c.table_index(con, t)], 0.01 * (k + 1))
            for t in con.criteria}
    res.capacitance = {"CLK": (0.0018, 0.0017), "D": (0.0019, 0.0016), "DE": (0.002, 0.002)}
    cell = view.cell(parse(write(Group("library", ['"l"'], [cell_group(res, None)])), "w"),
                     c.name)
    assert cell.group("ff").attr("next_state") == '"(D&DE) | (IQ&!DE)"'
    de = view.pin(cell, "DE")
    for timing_type, values in (("setup_rising", {"D&!Q": 0.03, "!D&Q": 0.04}),
                                ("hold_rising", {"D&!Q": 0.05, "!D&Q": 0.06})):
        groups = view.timings(de, "CLK", timing_type)
        assert sorted(t.when for t in groups) == sorted(values)
        for t in groups:
            assert t.group.attr("sdf_cond").replace(" ", "") == f'"{t.when}"'
            assert view.table(t, "rise_constraint").values[0][0] == pytest.approx(
                values[t.when])
    [d_setup] = view.timings(view.pin(cell, "D"), "CLK", "setup_rising")
    assert d_setup.when == "DE" and d_setup.group.attr("sdf_cond") == '"DE"'
    assert view.timings(view.pin(cell, "Q"), "CLK", "rising_edge")[0].when is None
