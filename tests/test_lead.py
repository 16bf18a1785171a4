"""A constraint deck sets the levels before the measured edge early enough to settle.

The hold decks move D (and an enable deck D and DE) after the state-setting edge,
constraint_lead before the measured edge; the setup decks keep D's level since the
start.  With the constrained pin's edge far from the clock, CLK->Q of the same Q edge
must then agree between the two within 1 ps, at the grid's first point.
"""

import pytest
from conftest import listed_miss

from terse import cells, characterize as ch, kit
from terse.cells import CellError, from_text
from terse.spice.ngspice import Runner

LIMIT_PS = 1.0
PS = 1e-12
# Q's edge -> (setup table, hold table) whose nominal runs make it
SAME_EDGE = {"rise": ("rise_constraint", "fall_constraint"),
             "fall": ("fall_constraint", "rise_constraint")}
EDGE_WORD = {"rise": "rising", "fall": "falling"}
FLOPS = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__edfxtp_1"]


@pytest.fixture(scope="module", params=FLOPS)
def nominals(request):
    cell = cells.load(request.param)
    corner = kit.Corner.parse("tt_025C_1v80")
    ctx = ch.Context(cell, corner, kit.header(corner), Runner(progress=False))
    s0 = cell.grid["vio_3_3_1"]["index_1"][0]
    d0 = cell.grid["vio_3_3_1"]["index_2"][0]
    cases, names = [], []
    for timing_type in ("setup_rising", "hold_rising"):
        [con] = [c for c in cell.constraints if c.pin == "D" and c.timing_type == timing_type]
        for table in ("rise_constraint", "fall_constraint"):
            e = ch.constraint_entry(ctx, con, table, s0, d0)
            cases += e.cases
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


def test_a_longer_lead_moves_the_measured_edges_only():
    short = ch.ConstraintCase("hold_rising", "rise_constraint", 10 * PS, 20 * PS)
    long = ch.ConstraintCase("hold_rising", "rise_constraint", 10 * PS, 20 * PS, lead=1e-9)
    for offset in (-50 * PS, 0.0, 50 * PS):
        for a, b in zip(short.timing(offset), long.timing(offset), strict=True):
            assert b - a == pytest.approx(0.7e-9, abs=1e-18)
    assert short.timing(0.0) == ch.ConstraintCase("hold_rising", "rise_constraint", 10 * PS,
                                                  20 * PS, lead=0.3 * 1e-9).timing(0.0)


@pytest.mark.parametrize("lead, ok", [(0.29, False), (0.3, True), (5.0, True), (5.01, False)])
def test_lead_outside_its_range_fails(lead, ok):
    text = cells.description_path("sky130_fd_sc_hd__dfxtp_1").read_text().replace(
        'output = "Q"\n', f'output = "Q"\nconstraint_lead = {lead}\n', 1)
    if ok:
        assert from_text(text).constraint_lead == lead
    else:
        with pytest.raises(CellError, match="constraint_lead"):
            from_text(text)
