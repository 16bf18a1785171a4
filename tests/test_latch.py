"""The latch: its description, its constraint cases, D->Q measurement and Liberty groups."""

import numpy as np
import pytest

from terse import cells, characterize as ch, kit
from terse.cells import CellError, from_text
from terse.measure.outcome import CAPTURED, FAILED, HELD
from terse.spice.ngspice import Runner

CELL = "sky130_fd_sc_hd__dlxtp_1"
PS = 1e-12
NS = 1e-9
VDD = 1.8


# ---- description

def test_description_loads_as_a_latch():
    c = cells.load(CELL)
    assert c.family == "latch" and c.clock == "GATE" and c.data == "D"
    assert c.storage == {"names": ["IQ", "IQ_N"], "data_in": "D", "enable": "GATE"}
    kinds = {(a["related_pin"], a["timing_type"]): a for a in c.arcs}
    assert kinds[("GATE", "rising_edge")]["timing_sense"] == "non_unate"
    assert kinds[("D", "combinational")]["timing_sense"] == "positive_unate"
    assert kinds[("D", "combinational")]["when"] == "GATE"
    criteria = {con.timing_type: con.criteria for con in c.constraints}
    assert criteria == {
        "setup_falling": {"rise_constraint": "pushout", "fall_constraint": "pushout"},
        "hold_falling": {"rise_constraint": "glitch", "fall_constraint": "glitch"},
    }
    assert all(con.related_pin == "GATE" for con in c.constraints)


LATCH = """
cell = "x"
family = "FAMILY"
clock = "GATE"
data = "D"
output = "Q"
STORAGE
[pins.D]
direction = "input"
[pins.GATE]
direction = "input"
[pins.Q]
direction = "output"
"""


@pytest.mark.parametrize("family,storage", [
    ("latch", '[ff]\nnames = ["IQ", "IQ_N"]'),
    ("flop", '[latch]\nnames = ["IQ", "IQ_N"]'),
    ("flop", '[ff]\nnames = ["IQ", "IQ_N"]\n[latch]\nnames = ["IQ", "IQ_N"]'),
    ("pulse", '[latch]\nnames = ["IQ", "IQ_N"]'),
    ("latch", ""),
])
def test_family_and_storage_must_agree(family, storage):
    with pytest.raises(CellError, match="a flop has \\[ff\\], a latch \\[latch\\]"):
        from_text(LATCH.replace("FAMILY", family).replace("STORAGE", storage))


def test_latch_description_with_its_storage_loads():
    c = from_text(LATCH.replace("FAMILY", "latch").replace(
        "STORAGE", '[latch]\nnames = ["IQ", "IQ_N"]\ndata_in = "D"\nenable = "GATE"'))
    assert c.storage["enable"] == "GATE"


# ---- constraint cases against the closing edge

@pytest.mark.parametrize("timing_type,table,criterion", [
    ("setup_falling", "rise_constraint", "glitch"),
    ("setup_falling", "fall_constraint", "glitch"),
    ("hold_falling", "rise_constraint", "pushout"),
    ("hold_falling", "fall_constraint", "pushout"),
])
def test_latch_case_refuses_the_other_criterion(timing_type, table, criterion):
    with pytest.raises(ch.MeasurementError, match="does not fit"):
        ch.ConstraintCase(timing_type, table, 10 * PS, 10 * PS, criterion=criterion)


def test_latch_cases_use_the_latch_deck_and_levels():
    setup = ch.ConstraintCase("setup_falling", "rise_constraint", 10 * PS, 10 * PS)
    hold = ch.ConstraintCase("hold_falling", "fall_constraint", 10 * PS, 10 * PS,
                             criterion="glitch")
    assert setup.latch and hold.latch
    assert setup.template == hold.template == "constraint_latch.sp"
    assert (setup.sign, setup.q_before, setup.q_after) == (+1, 0, 1)
    assert (hold.sign, hold.levels, hold.q_before, hold.q_after) == (-1, (1, 1, 0), 1, 1)
    assert not ch.ConstraintCase("hold_rising", "rise_constraint", 10 * PS, 10 * PS).latch


@pytest.mark.parametrize("offset", [-300 * PS, 300 * PS])
def test_window_starts_at_the_earlier_edge(offset):
    """A negative hold moves D before the closing edge: the window opens with D's ramp.
    A positive one opens it with GATE's."""
    case = ch.ConstraintCase("hold_falling", "rise_constraint", 40 * PS, 100 * PS,
                             criterion="glitch")
    t2, td, _ = case.timing(offset)
    d_start = td - 50 * PS
    assert case.window_start(offset) == pytest.approx(min(t2, d_start))
    assert case.window_start(offset) == pytest.approx(d_start if offset < 0 else t2)
    flop = ch.ConstraintCase("hold_rising", "rise_constraint", 40 * PS, 100 * PS)
    assert flop.window_start(offset) == flop.timing(offset)[0]


# ---- measurement on drawn waveforms

def ramp(t, start, width, v0, v1):
    return v0 + (v1 - v0) * np.clip((t - start) / width, 0.0, 1.0)


@pytest.fixture(scope="module")
def runner():
    corner = kit.Corner.parse("tt_025C_1v80")
    cell = cells.load(CELL)
    ctx = ch.Context(cell, corner, kit.header(corner), Runner(jobs=1, progress=False))
    return ch.constraint_runner(ctx)


def test_setup_delay_is_taken_from_d_not_from_gate(runner):
    """Q rises 300 ps after D's 50 % point and 250 ps after GATE's: the measured delay
    is D->Q, which a delay from the closing edge would miss by 50 ps."""
    case = ch.ConstraintCase("setup_falling", "rise_constraint", 20 * PS, 20 * PS)
    offset = 50 * PS
    t2, td, tstop = case.timing(offset)
    t = np.linspace(0.0, tstop, 20001)
    v = {"time": t,
         "v(gate)": ramp(t, t2, 20 * PS, VDD, 0.0),
         "v(d)": ramp(t, td - 10 * PS, 20 * PS, 0.0, VDD),
         "v(q)": ramp(t, td + 300 * PS - 10 * PS, 20 * PS, 0.0, VDD)}
    outcome, delay = runner.measure(case, offset, v, "drawn")
    assert outcome == CAPTURED
    assert delay == pytest.approx(300 * PS, abs=0.5 * PS)


def test_setup_fails_when_q_keeps_the_old_value(runner):
    case = ch.ConstraintCase("setup_falling", "fall_constraint", 20 * PS, 20 * PS)
    t2, td, tstop = case.timing(-100 * PS)
    t = np.linspace(0.0, tstop, 2001)
    v = {"time": t, "v(gate)": ramp(t, t2, 20 * PS, VDD, 0.0),
         "v(d)": ramp(t, td - 10 * PS, 20 * PS, VDD, 0.0), "v(q)": np.full_like(t, VDD)}
    assert runner.measure(case, -100 * PS, v, "drawn") == (FAILED, None)


def test_hold_counts_a_dip_that_starts_before_the_closing_edge(runner):
    """With D moving 200 ps before GATE closes, Q dips by 0.5 V before GATE's ramp
    starts and recovers: the excursion is counted from D's edge on."""
    case = ch.ConstraintCase("hold_falling", "fall_constraint", 20 * PS, 20 * PS,
                             criterion="glitch")
    offset = -200 * PS
    t2, td, tstop = case.timing(offset)
    # the dip's apex is a sample, whatever the deck's settle time makes tstop
    t = np.union1d(np.linspace(0.0, tstop, 20001), [td + 60 * PS])
    dip = 0.5 * np.clip(1 - np.abs(t - (td + 60 * PS)) / (40 * PS), 0.0, None)
    v = {"time": t, "v(gate)": ramp(t, t2, 20 * PS, VDD, 0.0),
         "v(d)": ramp(t, td - 10 * PS, 20 * PS, VDD, 0.0), "v(q)": VDD - dip}
    assert td + 100 * PS < t2
    outcome, peak = runner.measure(case, offset, v, "drawn")
    assert outcome == HELD
    assert peak == pytest.approx(0.5, abs=1e-3)


def test_missing_d_vector_fails(runner):
    case = ch.ConstraintCase("setup_falling", "rise_constraint", 20 * PS, 20 * PS)
    t2, td, tstop = case.timing(50 * PS)
    t = np.linspace(0.0, tstop, 2001)
    v = {"time": t, "v(gate)": ramp(t, t2, 20 * PS, VDD, 0.0),
         "v(q)": ramp(t, td + 290 * PS, 20 * PS, 0.0, VDD)}
    with pytest.raises(KeyError):
        runner.measure(case, 50 * PS, v, "drawn")


def test_latch_analysis_probes_d_and_sets_no_level_before_the_edge(runner):
    case = ch.ConstraintCase("setup_falling", "rise_constraint", 20 * PS, 20 * PS)
    a = runner.analysis(case, 50 * PS)
    assert "v(d)" in a.probes
    assert "dbefore" not in dict(a.params)
    assert runner.circuit_for(case).text.startswith("* TERSE latch constraint deck")


# ---- arcs

def test_delay_deck_follows_the_family():
    assert ch.delay_template(cells.load(CELL)) == "delay_latch.sp"
    assert ch.delay_template(cells.load("sky130_fd_sc_hd__dfxtp_1")) == "delay_flop.sp"
    c = cells.load(CELL)
    c.family = "pulse"
    with pytest.raises(ch.MeasurementError, match="no delay deck for family 'pulse'"):
        ch.delay_template(c)


def test_data_arc_needs_a_latch_and_its_when(runner):
    ctx = runner.ctx
    arc = dict(next(a for a in ctx.cell.arcs if a["timing_type"] == "combinational"))
    arc["when"] = None
    with pytest.raises(ch.MeasurementError, match="when 'GATE'"):
        ch.data_tables(ctx, arc)
    flop = ch.Context(cells.load("sky130_fd_sc_hd__dfxtp_1"), ctx.corner, ctx.header,
                      ctx.runner)
    with pytest.raises(ch.MeasurementError, match="on a latch only"):
        ch.data_tables(flop, arc)


def test_writer_gives_dlxtp_1_its_groups():
    from terse.liberty import view
    from terse.liberty.ast import Group
    from terse.liberty.parse import parse
    from terse.liberty.write import write
    from terse.library import CellResult, arc_key, cell_group
    c = cells.load(CELL)
    res = CellResult(c)
    i1, i2 = (np.array(x) for x in c.grid_index("del_1_7_7"))
    for n, arc in enumerate(c.arcs):
        res.delays[arc_key(arc)] = {t: np.add.outer(i1, 2 * i2) + 0.1 * (n + 1)
                                    for t in ("cell_rise", "cell_fall", "rise_transition",
                                              "fall_transition")}
    for k, con in enumerate(c.constraints):
        res.constraints[cells.constraint_key(con)] = {
            t: np.full([len(axis) for axis in c.table_index(con, t)], 0.01 * (k + 1))
            for t in con.criteria}
    res.capacitance = {"D": (0.0018, 0.0017), "GATE": (0.0019, 0.0016)}
    cell = view.cell(parse(write(Group("library", ['"l"'], [cell_group(res, None)])), "w"),
                     c.name)
    latch = cell.group("latch")
    assert latch.attr("data_in") == '"D"' and latch.attr("enable") == '"GATE"'
    assert cell.group("ff") is None
    q = view.pin(cell, "Q")
    assert q.attr("function") == '"IQ"'
    [opening] = view.timings(q, "GATE", "rising_edge")
    [data] = view.timings(q, "D", "combinational")
    assert opening.timing_sense == "non_unate" and data.timing_sense == "positive_unate"
    assert data.group.attr("when") == '"GATE"' and data.group.attr("sdf_cond") == '"GATE"'
    assert opening.group.attr("when") is None
    assert view.table(data, "cell_rise").values[0][0] == pytest.approx(0.01 + 0.001 + 0.2)
    assert view.table(opening, "cell_rise").values[0][0] == pytest.approx(0.01 + 0.001 + 0.1)
    d = view.pin(cell, "D")
    for timing_type, value in (("setup_falling", 0.01), ("hold_falling", 0.02)):
        [t] = view.timings(d, "GATE", timing_type)
        assert [g.name for g in t.group.groups()] == ["rise_constraint", "fall_constraint"]
        assert view.table(t, "fall_constraint").values[0][0] == pytest.approx(value)
    assert view.pin(cell, "GATE").attr("clock") == '"true"'
    assert view.pin(cell, "D").attr("clock") is None


def test_rise_then_fall_on_drawn_edges(runner):
    """D rises at 1 ns and falls at 3 ns (50 % points); Q follows 300 and 200 ps later
    with 40 and 30 ps ramps.  Q low where it must be high names the table."""
    ctx = runner.ctx
    t = np.linspace(0.0, 5 * NS, 50001)
    d = ramp(t, 1 * NS - 10 * PS, 20 * PS, 0.0, VDD) - ramp(t, 3 * NS - 10 * PS, 20 * PS,
                                                             0.0, VDD)
    q = ramp(t, 1.3 * NS - 20 * PS, 40 * PS, 0.0, VDD) - ramp(t, 3.2 * NS - 15 * PS, 30 * PS,
                                                               0.0, VDD)
    here = ctx.where("D->Q combinational", "drawn")
    got = ch.rise_then_fall(ctx, here, "D->Q", t, d, q, 0.5 * NS, 2.5 * NS, 5 * NS, 2.5 * NS,
                            "fall")
    assert got["cell_rise"] == pytest.approx(300 * PS, abs=0.05 * PS)
    assert got["cell_fall"] == pytest.approx(200 * PS, abs=0.05 * PS)
    derate = ctx.th.slew_derate
    assert got["rise_transition"] == pytest.approx(0.6 * 40 * PS / derate, rel=1e-3)
    assert got["fall_transition"] == pytest.approx(0.6 * 30 * PS / derate, rel=1e-3)
    with pytest.raises(ch.CharacterizationError, match="D->Q cell_rise at drawn .*: Q is 0, "
                                                         "not 1"):
        ch.rise_then_fall(ctx, here, "D->Q", t, d, np.zeros_like(t), 0.5 * NS, 2.5 * NS,
                          5 * NS, 2.5 * NS, "fall")


def test_summary_names_the_delay_each_criterion_watches():
    c = cells.load(CELL)
    setup, hold = (next(k for k in c.constraints if k.timing_type == t)
                   for t in ("setup_falling", "hold_falling"))
    assert ch.watched(c, setup, "rise_constraint").startswith("pushout of D->Q, from D's")
    assert ch.watched(c, hold, "fall_constraint").startswith("glitch, Q's peak excursion")
    flop = cells.load("sky130_fd_sc_hd__dfxtp_1")
    assert ch.watched(flop, flop.constraints[0], "rise_constraint") == "pushout of CLK->Q"
    odd = cells.Constraint("D", "GATE", "setup_falling", "vio_3_3_1",
                           {"both_constraint": "pushout"})
    with pytest.raises(ch.MeasurementError, match="no stimulus"):
        ch.watched(c, odd, "both_constraint")


def test_hold_with_q_near_mid_rail_at_the_end_misses_the_criterion(runner):
    """Q leaves its rail after GATE closes and still hangs at mid-rail when the
    analysis ends: the glitch case fails, since its excursion is already over the
    limit.  The same end in a pushout case is no outcome."""
    case = ch.ConstraintCase("hold_falling", "fall_constraint", 20 * PS, 20 * PS,
                             criterion="glitch")
    t2, td, tstop = case.timing(20 * PS)
    t = np.linspace(0.0, tstop, 20001)
    v = {"time": t, "v(gate)": ramp(t, t2, 20 * PS, VDD, 0.0),
         "v(d)": ramp(t, td - 10 * PS, 20 * PS, VDD, 0.0),
         "v(q)": ramp(t, td + 200 * PS, 100 * PS, VDD, VDD / 2)}
    outcome, peak = runner.measure(case, 20 * PS, v, "drawn")
    assert outcome == FAILED and peak == pytest.approx(VDD / 2, abs=1e-3)
    push = ch.ConstraintCase("setup_falling", "fall_constraint", 20 * PS, 20 * PS)
    t2, td, tstop = push.timing(20 * PS)
    t = np.linspace(0.0, tstop, 20001)
    v = {"time": t, "v(gate)": ramp(t, t2, 20 * PS, VDD, 0.0),
         "v(d)": ramp(t, td - 10 * PS, 20 * PS, VDD, 0.0),
         "v(q)": ramp(t, td + 200 * PS, 100 * PS, VDD, VDD / 2)}
    with pytest.raises(ch.MeasurementError, match="mid-rail"):
        runner.measure(push, 20 * PS, v, "drawn")
