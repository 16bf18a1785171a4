"""dfrtp_4's recovery, removal and clear arc against a second simulation.

A one-entry library of the RESET_B constraints at the grid's first CLK and RESET_B
transitions is built through the product path (searches, table assembly, writer,
parser).  Each value read back is simulated again under both histories of the cell
(clocked or idle in reset); the value is the larger of the two, so the worse history
sits on the criterion and the other on its safe side.  Recovery: CLK->Q there is at
most 1.05 x nominal within 0.5 % under both, and 1.05 x within 0.5 % under one.
Removal: Q stands under both, and flips under one 0.5 ps short of it.  The clear arc
of the committed library is compared at one grid point with each side state
simulated on its own.
"""

from pathlib import Path

import numpy as np
import pytest
from conftest import listed_miss

from terse import cells, characterize as ch, kit, library
from terse.liberty import view
from terse.liberty.parse import parse, parse_file
from terse.liberty.write import write
from terse.measure.outcome import CAPTURED, HELD
from terse.spice.ngspice import Job, Runner

CELL = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
FACTOR = 1.05          # the specification's pushout factor, written out here on purpose
TOLERANCE = 0.005      # 0.5 % of 1.05 x nominal
GLITCH = 0.10          # the specification's glitch limit, a share of the supply
GLITCH_TOLERANCE = 0.005
FAR = 3e-9             # the test's own nominal: RESET_B released 3 ns from the CLK edge
SHORT = 0.5e-12        # removal less this must flip Q
ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "libraries" / CORNER / f"terse_sky130_fd_sc_hd_seq__{CORNER}.lib"


@pytest.fixture(scope="module")
def built():
    corner = kit.Corner.parse(CORNER)
    cell = cells.load(CELL)
    s0 = cell.grid["vio_3_3_1"]["index_1"][0]
    d0 = cell.grid["vio_3_3_1"]["index_2"][0]
    cell.grid["vio_3_3_1"] = {"index_1": [s0], "index_2": [d0]}
    cell.table_axes = {}
    cell.constraints = [c for c in cell.constraints if c.pin == "RESET_B"]
    ctx = ch.Context(cell, corner, kit.header(corner), Runner(progress=False))
    res = library.CellResult(cell)
    found = ch.cell_constraint_tables(ctx, cell.constraints)
    for con, (tabs, _) in zip(cell.constraints, found, strict=True):
        res.constraints[cells.constraint_key(con)] = tabs
    res.capacitance = {p: (0.001, 0.001) for p, d in cell.pins.items()
                       if d["direction"] == "input"}
    text = write(library.library_group(corner, ctx.header, [library.cell_group(res, "ramp")],
                                       ["one-entry test library"]))
    pin = view.pin(view.cell(parse(text, "one-entry library"), CELL), "RESET_B")
    values = {}
    for con in cell.constraints:
        [t] = view.timings(pin, "CLK", con.timing_type)
        values[con.timing_type] = float(view.table(t, "rise_constraint").values[0][0]) * ctx.t_unit
    cases = {con.timing_type: ch.constraint_entry(ctx, con, "rise_constraint", s0, d0).cases
             for con in cell.constraints}
    return ctx, ch.constraint_runner(ctx), values, cases


def simulate(ctx, runner, case, offsets):
    vecs = runner.simulate([(case, o) for o in offsets])
    return [runner.measure(case, o, v, f"second simulation at {o * 1e12:.3f} ps")
            for o, v in zip(offsets, vecs)]


def test_recovery_at_written_value(built):
    ctx, runner, values, cases = built
    at = values["recovery_rising"]
    ratios = {}
    for case in cases["recovery_rising"]:
        (o_nom, d_nom), (o_at, d_at) = simulate(ctx, runner, case, [FAR, at])
        assert o_nom == CAPTURED and o_at == CAPTURED, case.history
        ratios[case.history] = d_at / d_nom
    assert len(ratios) == 2
    worst = max(ratios, key=ratios.get)
    assert abs(ratios[worst] / FACTOR - 1) <= TOLERANCE, (
        f"recovery_rising: CLK->Q at the written value {at * 1e12:.2f} ps is "
        f"{ratios} x nominal, none {FACTOR} x within 0.5 %")
    assert all(r <= FACTOR * (1 + TOLERANCE) for r in ratios.values()), ratios


def test_negative_recovery_found(built):
    """At the fastest CLK and RESET_B edges RESET_B may be released after the CLK edge:
    the recovery keeps its sign through the writer (and is confirmed above)."""
    _, _, values, _ = built
    assert values["recovery_rising"] < 0, values


def test_removal_leaves_q_standing_and_flips_just_short(built):
    ctx, runner, values, cases = built
    at = values["removal_rising"]
    limit = GLITCH * ctx.vdd
    short = []
    for case in cases["removal_rising"]:
        (o_at, peak_at), (o_short, peak_short) = simulate(ctx, runner, case, [at, at - SHORT])
        assert o_at == HELD and peak_at <= limit, (
            f"removal_rising ({case.history} in reset): at the written {at * 1e12:.2f} ps "
            f"Q moves {peak_at:.3f} V ({o_at})")
        short.append(peak_short)
    assert max(short) > limit, (
        f"removal_rising: {SHORT * 1e12:g} ps short of the written {at * 1e12:.2f} ps Q "
        f"moves {max(short):.3f} V at most")


def test_removal_excursion_at_written_value(built):
    """The glitch criterion read literally: Q's peak excursion at the written removal is
    10 % of the supply within 0.5 % of the supply, under the worse history."""
    ctx, runner, values, cases = built
    at = values["removal_rising"]
    peak = max(simulate(ctx, runner, case, [at])[0][1] for case in cases["removal_rising"])
    share = peak / ctx.vdd
    listed_miss(abs(share - GLITCH) <= GLITCH_TOLERANCE, "terse:miss:removal_excursion_step",
                f"removal_rising: Q's peak excursion at the written {at * 1e12:.2f} ps is "
                f"{share * 100:.2f} % of the supply")


# ---- the clear arc: each entry the slowest side state

# grid indices (RESET_B transition, Q load) of the comparison: RESET_B 1.5 ns into
# 0.171 pF, where the side states differ most (CLK low slowest by about 51 ps)
POINT = (6, 5)


@pytest.fixture(scope="module")
def clear_point():
    assert LIB.is_file(), f"missing {LIB}"
    t = view.timings(view.pin(view.cell(parse_file(str(LIB)), CELL), "Q"), "RESET_B", "clear")
    assert len(t) == 1, t
    written = {n: float(view.table(t[0], n).values[POINT[0]][POINT[1]])
               for n in ("cell_fall", "fall_transition")}
    corner = kit.Corner.parse(CORNER)
    cell = cells.load(CELL)
    i1, i2 = cell.grid_index("del_1_7_7")
    cell.grid["del_1_7_7"] = {"index_1": [i1[POINT[0]]], "index_2": [i2[POINT[1]]]}
    ctx = ch.Context(cell, corner, kit.header(corner), Runner(progress=False))
    [arc] = [a for a in cell.arcs if a["timing_type"] == "clear"]
    _, states = ch.clear_tables(ctx, arc)
    return written, {k: {n: float(x[0][0]) for n, x in tabs.items()} for k, tabs in states.items()}


def test_clear_table_is_the_slowest_state(clear_point):
    written, states = clear_point
    for name in ("cell_fall", "fall_transition"):
        slowest = max(states, key=lambda k: states[k][name])
        got, want = written[name], states[slowest][name]
        assert abs(got - want) <= max(0.01 * want, 0.0005), (
            f"clear {name} at {POINT}: written {got * 1000:.2f} ps, slowest state {slowest} "
            f"simulates {want * 1000:.2f} ps")


def test_other_states_are_faster_than_the_table(clear_point):
    written, states = clear_point
    slowest = max(states, key=lambda k: states[k]["cell_fall"])
    others = {k: v["cell_fall"] for k, v in states.items() if k != slowest}
    assert others and all(v < written["cell_fall"] for v in others.values()), (
        f"clear cell_fall written {written['cell_fall'] * 1000:.2f} ps; states "
        + ", ".join(f"{k} {v * 1000:.2f} ps" for k, v in others.items()))
    assert np.ptp([v["cell_fall"] for v in states.values()]) > 0


# the hold of rising D at the first point that the decks wrote with a 0.3 ns lead,
# run 20261221T050529Z-8da520e3, 15.2 ps more pessimistic than a converged lead
OLD_HOLD_RISE = -20.969e-12
BRACKET = 0.25e-12


def test_written_hold_rise_against_twice_the_lead():
    """The committed hold of rising D at the first grid point and one search of it
    with the deck's lead doubled agree within the search's bracket, which the value the
    0.3 ns lead gave misses."""
    from resim import search_twice_the_lead, written_first
    written = written_first(LIB, CELL, "D", "CLK", "hold_rising", "rise_constraint")
    doubled = search_twice_the_lead(CELL, "D", "hold_rising", "rise_constraint", CORNER,
                                    written)
    assert abs(written - doubled) <= BRACKET, (
        f"written {written * 1e12:.3f} ps, twice the lead {doubled * 1e12:.3f} ps")
    assert abs(OLD_HOLD_RISE - doubled) > BRACKET
