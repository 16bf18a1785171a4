"""A flop constraint deck's lead: long enough that doubling it moves no value.

A hold deck moves D to the captured level a lead before the measured edge, so each
hold case is also a setup of the lead's length.  At (CLK 0.01 ns, D 0.01 ns) dfxtp_1's
hold of rising D must move by no more than the search's bracket when the lead is
doubled, and 0.3 ns, the lead the decks had before, must miss that rule.  With the
data edge far from the clock, CLK->Q of the same Q edge must also agree between the
setup and the hold deck within 1 ps.
"""

import dataclasses

import pytest
from conftest import listed_miss

from terse import cells, characterize as ch, kit
from terse.cells import CellError, from_text
from terse.measure.search import BRACKET_END
from terse.spice.ngspice import Runner

LIMIT_PS = 1.0
PS = 1e-12
OLD_LEAD = 0.3e-9
# Q's edge -> (setup table, hold table) whose nominal runs make it
SAME_EDGE = {"rise": ("rise_constraint", "fall_constraint"),
             "fall": ("fall_constraint", "rise_constraint")}
EDGE_WORD = {"rise": "rising", "fall": "falling"}
FLOPS = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__edfxtp_1"]


def context(name):
    corner = kit.Corner.parse("tt_025C_1v80")
    return ch.Context(cells.load(name), corner, kit.header(corner), Runner(progress=False))


@pytest.fixture(scope="module", params=FLOPS)
def nominals(request):
    ctx = context(request.param)
    cell = ctx.cell
    s0 = cell.grid["vio_3_3_1"]["index_1"][0]
    d0 = cell.grid["vio_3_3_1"]["index_2"][0]
    cases, names = [], []
    for timing_type in ("setup_rising", "hold_rising"):
        [con] = [c for c in cell.constraints if c.pin == "D" and c.timing_type == timing_type]
        for table in ("rise_constraint", "fall_constraint"):
            e = ch.constraint_entry(ctx, con, table, s0, d0)
            # the clocked history, the one with a lead
            cases += [c for c in e.cases if c.history == "clocked"]
            names.append((timing_type, table))
    found = ch.constraint_runner(ctx).nominal(cases, [str(n) for n in names])
    return cell, dict(zip(names, found, strict=True))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_and_setup_decks_agree_far_from_the_edge(nominals, edge):
    cell, found = nominals
    setup, hold = SAME_EDGE[edge]
    gap = abs(found[("setup_rising", setup)] - found[("hold_rising", hold)]) / PS
    short = cell.name.removeprefix("sky130_fd_sc_hd__")
    listed_miss(gap <= LIMIT_PS, f"terse:miss:{short}_nominal_lead_{edge}",
                f"{cell.name}: CLK->Q of Q {EDGE_WORD[edge]} is "
                f"{found[('setup_rising', setup)] / PS:.2f}"
                f" ps in the setup deck and {found[('hold_rising', hold)] / PS:.2f} ps in the "
                f"hold deck, {gap:.2f} ps apart")


@pytest.fixture(scope="module")
def hold_rise_by_lead():
    """dfxtp_1's hold of rising D at the first grid point, searched at the flop deck's
    lead, at twice it, at 0.3 ns and at 0.6 ns, in one batch."""
    ctx = context("sky130_fd_sc_hd__dfxtp_1")
    [con] = [c for c in ctx.cell.constraints if c.timing_type == "hold_rising"]
    s0 = ctx.cell.grid["vio_3_3_1"]["index_1"][0]
    d0 = ctx.cell.grid["vio_3_3_1"]["index_2"][0]
    tt = ch.deck_timing(ch.FLOP_TEMPLATE, ctx.corner.name)
    leads = [tt.lead, 2 * tt.lead, OLD_LEAD, 2 * OLD_LEAD]
    entries = {}
    for n, x in enumerate(leads):
        e = ch.constraint_entry(ctx, con, "rise_constraint", s0, d0)
        deck = dataclasses.replace(tt, lead=x)
        entries[n] = ch.Entry([dataclasses.replace(c, deck=deck) for c in e.cases],
                              f"{e.name}, lead {x * 1e9:g} ns")
    from terse.measure import search as S
    # started near where each hold lies, which saves the wide round of a cold start
    guesses = [-30e-12, -30e-12, -17.4e-12, -28.4e-12]
    done = ch.run_searches(ctx, ch.constraint_runner(ctx), entries, [list(entries)],
                           lambda key, values: (guesses[key], S.ROUND0_NEAR))
    return {x: done[n].value() for n, x in enumerate(leads)}


def test_doubling_the_chosen_lead_moves_hold_within_the_bracket(hold_rise_by_lead):
    lead = ch.deck_timing(ch.FLOP_TEMPLATE, "tt_025C_1v80").lead
    move = hold_rise_by_lead[2 * lead] - hold_rise_by_lead[lead]
    assert abs(move) <= BRACKET_END, (
        f"hold rise at a lead of {lead * 1e9:g} ns is {hold_rise_by_lead[lead] / PS:.3f} ps, "
        f"at twice it {hold_rise_by_lead[2 * lead] / PS:.3f} ps")


def test_the_old_lead_misses_the_rule(hold_rise_by_lead):
    move = hold_rise_by_lead[2 * OLD_LEAD] - hold_rise_by_lead[OLD_LEAD]
    assert abs(move) > BRACKET_END, (
        f"doubling 0.3 ns moved hold rise by {move / PS:.3f} ps only")


def test_a_longer_lead_moves_the_measured_edges_only():
    base = ch.DECK_TIMING[ch.FLOP_TEMPLATE]
    short = ch.ConstraintCase("hold_rising", "rise_constraint", 10 * PS, 20 * PS)
    long = ch.ConstraintCase("hold_rising", "rise_constraint", 10 * PS, 20 * PS,
                             deck=base.doubled("lead"))
    for offset in (-50 * PS, 0.0, 50 * PS):
        for a, b in zip(short.timing(offset), long.timing(offset), strict=True):
            assert b - a == pytest.approx(base.lead, abs=1e-18)
    at_old = dataclasses.replace(base, lead=OLD_LEAD, pulse=ch.PULSE0)
    t2, _, _ = ch.ConstraintCase("hold_rising", "rise_constraint", 10 * PS, 20 * PS,
                                 deck=at_old).timing(0.0)
    assert t2 == ch.T1 + 1.0e-9      # the state-setting move at t1 + 700 ps, 0.3 ns ahead
    # a pulse 1 ns wider moves the pins' first move, and so the measured edge, 1 ns later
    wide = dataclasses.replace(at_old, pulse=ch.PULSE0 + 1e-9)
    t2, _, _ = ch.ConstraintCase("hold_rising", "rise_constraint", 10 * PS, 20 * PS,
                                 deck=wide).timing(0.0)
    assert t2 == pytest.approx(ch.T1 + 2.0e-9, abs=1e-18)


def test_a_description_cannot_set_its_own_lead():
    text = cells.description_path("sky130_fd_sc_hd__dfxtp_1").read_text().replace(
        'output = "Q"\n', 'output = "Q"\nconstraint_lead = 1.0\n', 1)
    with pytest.raises(CellError, match="constraint_lead"):
        from_text(text)
