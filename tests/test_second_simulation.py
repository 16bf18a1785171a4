"""Constraint values against a second simulation (product checks).

A one-entry library of dfxtp_1 at tt_025C_1v80 (the grid's first CLK and D
transitions) is built through the product path: the searches, the table assembly,
the Liberty writer and the parser.  Each setup and hold value read back from that
text is then simulated once more, on its own: CLK->Q there must be 1.05 x the
nominal delay within 0.5 %, for rising and falling data.  That catches a pushout
factor read wrongly, a sign dropped and rise/fall swapped.  The bare boundary is
checked the same way: capture works 0.5 ps outside it and fails 0.5 ps inside.  The
worst probe of the committed grid report (the between-point check) is simulated again
at its written value in the same way.
"""

import pytest
from conftest import listed_miss

from terse import cells, characterize as ch, kit, library
from terse.liberty import view
from terse.liberty.parse import parse
from terse.liberty.write import write
from terse.measure.outcome import CAPTURED, FAILED
from terse.spice.ngspice import Job, Runner

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
FACTOR = 1.05          # the specification's pushout factor, written out here on purpose
TOLERANCE = 0.005      # 0.5 % of 1.05 x nominal
FAR = 3e-9             # the test's own nominal: the data edge 3 ns from the CLK edge
DECK = ch.deck_timing(ch.FLOP_TEMPLATE, CORNER)

CASES = [("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
         ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint")]


@pytest.fixture(scope="module")
def built():
    corner = kit.Corner.parse(CORNER)
    cell = cells.load(CELL)
    s0 = cell.grid["vio_3_3_1"]["index_1"][0]
    d0 = cell.grid["vio_3_3_1"]["index_2"][0]
    cell.grid["vio_3_3_1"] = {"index_1": [s0], "index_2": [d0]}
    cell.table_axes = {}
    ctx = ch.Context(cell, corner, kit.header(corner), Runner(progress=False))
    res = library.CellResult(cell)
    searches = {}
    for con in cell.constraints:
        tabs, ss = ch.constraint_tables(ctx, con, bare=True)
        res.constraints[cells.constraint_key(con)] = tabs
        for (table, _, _), s in ss:
            searches[(con.timing_type, table)] = s
    res.capacitance = ch.capacitances(ctx)
    text = write(library.library_group(corner, ctx.header, [library.cell_group(res, "ramp")],
                                       ["one-entry test library"]))
    lib = parse(text, "one-entry library")
    d_pin = view.pin(view.cell(lib, CELL), "D")
    values = {}
    for timing_type, table in CASES:
        [t] = view.timings(d_pin, "CLK", timing_type)
        values[(timing_type, table)] = float(view.table(t, table).values[0][0]) * ctx.t_unit
    load = cell.grid["del_1_7_7"]["index_2"][0] * ctx.c_unit
    return ctx, ch.ConstraintRunner(ctx, load), values, searches, (s0, d0)


def simulate(ctx, runner, case, offsets):
    analyses = [runner.analysis(case, o) for o in offsets]
    [vecs] = ctx.runner.run([Job(runner.circuit, analyses, ctx.corner.process)])
    return [runner.measure(case, o, v, f"second simulation at {o * 1e12:.3f} ps")
            for o, v in zip(offsets, vecs)]


@pytest.mark.parametrize("timing_type,table", CASES)
def test_pushout_at_written_value(built, timing_type, table):
    ctx, runner, values, _, (s0, d0) = built
    case = ch.ConstraintCase(timing_type, table, ctx.ramp(s0), ctx.ramp(d0), deck=DECK)
    (o_nom, d_nom), (o_at, d_at) = simulate(ctx, runner, case, [FAR, values[(timing_type, table)]])
    assert o_nom == CAPTURED and o_at == CAPTURED
    ratio = d_at / d_nom
    assert abs(ratio / FACTOR - 1) <= TOLERANCE, (
        f"{timing_type} {table}: CLK->Q at the written value {values[(timing_type, table)] * 1e12:.2f} ps "
        f"is {ratio:.4f} x nominal, not {FACTOR} x within 0.5 %")


def test_negative_hold_found_and_confirmed(built):
    """A negative constraint keeps its sign through the writer (the second simulation
    above confirms its value)."""
    _, _, values, _, _ = built
    negative = [k for k in CASES if k[0] == "hold_rising" and values[k] < 0]
    assert negative, f"no negative hold at the first grid point: {values}"


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_rise_and_fall_differ(built, timing_type):
    """Rising and falling data are searched apart; where they differ by more than the
    search's resolution here, a swap is seen by the second simulation.  Hold on the
    extracted netlist does not, and stands in signoff/pending."""
    _, _, values, _, _ = built
    gap = abs(values[(timing_type, "rise_constraint")] - values[(timing_type, "fall_constraint")])
    listed_miss(gap > 2e-12, f"terse:miss:{timing_type}_rise_fall_gap",
                f"{timing_type}: rise and fall lie {gap * 1e12:.2f} ps apart at the first grid point")


@pytest.mark.parametrize("timing_type,table", CASES)
def test_bare_boundary(built, timing_type, table):
    ctx, runner, _, searches, (s0, d0) = built
    lo, hi = searches[(timing_type, table)].bare()
    case = ch.ConstraintCase(timing_type, table, ctx.ramp(s0), ctx.ramp(d0), deck=DECK)
    (o_out, _), (o_in, _) = simulate(ctx, runner, case, [hi + 0.5e-12, lo - 0.5e-12])
    assert o_out == CAPTURED, f"capture fails 0.5 ps outside the bare boundary [{lo}, {hi}]"
    assert o_in == FAILED, f"capture works 0.5 ps inside the bare boundary [{lo}, {hi}]"


def test_between_point_probe_at_its_written_value(built):
    """The between-point check's figure at one point: the worst probe of the committed
    grid report, simulated again at the value written there, gives CLK->Q at 1.05 x
    nominal within 0.5 %."""
    from pathlib import Path

    from terse.report import grid_report
    ctx, runner, _, _, _ = built
    path = Path(__file__).resolve().parents[1] / grid_report.report_path(CELL, CORNER)
    _, rows = grid_report.read_check(path)
    worst = max(rows, key=lambda r: abs(r.error_ps))
    pin, timing_type, table = worst.table.split()
    assert pin == "D"
    case = ch.ConstraintCase(timing_type, table, ctx.ramp(worst.index_1), ctx.ramp(worst.index_2),
                             deck=DECK)
    (o_nom, d_nom), (o_at, d_at) = simulate(ctx, runner, case, [FAR, worst.searched_ps * 1e-12])
    assert o_nom == CAPTURED and o_at == CAPTURED
    ratio = d_at / d_nom
    assert abs(ratio / FACTOR - 1) <= TOLERANCE, (
        f"{worst.table} at ({worst.index_1}, {worst.index_2}): CLK->Q at the written "
        f"{worst.searched_ps:.2f} ps is {ratio:.4f} x nominal, not {FACTOR} x within 0.5 %")

