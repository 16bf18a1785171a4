"""The max time step keeps crossing error under 0.1 ps, on a delay and a constraint deck."""

from pathlib import Path

import numpy as np
import pytest

from terse import cells, characterize as ch, kit
from terse.liberty import view
from terse.liberty.parse import parse_file
from terse.spice.ngspice import Runner

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "libraries" / "tt_025C_1v80" / "terse_sky130_fd_sc_hd_seq__tt_025C_1v80.lib"

LIMIT_PS = 0.1


def tables(cell_name, arc, step, monkeypatch):
    """The arc's tables at the grid's first point (fastest input edge, smallest load)."""
    monkeypatch.setattr(ch, "TMAX_DELAY", step)
    corner = kit.Corner.parse("tt_025C_1v80")
    cell = cells.load(cell_name)
    g = cell.grid["del_1_7_7"]
    cell.grid["del_1_7_7"] = {"index_1": g["index_1"][:1], "index_2": g["index_2"][:1]}
    ctx = ch.Context(cell, corner, kit.header(corner), Runner(progress=False))
    a = cell.arcs[arc]
    if a["timing_type"] == "clear":
        return ch.clear_tables(ctx, a)[0]
    if a["timing_type"] == "combinational":
        return ch.data_tables(ctx, a)
    return ch.delay_tables(ctx, a)


# one arc of each delay deck
DELAY_ARCS = [("sky130_fd_sc_hd__dfxtp_1", 0), ("sky130_fd_sc_hd__edfxtp_1", 0),
              ("sky130_fd_sc_hd__dfrtp_4", 1), ("sky130_fd_sc_hd__dlxtp_1", 0),
              ("sky130_fd_sc_hd__dlxtp_1", 1)]


@pytest.mark.parametrize("cell_name, arc", DELAY_ARCS)
def test_halving_the_step_on_a_delay_deck(cell_name, arc, monkeypatch):
    full = tables(cell_name, arc, ch.TMAX_DELAY, monkeypatch)
    half = tables(cell_name, arc, ch.TMAX_DELAY / 2, monkeypatch)
    for name in full:
        diff_ps = float(np.max(np.abs(full[name] - half[name]))) * 1e3   # ns -> ps
        assert diff_ps < LIMIT_PS, f"{name} moves {diff_ps:.3f} ps when the step is halved"

def crossings(t, y, level):
    k = np.nonzero(np.diff(np.sign(y - level)) != 0)[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def test_halving_the_step_on_a_constraint_deck(monkeypatch):
    """dfxtp_1's hold of rising D at the grid's first point, where CLK->Q is most
    sensitive to the step: at the written hold, 1 ps past it (the failing side the
    search also reads) and at the nominal offset, every crossing of CLK and Q moves by
    less than 0.1 ps when the step is halved."""
    assert LIB.is_file(), f"missing {LIB}"
    cell = cells.load("sky130_fd_sc_hd__dfxtp_1")
    [t] = view.timings(view.pin(view.cell(parse_file(str(LIB)), cell.name), "D"), "CLK",
                       "hold_rising")
    corner = kit.Corner.parse("tt_025C_1v80")
    ctx = ch.Context(cell, corner, kit.header(corner), Runner(progress=False))
    written = float(view.table(t, "rise_constraint").values[0][0]) * ctx.t_unit
    [con] = [c for c in cell.constraints if c.timing_type == "hold_rising"]
    [case] = ch.constraint_entry(ctx, con, "rise_constraint", 0.01, 0.01).cases
    offsets = [written, written - 1e-12, case.nominal_offset()]
    runner = ch.constraint_runner(ctx)
    step = ch.TMAX
    full = runner.simulate([(case, o) for o in offsets])
    monkeypatch.setattr(ch, "TMAX", step / 2)
    half = runner.simulate([(case, o) for o in offsets])
    for o, a, b in zip(offsets, full, half, strict=True):
        for probe in ("v(clk)", "v(q)"):
            ca, cb = (crossings(v["time"], v[probe], ctx.vdd / 2) for v in (a, b))
            assert len(ca) == len(cb) > 0, f"{probe} at {o * 1e12:.2f} ps: crossings differ"
            move = float(np.max(np.abs(ca - cb))) * 1e12
            assert move < LIMIT_PS, (f"{probe} at {o * 1e12:.2f} ps moves {move:.3f} ps "
                                     "when the step is halved")
