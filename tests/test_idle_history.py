"""A flop's idle history: the constraint deck that starts from the DC point with Q stored
by a .nodeset of the cell's state node (design review, R38)."""

import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from terse import cells, characterize as ch, kit
from terse.cells import CellError, from_text
from terse.measure import glitch
from terse.report import deck_timing as D
from terse.spice.ngspice import Runner
from terse.spice.raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
DFX = "sky130_fd_sc_hd__dfxtp_1"
EDFX = "sky130_fd_sc_hd__edfxtp_1"


def context(name, jobs=1):
    corner = kit.Corner.parse(CORNER)
    return ch.Context(cells.load(name), corner, kit.header(corner), Runner(jobs, progress=False))


def text_of(name):
    return cells.description_path(name).read_text()


# ---- the description

def test_an_idle_flop_constraint_without_a_state_node_fails():
    text = text_of(EDFX).replace('state_node = {name = "a_1591_413", q_high = 0}\n', "")
    with pytest.raises(CellError, match="needs the cell's state_node"):
        from_text(text)


@pytest.mark.parametrize("node", [
    '{name = "a_1591_413", q_high = 2}',      # no level
    '{name = "a_1591_413"}',                  # its level missing
    '{q_high = 0}',                           # its name missing
    '{name = "", q_high = 0}',                # an empty name
    '{name = "a_1591_413", q_high = 0, lead = 1}',   # a key of no meaning
])
def test_a_garbled_state_node_fails(node):
    text = text_of(EDFX).replace('{name = "a_1591_413", q_high = 0}', node)
    with pytest.raises(CellError, match="state_node needs name"):
        from_text(text)


def test_a_latch_takes_no_state_node():
    text = text_of("sky130_fd_sc_hd__dlxtp_1").replace(
        'output = "Q"\n', 'output = "Q"\nstate_node = {name = "a_1_1", q_high = 0}\n', 1)
    with pytest.raises(CellError, match="a latch starts its constraint decks"):
        from_text(text)


# ---- the deck

def idle_case(ctx, con, table, q_before=None):
    [case] = [c for c in ch.constraint_entry(ctx, con, table, 0.01, 0.01).cases
              if c.history == "idle"]
    return case


def dfx_idle(ctx, timing_type="setup_rising"):
    import dataclasses
    [con] = [c for c in ctx.cell.constraints if c.timing_type == timing_type]
    return dataclasses.replace(con, histories=["clocked", "idle"], table_histories={},
                               held_age={})


@pytest.mark.parametrize("table, stored", [("rise_constraint", 0), ("fall_constraint", 1)])
def test_the_idle_deck_starts_at_the_dc_point_with_q_stored(table, stored):
    """No CLK pulse, no pin moving before the measured edge, and the state node at the
    level that stores Q as the case starts (low while Q is high, for dfxtp_1)."""
    ctx = context(DFX)
    case = idle_case(ctx, dfx_idle(ctx), table)
    assert case.q_before == stored and case.deck_file == "constraint_flop_idle.sp"
    runner = ch.constraint_runner(ctx)
    text = runner.circuit_for(case).deck([runner.analysis(case, 100e-12)], ["x.raw"])
    level = 0 if stored else 1.8
    assert f".nodeset v(xdut.a_1059_315)={level:g}\n" in text
    assert "VCLK CLK 0 pwl(0 0 {t2} 0 {t2+sclk} {vdd})" in text
    assert "alterparam dinit" not in text and "t1+" not in text


def test_the_idle_deck_holds_side_pins_at_their_level_from_the_start():
    ctx = context(EDFX)
    con = [c for c in ctx.cell.constraints if c.pin == "DE" and c.when == "D&!Q"][0]
    runner = ch.constraint_runner(ctx)
    cases = ch.constraint_entry(ctx, con, "rise_constraint", 0.01, 0.01).cases
    assert [c.history for c in cases] == ["clocked", "held 1.07ms", "idle"]
    clocked, idle = cases[0], cases[-1]
    assert "through the state-setting edge" in runner.circuit_for(clocked).text
    text = runner.circuit_for(idle).text
    assert "through the state-setting edge" not in text and "VD D 0 1.8" in text


def test_a_state_node_that_is_no_node_of_the_netlist_fails():
    ctx = context(DFX)
    ctx.cell.state_node = {"name": "a_nokit_1", "q_high": 0}
    runner = ch.constraint_runner(ctx)
    with pytest.raises(ch.MeasurementError, match="a_nokit_1 is no node of its extracted"):
        runner.circuit_for(idle_case(ctx, dfx_idle(ctx), "rise_constraint"))


@pytest.mark.parametrize("q_high, stores", [(0, True), (1, False)])
def test_a_state_node_of_the_wrong_level_fails_on_q(q_high, stores):
    """With the node's level for Q high swapped, the DC point stores the other Q, and the
    analysis fails on Q before the measured edge rather than measuring anything."""
    ctx = context(DFX)
    ctx.cell.state_node = {"name": "a_1059_315", "q_high": q_high}
    runner = ch.constraint_runner(ctx)
    case = idle_case(ctx, dfx_idle(ctx), "rise_constraint")
    if stores:
        [x] = runner.nominal([case], ["idle nominal"])
        assert 250e-12 < x < 450e-12          # CLK->Q of dfxtp_1 at the grid's first point
    else:
        with pytest.raises(ch.CharacterizationError, match="did not store 0"):
            runner.nominal([case], ["idle nominal"])


# ---- a second simulation of a reported idle start

def _idle_sources(text, d_volts):
    """A clocked deck's text with the state-setting pulse and the early moves taken out:
    CLK low until the measured edge, DE at its level before its one edge, D held."""
    text = re.sub(r"VCLK CLK 0 pwl\(.*\n\+.*\n", "VCLK CLK 0 pwl(0 0 {t2} 0 {t2+sclk} {vdd})\n",
                  text)
    text = re.sub(r"VDE DE 0 pwl\(.*\n\+.*\n",
                  "VDE DE 0 pwl(0 {dbefore*vdd} {td-sdat/2} {dbefore*vdd} {td+sdat/2} "
                  "{dafter*vdd})\n", text)
    return re.sub(r"VD D 0 pwl\(.*\n", f"VD D 0 {d_volts:g}\n", text)


def _second_deck(ctx, case_clocked, offset, raw):
    """The idle start written from the clocked deck's text, apart from the product's idle
    template: the CLK pulse, the held pins' first levels and the data pin's first level
    taken out, and the state node set."""
    runner = ch.constraint_runner(ctx)
    text = runner.circuit_for(case_clocked).deck([runner.analysis(case_clocked, offset)],
                                                 [raw])
    text = _with_gmin(_idle_sources(text, 1.8))
    node = 1.8 * (1 - case_clocked.q_before)
    return text.replace(".options", f".nodeset v(xdut.a_1591_413)={node:g}\n.options", 1)


def _with_gmin(text):
    """The deck's text with the gmin that the product's idle and carry decks set."""
    assert ".options method=gear\n" in text
    return text.replace(".options method=gear\n", f".options method=gear gmin={ch.GMIN:g}\n", 1)


def test_second_simulation_of_edfxtp_1s_idle_start(tmp_path):
    """edfxtp_1's DE setup_rising when D&!Q fall_constraint at (0.01, 0.01), where DE's
    falling edge must leave Q low: the committed tt report's idle start, simulated again
    on a deck written another way (the clocked deck's text with its pulse and early
    moves taken out, at the same gmin): Q stands with DE's edge 0.5 ps earlier and
    moves by 10 % of the supply 0.5 ps later."""
    *_, scan_rows, _ = D.read(ROOT / "reports" / f"deck-timing-{CORNER}.md")
    table = "DE setup_rising when D&!Q fall_constraint"
    [r] = [r for r in scan_rows if r.cell == EDFX and r.table == table and r.index_1 == 0.01]
    ctx = context(EDFX)
    con = [c for c in ctx.cell.constraints if c.pin == "DE" and
           c.timing_type == "setup_rising" and c.when == "D&!Q"][0]
    clocked, _ = ch.constraint_entry(ctx, con, "fall_constraint", 0.01, 0.01).cases
    peaks = {}
    for name, offset in (("safe", r.idle_ps + 0.5), ("short", r.idle_ps - 0.5)):
        raw = tmp_path / f"{name}.raw"
        sp = tmp_path / f"{name}.sp"
        sp.write_text(_second_deck(ctx, clocked, offset * 1e-12, str(raw)))
        subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, check=True)
        v = read_raw(str(raw))
        start = clocked.window_start(offset * 1e-12)
        t, q = v["time"], v["v(q)"]
        assert q[np.searchsorted(t, start) - 1] < 0.18, f"{name}: Q is not low at the start"
        peaks[name] = float(np.max(np.abs(q[t >= start])))
    limit = glitch.limit(1.8)
    assert peaks["safe"] < limit <= peaks["short"], peaks


def test_the_library_header_names_the_cells_that_keep_two_histories():
    from terse import library
    assert library.flop_history_lines(["sky130_fd_sc_hd__dfrtp_4"], "tt_025C_1v80") == []
    lines = library.flop_history_lines([DFX, EDFX], "tt_025C_1v80")
    assert len(lines) == 4
    # edfxtp_1's other ten tables keep two histories, named in one line
    [idle] = [x for x in lines if x.startswith(f"Setup and hold of {EDFX} (D setup_rising")]
    assert DFX not in idle and "DE setup_rising when D&!Q rise_constraint" not in idle
    assert "2 histories: clocked (" in idle and "idle (from the DC point" in idle
    # edfxtp_1's two tables of rising DE's setup keep three, each with its own age
    three = [x for x in lines if x.startswith(f"Setup and hold of {EDFX} (DE setup_rising")]
    assert len(three) == 2 and all("3 histories: clocked (" in x for x in three)
    assert any("held 1.07ms (" in x for x in three) and any("held 341us (" in x for x in three)
    [held] = [x for x in lines if x.startswith(f"Setup and hold of {DFX} ")]
    # one table of dfxtp_1 keeps a held age, named with the table and the corner's age
    assert held.startswith(f"Setup and hold of {DFX} (D setup_rising rise_constraint) keep")
    assert "held 21.8ns (that state carried forward 21.8ns" in held
    [hot] = library.flop_history_lines([DFX], "tt_125C_1v95")
    assert "held 4.19ns (" in hot
    with pytest.raises(CellError, match="rise_constraint"):
        library.flop_history_lines([DFX], "tt_100C_1v80")


# ---- held histories: the clocked state carried forward in time

@pytest.mark.parametrize("seconds, name", [(1e-8, "held 10ns"), (1e-6, "held 1us"),
                                           (1e-3, "held 1ms"), (3.16227766e-9, "held 3.16ns"),
                                           (3.16227766e-4, "held 316us"), (10.0, "held 10s")])
def test_held_names_and_times(seconds, name):
    assert ch.held_name(seconds) == name
    assert ch.held_time(name) == pytest.approx(seconds, rel=2e-3)


@pytest.mark.parametrize("name", ["held 10 us", "held", "held -1ns", "kept 1us", "held 1 s",
                                  "held 1ks"])
def test_a_garbled_held_name_fails(name):
    with pytest.raises(ch.MeasurementError, match="no history"):
        ch.held_time(name)


def test_held_times_start_at_a_nanosecond():
    with pytest.raises(ValueError, match="start at 1 ns"):
        ch.held_name(1e-10)


def test_held_is_a_flops_setup_and_hold_history():
    case = ch.ConstraintCase("hold_rising", "fall_constraint", 1e-11, 1e-11, history="held 1us")
    assert case.held == 1e-6 and case.deck_file == "constraint_flop_idle.sp"
    for timing_type, criterion in (("setup_falling", "pushout"), ("removal_rising", "glitch")):
        with pytest.raises(ch.MeasurementError, match="no history 'held 1us'"):
            ch.ConstraintCase(timing_type, "rise_constraint", 1e-11, 1e-11,
                              criterion=criterion, history="held 1us")
    assert ch.expand_histories(["idle", "held", "clocked"], 1e-6) == \
        ["clocked", "idle", "held 1us"]
    with pytest.raises(ch.MeasurementError, match="needs its age"):
        ch.expand_histories(["clocked", "held"])


def test_a_description_lists_held_only_on_a_flops_setup_and_hold():
    text = text_of("sky130_fd_sc_hd__dfrtp_4")
    assert 'histories = ["clocked", "idle"]' in text
    with pytest.raises(CellError, match="and held, for a flop's setup and hold"):
        from_text(text.replace('histories = ["clocked", "idle"]',
                               'histories = ["clocked", "held", "idle"]', 1))
    cell = from_text(text_of(EDFX).replace('histories = ["clocked", "idle"]',
                                           'histories = ["clocked", "held", "idle"]'))
    assert all("held" in c.histories for c in cell.constraints)


def test_a_carry_moves_the_clocked_state_towards_the_dc_point():
    """dfxtp_1 with Q stored 0: the nodes at the end of the longest carry lie nearer the
    idle deck's DC point than the clocked deck's state it starts from, node by node in
    the largest difference, and a 10 ns carry keeps Q and moves the state."""
    from terse.spice.deck import Analysis
    from terse.spice.ngspice import Job
    ctx = context(DFX)
    con = dfx_idle(ctx)
    clocked, idle = ch.constraint_entry(ctx, con, "rise_constraint", 0.01, 0.01).cases
    runner = ch.constraint_runner(ctx)
    long = replace_history(clocked, "held 1ms")
    short = replace_history(clocked, "held 10ns")
    runner.prepare_held([long, short])
    start = runner._start[runner._held_key(long)[:5]]
    carried = runner.held_state(long)
    a = Analysis.make({"sclk": ch.TFAST, "sdat": ch.TFAST, "t2": 1.0, "td": 1.0,
                       "dbefore": 0, "dafter": 1}, 10e-12, 1e-12, ())
    [[v]] = ctx.runner.run([Job(runner.circuit_for(idle), [a], ctx.corner.process)])
    dc = {k[2:-1]: float(x[0]) for k, x in v.items() if k.startswith("v(xdut.")}
    assert set(dc) == set(carried) == set(start)

    def gap(nodes):
        return max(abs(nodes[n] - dc[n]) for n in dc)
    assert gap(carried) < gap(start), (gap(carried), gap(start))
    print(f"largest difference from the DC point: {gap(start):.4f} V at the start, "
          f"{gap(carried):.4f} V after the carry")
    assert runner.held_state(short) != start


def replace_history(case, history):
    return dataclasses.replace(case, history=history)


def test_the_carry_starts_one_lead_into_the_clocked_deck():
    """The carry starts from the clocked deck's state at the deck's lead, where its
    measured edge could start: a case with another lead carries from its own start."""
    ctx = context(DFX)
    clocked = ch.constraint_entry(ctx, dfx_idle(ctx), "rise_constraint", 0.01, 0.01).cases[0]
    runner = ch.constraint_runner(ctx)
    assert clocked.times.lead == ch.deck_timing(ch.FLOP_TEMPLATE, CORNER).lead
    assert runner._carry_start(clocked).tstop == clocked.times.lead
    longer = dataclasses.replace(clocked, deck=clocked.times.doubled("lead"))
    assert runner._carry_start(longer).tstop == 2 * clocked.times.lead
    a = runner._held_key(replace_history(clocked, "held 1us"))
    b = runner._held_key(replace_history(longer, "held 1us"))
    assert a[:5] != b[:5] and a[5:] == b[5:]


def test_an_edfxtp_1_case_takes_its_own_lead():
    """edfxtp_1's searches at tt start 2 ns ahead, its own flop-deck lead, and so do its
    carries."""
    ctx = context(EDFX)
    con = [c for c in ctx.cell.constraints if c.pin == "D" and
           c.timing_type == "hold_rising"][0]
    clocked = ch.constraint_entry(ctx, con, "rise_constraint", 0.01, 0.01).cases[0]
    assert clocked.times.lead == 2e-9
    assert ch.constraint_runner(ctx)._carry_start(clocked).tstop == 2e-9


def _slowest(name):
    corner = kit.Corner.parse("tt_n40C_1v40")
    return ch.Context(cells.load(name), corner, kit.header(corner), Runner(1, progress=False))


def test_the_state_setting_pulse_is_a_deck_time():
    """The clocked flop deck's state-setting CLK pulse is 500 ps at tt, where the deck
    reads as it did before the pulse was a deck time, and 1.5 ns at tt_n40C_1v40, where
    the pins' first move, the measured edge and the carry's start all move 1 ns later."""
    tt, slow = context(DFX), _slowest(DFX)
    cases = []
    for ctx in (tt, slow):
        con = dfx_idle(ctx)
        case = ch.constraint_entry(ctx, con, "rise_constraint", 0.01, 0.01,
                                   histories=["clocked"]).cases[0]
        cases.append(case)
        text = ch.constraint_runner(ctx).circuit_for(case).text
        pulse, moves = ("500p", "700p") if ctx is tt else ("1500p", "1700p")
        assert f"{{t1+{pulse}}} {{vdd}} {{t1+{pulse}+tfast}} 0" in text
        assert f"{{t1+{moves}}}" in text
    assert cases[0].pulse == 0.5e-9 and cases[1].pulse == 1.5e-9
    assert ch.constraint_runner(slow)._carry_start(cases[1]).tstop == 5e-9
    # the same offset's measured edge moves by the longer lead and the wider pulse
    t2_tt, _, _ = cases[0].timing(0.0)
    t2_slow, _, _ = cases[1].timing(0.0)
    assert t2_slow - t2_tt == pytest.approx(3e-9 + 1e-9, abs=1e-15)


@pytest.mark.parametrize("name, pin, timing_type, table, history", [
    ("sky130_fd_sc_hd__dfrtp_4", "D", "setup_rising", "rise_constraint", "held 40ns"),
    (DFX, "D", "hold_rising", "fall_constraint", "held 4ms"),
])
def test_at_the_slowest_corner_the_carries_keep_q(name, pin, timing_type, table, history):
    """At tt_n40C_1v40 (1.40 V, -40 C) Q of the clocked deck has not settled 1 ns into
    the deck; from the 4 ns lead of that corner the carries of the run that stopped
    there (deck-timing report at tt_n40C_1v40, run 20261222T114642Z-a6e380fb) keep Q."""
    ctx = _slowest(name)
    con = [c for c in ctx.cell.constraints
           if c.pin == pin and c.timing_type == timing_type and not c.when][0]
    clocked = ch.constraint_entry(ctx, con, table, 0.01, 0.01,
                                  histories=["clocked"]).cases[0]
    assert clocked.times.lead == 4e-9
    held = replace_history(clocked, history)
    runner = ch.constraint_runner(ctx)
    runner.prepare_held([held])
    assert runner.held_state(held)


def _carried_deck(ctx, clocked, held, offset, tmp_path, tag):
    """The held history written here from the clocked deck's text, at the 1 ps step
    throughout: the clocked deck run to its lead, its nodes set by .ic in a transient of
    the held time with the pins at their levels before the edge, and those nodes set by
    .ic in the clocked deck's text with the pulse and the early moves taken out."""
    runner = ch.constraint_runner(ctx)

    def run(text, name):
        sp = tmp_path / f"{tag}_{name}.sp"
        raw = tmp_path / f"{tag}_{name}.raw"
        sp.write_text(text.replace("@RAW@", str(raw)))
        subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, check=True)
        return read_raw(str(raw))

    def nodes(v):
        return "\n".join(f".ic {k}={float(x[-1]):.9g}" for k, x in v.items()
                         if k.startswith("v(xdut."))

    base = runner.circuit_for(clocked).deck([runner.analysis(clocked, offset)], ["@RAW@"])
    first = re.sub(r"tran \S+ \S+ 0 \S+", f"tran 1e-13 {clocked.times.lead:g} 0 1e-12", base)
    first = re.sub(r"write (\S+) .*", r"write \1", first)
    quiet = re.sub(r"VCLK CLK 0 pwl\(.*\n\+.*\n", "VCLK CLK 0 0\n", base)
    quiet = re.sub(r"VDE DE 0 pwl\(.*\n\+.*\n", "VDE DE 0 0\n", quiet)
    quiet = re.sub(r"VD D 0 pwl\(.*\n", "VD D 0 0\n", quiet)
    start = nodes(run(first, "a"))
    carry = re.sub(r"tran \S+ \S+ 0 \S+", f"tran 1e-13 {held:g} 0 1e-12",
                   _with_gmin(quiet).replace(".options", start + "\n.options", 1))
    carry = re.sub(r"write (\S+) .*", r"write \1", carry)
    end = nodes(run(carry, "b"))
    last = _with_gmin(_idle_sources(base, 0))
    return run(last.replace(".options", end + "\n.options", 1), "c")


def test_second_simulation_of_a_held_value(tmp_path):
    """edfxtp_1's DE setup_rising when !D&Q rise_constraint at (0.01, 0.01): the committed
    tt report's value at the held scan's first age, 10 L (20 ns at edfxtp_1's 2 ns lead;
    the product carries at a coarse step with tight
    tolerances), simulated again on decks written here at the 1 ps step throughout.
    CLK->Q against the nominal of the same carried state: within 1.05 x with DE's edge
    0.5 ps before the held value, over it 0.5 ps after."""
    from terse.measure.delay import propagation_delay
    *_, scan_rows, _ = D.read(ROOT / "reports" / f"deck-timing-{CORNER}.md")
    table = "DE setup_rising when !D&Q rise_constraint"
    [r] = [r for r in scan_rows if r.cell == EDFX and r.table == table and r.index_1 == 0.01]
    ctx = context(EDFX)
    con = [c for c in ctx.cell.constraints if c.pin == "DE" and
           c.timing_type == "setup_rising" and c.when == "!D&Q"][0]
    clocked = ch.constraint_entry(ctx, con, "rise_constraint", 0.01, 0.01).cases[0]
    age = 10 * clocked.times.lead
    value = r.held_ps[D.rounded_age(age)] * 1e-12
    delays = {}
    for name, offset in (("nominal", clocked.nominal_offset()), ("safe", value + 0.5e-12),
                         ("short", value - 0.5e-12)):
        v = _carried_deck(ctx, clocked, age, offset, tmp_path, name)
        t2, _, tstop = clocked.timing(offset)
        delays[name] = propagation_delay(v["time"], v["v(clk)"], v["v(q)"], 1.8, "rise",
                                         "fall", ctx.th, after=t2, before=tstop)
    limit = 1.05 * delays["nominal"]
    assert delays["safe"] <= limit < delays["short"], delays


def test_a_carry_runs_at_tight_tolerances():
    """The carry's deck holds the tolerances that keep floating nodes' charge at a
    coarse step, and the measured decks do not."""
    ctx = context(EDFX)
    con = [c for c in ctx.cell.constraints if c.pin == "DE" and c.when == "!D&Q"][0]
    clocked = ch.constraint_entry(ctx, con, "rise_constraint", 0.01, 0.01).cases[0]
    held = replace_history(clocked, "held 10ns")
    runner = ch.constraint_runner(ctx)
    text = runner._carry_circuit(held, ch.ic_lines({"xdut.a_1_1": 0.5}) + "\n"
                                 + ch.HELD_OPTIONS).text
    assert ch.HELD_OPTIONS in text and ".ic v(xdut.a_1_1)=0.5" in text
    runner.prepare_held([held])
    assert ch.HELD_OPTIONS not in runner.circuit_for(held).text
    assert ".ic v(xdut." in runner.circuit_for(held).text


@pytest.mark.parametrize("age, edges", [("held 400ms", 1.0), ("held 1s", 1.0),
                                        ("held 1.2s", 2.4), ("held 4s", 8.0)])
def test_a_carry_meets_no_edge(age, edges):
    """A carry's measured edges lie 1 s away, or at twice its age for a carry longer
    than 1 s, so no carry runs into its CLK ramp."""
    ctx = context(DFX)
    clocked = ch.constraint_entry(ctx, dfx_idle(ctx), "fall_constraint", 0.01, 0.01,
                                  histories=["clocked"]).cases[0]
    held = replace_history(clocked, age)
    params = dict(ch.constraint_runner(ctx)._carry(held).params)
    assert params["t2"] == pytest.approx(edges) and params["td"] == pytest.approx(edges)
    assert params["t2"] >= held.held
    assert dict(ch.constraint_runner(ctx)._carry_start(clocked).params)["t2"] == 1.0


def test_the_slowest_corners_four_second_carry_runs():
    """At tt_n40C_1v40 the held scan of dfxtp_1's D setup_rising fall_constraint at
    (0.01, 0.01) ns reaches 4 s (deck-timing run 20261222T181222Z-a6e380fb); that carry stopped
    at its edges at 1 s before they moved past it, and now keeps Q."""
    ctx = _slowest(DFX)
    con = [c for c in ctx.cell.constraints
           if c.pin == "D" and c.timing_type == "setup_rising" and not c.when][0]
    clocked = ch.constraint_entry(ctx, con, "fall_constraint", 0.01, 0.01,
                                  histories=["clocked"]).cases[0]
    held = replace_history(clocked, "held 4s")
    runner = ch.constraint_runner(ctx)
    runner.prepare_held([held])
    assert runner.held_state(held)


def test_held_cases_of_one_pin_at_other_levels_carry_their_own_state():
    """DE's setup of falling DE and hold of rising DE under "D&!Q" hold the same pins
    and store the same Q, but DE stands at other levels before the measured edge: each
    carries its own state, in its own circuit."""
    ctx = context(EDFX)
    runner = ch.constraint_runner(ctx)
    cases = []
    for timing_type, table in (("setup_rising", "fall_constraint"),
                               ("hold_rising", "rise_constraint")):
        con = [c for c in ctx.cell.constraints if c.pin == "DE" and c.when == "D&!Q" and
               c.timing_type == timing_type][0]
        clocked = ch.constraint_entry(ctx, con, table, 0.01, 0.01).cases[0]
        cases.append(replace_history(clocked, "held 10ns"))
    a, b = cases
    assert a.q_before == b.q_before and a.first == b.first and a.levels != b.levels
    runner.prepare_held(cases)
    assert runner.held_state(a) != runner.held_state(b)
    assert runner.circuit_for(a) is not runner.circuit_for(b)
    assert runner.circuit_for(a).text != runner.circuit_for(b).text
