"""dlxtp_1's setup and hold against GATE's closing edge, simulated again at the written values.

The committed library's setup_falling and hold_falling at the grid's first point (GATE
and D transitions 0.01 ns) are read back and simulated at that offset.  Setup: D->Q is
1.05 x its nominal (D 3 ns before the closing edge) within 0.5 %, for rising and for
falling D.  Hold: Q stands at the written value and is disturbed 0.5 ps short of it,
and its peak excursion there is 10 % of the supply within 0.5 % of the supply.
The same checks are run at the values a wrong build would have written (rise and fall
swapped, twice the value, the value taken against GATE's opening edge), and must fail
there.
"""

from pathlib import Path

import pytest
from conftest import listed_miss
from resim import GLITCH, GLITCH_TOLERANCE, Resim

from terse import cells, characterize as ch, kit
from terse.liberty import view
from terse.liberty.parse import parse_file
from terse.measure.outcome import HELD
from terse.spice.ngspice import Runner

CELL = "sky130_fd_sc_hd__dlxtp_1"
CORNER = "tt_025C_1v80"
FAR = 3e-9             # the test's own nominal: D 3 ns before the closing edge
SHORT = 0.5e-12        # a hold this much short must disturb Q
# GATE high for 1 ns before it closes (half the 2 ns period of sta/paths.tcl): a value
# taken against the opening edge is the closing-edge setup less this, the hold plus it.
PULSE = 1e-9
ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "libraries" / CORNER / f"terse_sky130_fd_sc_hd_seq__{CORNER}.lib"
TABLES = ("rise_constraint", "fall_constraint")


@pytest.fixture(scope="module")
def written():
    """(ctx, runner, {(timing_type, table): written value in s}, {same: ConstraintCase})."""
    assert LIB.is_file(), f"missing {LIB}"
    pin = view.pin(view.cell(parse_file(str(LIB)), CELL), "D")
    corner = kit.Corner.parse(CORNER)
    cell = cells.load(CELL)
    ctx = ch.Context(cell, corner, kit.header(corner), Runner(progress=False))
    s0 = cell.grid["vio_3_3_1"]["index_1"][0]
    d0 = cell.grid["vio_3_3_1"]["index_2"][0]
    values, cases = {}, {}
    for con in cell.constraints:
        found = view.timings(pin, "GATE", con.timing_type)
        assert len(found) == 1, f"{LIB}: {len(found)} {con.timing_type} groups on {CELL}/D"
        for table in TABLES:
            t = view.table(found[0], table)
            assert (t.index_1[0], t.index_2[0]) == (s0, d0), (con.timing_type, table)
            values[(con.timing_type, table)] = float(t.values[0][0]) * ctx.t_unit
            [cases[(con.timing_type, table)]] = ch.constraint_entry(ctx, con, table, s0,
                                                                    d0).cases
    runner = Resim(ch.constraint_runner(ctx), FAR, "D->Q")
    asked = []
    for key, case in cases.items():
        at = values[key]
        own = [FAR, at] if key[0] == "setup_falling" else [at, at - SHORT]
        asked += [(case, o) for o in own + list(wrong_values(values, *key).values())]
    runner.batch(asked)
    return ctx, runner, values, cases


@pytest.mark.parametrize("table", TABLES)
def test_setup_pushes_d_to_q_out_by_the_factor(written, table):
    _, runner, values, cases = written
    miss = runner.pushout_miss(cases[("setup_falling", table)], values[("setup_falling", table)])
    assert miss is None, f"setup_falling {table}: {miss}"


@pytest.mark.parametrize("table", TABLES)
def test_hold_leaves_q_standing_and_disturbs_it_just_short(written, table):
    ctx, runner, values, cases = written
    at = values[("hold_falling", table)]
    limit = GLITCH * ctx.vdd
    (o_at, peak_at), (o_short, peak_short) = runner.simulate(cases[("hold_falling", table)],
                                                             [at, at - SHORT])
    assert o_at == HELD and peak_at <= limit * (1 + GLITCH_TOLERANCE / GLITCH), (
        f"hold_falling {table}: at the written {at * 1e12:.2f} ps Q moves {peak_at:.3f} V "
        f"({o_at})")
    assert o_short != HELD or peak_short > limit, (
        f"hold_falling {table}: {SHORT * 1e12:g} ps short of the written {at * 1e12:.2f} ps "
        f"Q moves {peak_short:.3f} V only")


@pytest.mark.parametrize("table", TABLES)
def test_hold_excursion_is_the_glitch_limit(written, table):
    """The glitch criterion read literally.  Where Q's excursion steps from a few per
    cent to a flip within the search's last bracket, no offset at that resolution gives
    10 %, and the entry is a listed miss."""
    ctx, runner, values, cases = written
    miss = runner.glitch_miss(cases[("hold_falling", table)], values[("hold_falling", table)],
                              ctx.vdd)
    edge = table.split("_")[0]
    listed_miss(miss is None, f"terse:miss:hold_falling_{edge}_excursion_step",
                f"hold_falling {table}: {miss}")


def wrong_values(values, timing_type, table):
    """What a wrong build would have written for one table: {fault: value}."""
    other = TABLES[1 - TABLES.index(table)]
    at = values[(timing_type, table)]
    opening = at - PULSE if timing_type == "setup_falling" else at + PULSE
    return {"rise and fall swapped": values[(timing_type, other)], "twice the value": 2 * at,
            "taken against the opening edge": opening}


@pytest.mark.parametrize("timing_type", ["setup_falling", "hold_falling"])
@pytest.mark.parametrize("table", TABLES)
def test_checks_catch_the_wrong_values(written, timing_type, table):
    ctx, runner, values, cases = written
    case = cases[(timing_type, table)]
    for fault, at in wrong_values(values, timing_type, table).items():
        miss = runner.pushout_miss(case, at) if timing_type == "setup_falling" else \
            runner.glitch_miss(case, at, ctx.vdd)
        assert miss is not None, (
            f"{timing_type} {table}: the check passes at {at * 1e12:.2f} ps ({fault}), so "
            "it would not see that fault")
