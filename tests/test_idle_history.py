"""A flop's idle history: the constraint deck that starts from the DC point with Q stored
by a .nodeset of the cell's state node (design review, R38)."""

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
    return dataclasses.replace(con, histories=["clocked", "idle"])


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
    clocked, idle = ch.constraint_entry(ctx, con, "rise_constraint", 0.01, 0.01).cases
    assert (clocked.history, idle.history) == ("clocked", "idle")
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

def _second_deck(ctx, case_clocked, offset, raw):
    """The idle start written from the clocked deck's text, apart from the product's idle
    template: the CLK pulse, the held pins' first levels and the data pin's first level
    taken out, and the state node set."""
    runner = ch.constraint_runner(ctx)
    text = runner.circuit_for(case_clocked).deck([runner.analysis(case_clocked, offset)],
                                                 [raw])
    _, dbefore, _ = case_clocked.levels
    text = re.sub(r"VCLK CLK 0 pwl\(.*\n\+.*\n", "VCLK CLK 0 pwl(0 0 {t2} 0 {t2+sclk} {vdd})\n",
                  text)
    text = re.sub(r"VDE DE 0 pwl\(.*\n\+.*\n",
                  "VDE DE 0 pwl(0 {dbefore*vdd} {td-sdat/2} {dbefore*vdd} {td+sdat/2} "
                  "{dafter*vdd})\n", text)
    text = re.sub(r"VD D 0 pwl\(.*\n", "VD D 0 1.8\n", text)
    node = 1.8 * (1 - case_clocked.q_before)
    return text.replace(".options", f".nodeset v(xdut.a_1591_413)={node:g}\n.options", 1)


def test_second_simulation_of_edfxtp_1s_idle_start(tmp_path):
    """edfxtp_1's DE setup_rising when D&!Q fall_constraint at (0.01, 0.01), where DE's
    falling edge must leave Q low: the committed tt report's idle start, simulated again
    on a deck written another way: Q stands with DE's edge 0.5 ps earlier and moves by
    10 % of the supply 0.5 ps later.  The idle start is the entry's value there (the
    larger history)."""
    rid, corner, times, rows, idle_rows = D.read(ROOT / "reports" / f"deck-timing-{CORNER}.md")
    table = "DE setup_rising when D&!Q fall_constraint"
    [r] = [r for r in idle_rows if r.cell == EDFX and r.table == table and r.index_1 == 0.01]
    assert abs(r.idle_ps - r.value_ps) < 0.001 and r.histories == "clocked, idle"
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
    assert library.flop_history_lines([DFX, "sky130_fd_sc_hd__dfrtp_4"]) == []
    [line] = library.flop_history_lines([DFX, EDFX])
    assert line.startswith(f"Setup and hold of {EDFX} keep") and DFX not in line
