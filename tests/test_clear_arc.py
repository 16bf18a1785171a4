"""The slowest side state of an arc without `when`, and the cell description's side states."""

import numpy as np
import pytest

from terse import characterize as ch
from terse.cells import CellError, from_text

FAST = {"cell_fall": np.array([[0.10, 0.20], [0.30, 0.40]]),
        "fall_transition": np.array([[0.05, 0.06], [0.07, 0.08]])}
SLOW = {"cell_fall": np.array([[0.12, 0.19], [0.35, 0.41]]),
        "fall_transition": np.array([[0.04, 0.09], [0.07, 0.10]])}
WANT = {"cell_fall": np.array([[0.12, 0.20], [0.35, 0.41]]),
        "fall_transition": np.array([[0.05, 0.09], [0.07, 0.10]])}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_slowest_entry_by_entry_in_both_orders(order):
    states = dict(zip(order, (FAST, SLOW)))
    got = ch.slowest(states)
    for name, want in WANT.items():
        assert np.array_equal(got[name], want), name
    got = ch.slowest(dict(zip(order, (SLOW, FAST))))
    assert np.array_equal(got["cell_fall"], WANT["cell_fall"])


def test_slowest_of_nothing_or_garbled_fails():
    with pytest.raises(ch.MeasurementError, match="no side state"):
        ch.slowest({})
    with pytest.raises(ch.MeasurementError, match="has tables"):
        ch.slowest({"a": FAST, "b": {"cell_fall": SLOW["cell_fall"]}})
    bad = {"cell_fall": np.array([[0.1, np.nan], [0.3, 0.4]]),
           "fall_transition": FAST["fall_transition"]}
    with pytest.raises(ch.MeasurementError, match="not numbers"):
        ch.slowest({"a": FAST, "b": bad})


def test_summary_counts_the_slowest_and_the_lag():
    lines = ch.side_state_summary("RESET_B->Q:clear", {"!CLK": FAST, "CLK": SLOW})
    fall = next(line for line in lines if "cell_fall" in line)
    # SLOW is the slowest at three entries and lags 10 ps at the fourth; FAST the reverse
    assert "CLK slowest at 3 of 4, up to 10.0 ps faster" in fall
    assert "!CLK slowest at 1 of 4, up to 50.0 ps faster" in fall
    tied = ch.side_state_summary("a", {"x": FAST, "y": FAST})
    assert all("slowest at 4 of 4, up to 0.0 ps faster" in line for line in tied)


def test_state_label():
    assert ch.state_label({"D": 1, "CLK": 0}) == "!CLK&D"
    assert ch.state_label({}) == "-"


DESCRIPTION = """
cell = "x"
family = "flop"
clock = "CLK"
data = "D"
output = "Q"
side = {SIDE}
[ff]
names = ["IQ", "IQ_N"]
[pins.CLK]
direction = "input"
[pins.D]
direction = "input"
[pins.R]
direction = "input"
[pins.Q]
direction = "output"
[[arc]]
pin = "Q"
related_pin = "R"
timing_type = "clear"
template = "del_1_7_7"
side_states = [STATES]
[[constraint]]
pin = "R"
related_pin = "CLK"
timing_type = "removal_rising"
template = "vio_3_3_1"
side = CONSIDE
rise_constraint = "glitch"
"""


def _text(side="{R = 1}", states="{CLK = 0, D = 1}", conside="{D = 1}"):
    return (DESCRIPTION.replace("{SIDE}", side).replace("[STATES]", f"[{states}]")
            .replace("CONSIDE", conside))


def test_description_with_side_states_loads():
    c = from_text(_text())
    assert c.side == {"R": 1}
    assert c.arcs[0]["side_states"] == [{"CLK": 0, "D": 1}]
    assert c.constraints[0].side == {"D": 1}


@pytest.mark.parametrize("kwargs,says", [
    ({"states": "{CLK = 0, Q = 1}"}, "Q, which is no input pin"),
    ({"states": "{CLK = 2}"}, "not 0 or 1"),
    ({"side": "{NOPIN = 1}"}, "NOPIN, which is no input pin"),
    ({"conside": "{R = 1}"}, "holds its own pin"),
    ({"conside": "{D = -1}"}, "not 0 or 1"),
])
def test_garbled_side_levels_fail(kwargs, says):
    with pytest.raises(CellError, match=says):
        from_text(_text(**kwargs))


@pytest.mark.parametrize("timing_type,table,criterion", [
    ("removal_rising", "rise_constraint", "pushout"),
    ("recovery_rising", "rise_constraint", "glitch"),
    ("setup_rising", "rise_constraint", "glitch"),
    ("setup_rising", "rise_constraint", "pulse"),
    ("recovery_rising", "fall_constraint", "pushout"),
])
def test_case_refuses_a_criterion_or_table_that_does_not_fit(timing_type, table, criterion):
    with pytest.raises(ch.MeasurementError):
        ch.ConstraintCase(timing_type, table, 1e-11, 1e-11, criterion=criterion)


def test_writer_gives_dfrtp_4_its_groups():
    from terse import cells
    from terse.liberty import view
    from terse.liberty.ast import Group
    from terse.liberty.parse import parse
    from terse.liberty.write import write
    from terse.library import CellResult, arc_key, cell_group
    c = cells.load("sky130_fd_sc_hd__dfrtp_4")
    res = CellResult(c)
    i1, i2 = (np.array(x) for x in c.grid_index("del_1_7_7"))
    rising = np.add.outer(i1, 2 * i2) + 0.1
    for arc in c.arcs:
        names = ("cell_fall", "fall_transition") if arc["timing_type"] == "clear" else \
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
        res.delays[arc_key(arc)] = {n: rising for n in names}
    for con in c.constraints:
        res.constraints[cells.constraint_key(con)] = {
            t: np.full([len(axis) for axis in c.table_index(con, t)], -0.1)
            for t in con.criteria}
    res.capacitance = {p: (0.002, 0.003) for p in ("CLK", "D", "RESET_B")}
    cell = view.cell(parse(write(Group("library", ['"l"'], [cell_group(res, None)])), "w"),
                     c.name)
    assert cell.group("ff").attr("clear") == '"!RESET_B"'
    [clear] = view.timings(view.pin(cell, "Q"), "RESET_B", "clear")
    assert clear.timing_sense == "positive_unate"
    assert [g.name for g in clear.group.groups()] == ["cell_fall", "fall_transition"]
    reset = view.pin(cell, "RESET_B")
    for timing_type in ("recovery_rising", "removal_rising"):
        [t] = view.timings(reset, "CLK", timing_type)
        assert [g.name for g in t.group.groups()] == ["rise_constraint"]
        assert view.table(t, "rise_constraint").values[0][0] == -0.1
    assert len(view.timings(view.pin(cell, "D"), "CLK")) == 2


# ---- histories of an asynchronous pin's constraints

class _Found:
    def __init__(self, value, points=3):
        self.v = value
        self.points = [None] * points
        self.rounds = 2
        self.nominal = 1e-10
        self.name = f"search {value}"

    def value(self):
        return self.v


@pytest.mark.parametrize("order", [("clocked", "idle"), ("idle", "clocked")])
def test_worst_history_keeps_the_larger_value_in_both_orders(order):
    found = dict(zip(order, (_Found(212e-12), _Found(276e-12, 5))))
    w = ch.Worst(found)
    assert w.value() == 276e-12 and w.history == order[1]
    assert w.transients == 3 + 1 + 5 + 1
    w = ch.Worst(dict(zip(order, (_Found(-157e-12), _Found(-184e-12)))))
    assert w.value() == -157e-12 and w.history == order[0]


def test_history_summary_counts_the_winners():
    from terse import cells
    con = cells.Constraint("RESET_B", "CLK", "removal_rising", "vio_3_3_1",
                           {"rise_constraint": "glitch"}, histories=["clocked", "idle"])
    ss = [(("rise_constraint", 0, 0), ch.Worst({"clocked": _Found(212e-12),
                                               "idle": _Found(276e-12)})),
          (("rise_constraint", 0, 1), ch.Worst({"clocked": _Found(300e-12),
                                               "idle": _Found(290e-12)}))]
    [line] = ch.history_summary(con, ss)
    assert "clocked at 1 of 2, idle at 1 of 2" in line
    assert "differ by up to 64.0 ps" in line


@pytest.mark.parametrize("histories,says", [
    ('["clocked", "dc"]', "not a list of clocked and idle"),
    ("[]", "not a list of clocked and idle"),
    ('["idle", "idle"]', "not a list of clocked and idle"),
])
def test_garbled_histories_fail(histories, says):
    text = _text().replace('side = {D = 1}\nrise_constraint', f'side = {{D = 1}}\nhistories = {histories}\nrise_constraint')
    assert "histories" in text
    with pytest.raises(CellError, match=says):
        from_text(text)


def test_idle_history_for_a_flop_or_an_asynchronous_pin_not_a_latch():
    with pytest.raises(ch.MeasurementError, match="no history 'idle'"):
        ch.ConstraintCase("setup_falling", "rise_constraint", 1e-11, 1e-11, history="idle")
    case = ch.ConstraintCase("removal_rising", "rise_constraint", 1e-11, 1e-11,
                             criterion="glitch", history="idle")
    assert case.template == case.deck_file == "constraint_async.sp"
    case = ch.ConstraintCase("setup_rising", "rise_constraint", 1e-11, 1e-11, history="idle")
    assert case.template == "constraint_flop.sp"
    assert case.deck_file == "constraint_flop_idle.sp"
