"""Q's max_capacitance in the committed tt library against a second simulation.

The library's Q max_capacitance is derived from its own transition tables
(terse.measure.limits).  Here it is read back, the table and input transition that
decide it are found again from the written tables, and CLK->Q is simulated once at
that input transition and load: Q's transition there must be the pin's
max_transition within 2 %.  A limit taken from the wrong table, the wrong row, or off
by a factor of 2 in load misses that by far.
"""

from pathlib import Path

import pytest

from terse import cells, characterize as ch, kit
from terse.liberty import view
from terse.liberty.parse import parse_file
from terse.measure.limits import max_capacitance
from terse.spice.ngspice import Runner

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
LIB = ROOT / "libraries" / CORNER / f"terse_sky130_fd_sc_hd_seq__{CORNER}.lib"
TOLERANCE = 0.02


@pytest.fixture(scope="module")
def q_pin():
    lib = parse_file(str(LIB))
    return lib, view.pin(view.cell(lib, CELL), "Q")


def test_written_limit_is_derived_from_the_written_tables(q_pin):
    lib, q = q_pin
    [arc] = view.timings(q, "CLK", "rising_edge")
    tables = {f"CLK->Q {n}": view.table(arc, n, lib) for n in ("rise_transition",
                                                              "fall_transition")}
    limit = max_capacitance(tables, float(q.attr("max_transition")))
    assert limit.reached, "no transition reaches Q's max_transition on the grid"
    assert float(q.attr("max_capacitance")) == pytest.approx(limit.load, rel=1e-9)
    last_load = float(tables["CLK->Q rise_transition"].index_2[-1])
    assert float(q.attr("max_capacitance")) < last_load


def test_transition_at_the_written_limit(q_pin):
    lib, q = q_pin
    [arc] = view.timings(q, "CLK", "rising_edge")
    tables = {n: view.table(arc, n, lib) for n in ("rise_transition", "fall_transition")}
    max_transition = float(q.attr("max_transition"))
    limit = max_capacitance(tables, max_transition)
    load = float(q.attr("max_capacitance"))
    corner = kit.Corner.parse(CORNER)
    cell = cells.load(CELL)
    [delay_arc] = cell.arcs
    cell.grid[delay_arc["template"]] = {"index_1": [limit.input_transition],
                                        "index_2": [load]}
    ctx = ch.Context(cell, corner, kit.header(corner), Runner(progress=False))
    got = ch.delay_tables(ctx, delay_arc)[limit.table][0, 0]
    assert abs(got / max_transition - 1) <= TOLERANCE, (
        f"Q {limit.table} at the written max_capacitance {load:.5f} pF and input transition "
        f"{limit.input_transition} ns is {got:.4f} ns, not {max_transition} ns within 2 %")
