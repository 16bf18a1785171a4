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
from terse.spice.ngspice import Runner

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
    vecs = runner.simulate([(case, o) for o in offsets])
    return [runner.measure(case, o, v, f"second simulation at {o * 1e12:.3f} ps")
            for o, v in zip(offsets, vecs)]


def setting(search):
    """(the history whose search set an entry's value, that search): a table that keeps
    more than the clocked history searched each and kept the largest."""
    if isinstance(search, ch.Worst):
        return search.history, search.searches[search.history]
    return "clocked", search


def written_case(ctx, searches, timing_type, table, s0, d0):
    """The entry's case under the history that set its value (dfxtp_1's setup of rising
    D keeps a held age beside the clocked history at this corner)."""
    history, _ = setting(searches[(timing_type, table)])
    return ch.ConstraintCase(timing_type, table, ctx.ramp(s0), ctx.ramp(d0),
                             history=history, deck=DECK)


def test_the_held_age_sets_the_setup_of_rising_d():
    """The held history is searched where the description keeps it, and it is the
    larger value at the first point (reports/deck-timing-tt_025C_1v80.md: 92.964 ps held
    21.8 ns against 92.611 ps clocked)."""
    cell = cells.load(CELL)
    [con] = [c for c in cell.constraints if c.timing_type == "setup_rising"]
    assert con.histories_of("rise_constraint") == ["clocked", "held"]
    assert ch.held_name(con.held_age_at("rise_constraint", CORNER)) == "held 21.8ns"


def test_the_held_search_is_larger_at_the_first_point(built):
    _, _, values, searches, _ = built
    s = searches[("setup_rising", "rise_constraint")]
    history, _ = setting(s)
    assert history == "held 21.8ns", {h: x.value() for h, x in s.searches.items()}
    gap = s.searches["held 21.8ns"].value() - s.searches["clocked"].value()
    # the report's two searches, 92.964 and 92.611 ps, each within its 0.25 ps bracket
    assert 0.353e-12 - 0.5e-12 < gap < 0.353e-12 + 0.5e-12
    assert values[("setup_rising", "rise_constraint")] == pytest.approx(s.value(), abs=1e-15)


@pytest.mark.parametrize("timing_type,table", CASES)
def test_pushout_at_written_value(built, timing_type, table):
    ctx, runner, values, searches, (s0, d0) = built
    case = written_case(ctx, searches, timing_type, table, s0, d0)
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
    lo, hi = setting(searches[(timing_type, table)])[1].bare()
    case = written_case(ctx, searches, timing_type, table, s0, d0)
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
    [con] = [c for c in ctx.cell.constraints if c.pin == pin and c.timing_type == timing_type]
    histories = ch.expand_histories(con.histories_of(table), con.held_age_at(table, CORNER)
                                    if "held" in con.histories_of(table) else None)
    ratios = {}
    for history in histories:
        case = ch.ConstraintCase(timing_type, table, ctx.ramp(worst.index_1),
                                 ctx.ramp(worst.index_2), history=history, deck=DECK)
        (o_nom, d_nom), (o_at, d_at) = simulate(ctx, runner, case,
                                                [FAR, worst.searched_ps * 1e-12])
        assert o_nom == CAPTURED and o_at == CAPTURED, history
        ratios[history] = d_at / d_nom
    # the probe's value is the largest over the table's histories: the history that set
    # it is at the pushout factor, every other one on its safe side
    top = max(ratios.values())
    assert abs(top / FACTOR - 1) <= TOLERANCE and \
        all(r <= FACTOR * (1 + TOLERANCE) for r in ratios.values()), (
        f"{worst.table} at ({worst.index_1}, {worst.index_2}): CLK->Q at the written "
        f"{worst.searched_ps:.2f} ps over nominal, by history: {ratios}; not {FACTOR} x "
        "within 0.5 %")

