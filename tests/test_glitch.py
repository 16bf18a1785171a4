"""Glitch measurement and glitch searches on synthetic outputs."""

import math
import re

import numpy as np
import pytest

from terse.measure.glitch import GlitchError, limit, peak_excursion
from terse.measure.outcome import CAPTURED, FAILED, HELD
from terse.measure.search import BRACKET_END, Glitch, Search, SearchError, run

PS = 1e-12
NS = 1e-9
VDD = 1.8
LIMIT = limit(VDD)


def pulses(rail, *bumps):
    """A 10 ns output on `rail` with triangular bumps given as (centre, height)."""
    t = np.linspace(0.0, 10 * NS, 1001)
    v = np.full_like(t, rail)
    for centre, height in bumps:
        v += height * np.clip(1 - np.abs(t - centre) / (0.2 * NS), 0, None)
    return t, v


# ---- peak excursion

@pytest.mark.parametrize("first, second", [
    (0.20, -0.30),
    (-0.30, 0.20),
    (0.30, -0.20),
    (-0.20, 0.30),
])
def test_greater_pulse_decides(first, second):
    t, v = pulses(0.0, (3 * NS, first), (6 * NS, second))
    assert peak_excursion(t, v, 0.0, 1 * NS, 9 * NS) == pytest.approx(0.30)


def test_dip_below_high_rail():
    t, v = pulses(VDD, (4 * NS, -0.25), (7 * NS, 0.05))
    assert peak_excursion(t, v, VDD, 1 * NS, 9 * NS) == pytest.approx(0.25)


def test_pulse_before_window_is_not_counted():
    t, v = pulses(0.0, (1 * NS, 1.5), (6 * NS, 0.05))
    assert peak_excursion(t, v, 0.0, 2 * NS, 9 * NS) == pytest.approx(0.05)


def test_window_ends_are_interpolated():
    # coarse ramp, both ends between samples
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    rising = np.array([0.0, 0.1, 0.2, 0.3])
    assert peak_excursion(t, rising, 0.0, 0.2 * NS, 1.5 * NS) == pytest.approx(0.15)
    assert peak_excursion(t, rising[::-1], 0.0, 0.5 * NS, 2.6 * NS) == pytest.approx(0.25)


# ---- garbled input

def test_bad_windows_and_waveforms_raise():
    t, v = pulses(0.0, (5 * NS, 0.1))
    with pytest.raises(GlitchError, match="empty window"):
        peak_excursion(t, v, 0.0, 5 * NS, 5 * NS)
    with pytest.raises(GlitchError, match="empty window"):
        peak_excursion(t, v, 0.0, 6 * NS, 5 * NS)
    with pytest.raises(GlitchError, match="outside the analysis"):
        peak_excursion(t, v, 0.0, -1 * NS, 5 * NS)
    with pytest.raises(GlitchError, match="outside the analysis"):
        peak_excursion(t, v, 0.0, 5 * NS, 12 * NS)

    broken = v.copy()
    broken[500] = np.nan
    with pytest.raises(GlitchError, match="not numbers"):
        peak_excursion(t, broken, 0.0, 1 * NS, 9 * NS)

    with pytest.raises(GlitchError, match="unequal length"):
        peak_excursion(t, v[:-1], 0.0, 1 * NS, 9 * NS)
    with pytest.raises(GlitchError, match="under two samples"):
        peak_excursion([0.0], [0.0], 0.0, 0.0, 1 * NS)


@pytest.mark.parametrize("vdd", [0.0, -1.8])
def test_limit_needs_a_positive_supply(vdd):
    with pytest.raises(GlitchError, match="not a positive voltage"):
        limit(vdd)


# ---- the limit

def glitch_search(name="dfrtp_4 RESET_B removal_rising [0.5, 0.5]", limit_ps=1000):
    return Search(name, math.nan, limit_ps * PS, criterion=Glitch(LIMIT))


def test_limit_just_past_each_side():
    assert LIMIT == pytest.approx(0.18)
    s = glitch_search()
    c = s.criterion
    assert s.passes(c.point(10 * PS, HELD, 0.099 * VDD))
    assert not s.passes(c.point(0.0, HELD, 0.101 * VDD))
    assert not s.passes(c.point(20 * PS, FAILED, 0.0))


# ---- searches against a synthetic cell

class Cell:
    """Flips below `flip`; above it holds with peak = height * exp(-(offset - flip) / tau)."""

    def __init__(self, flip, height=0.5 * VDD, tau=30 * PS):
        self.flip = flip
        self.height = height
        self.tau = tau

    @property
    def root(self):
        return self.flip + self.tau * math.log(self.height / LIMIT)

    def __call__(self, offset):
        if offset <= self.flip:
            return (FAILED, VDD)
        return (HELD, self.height * math.exp(-(offset - self.flip) / self.tau))


def evaluator(cells):
    def evaluate(asks):
        return [[cells[s.name](o) for o in offs] for s, offs in asks]

    return evaluate


def solve(cell, name):
    s = glitch_search(name)
    run([s], evaluator({name: cell}))
    return s


@pytest.mark.parametrize("flip", [20 * PS, -90 * PS])
def test_search_finds_the_root(flip):
    cell = Cell(flip)
    assert (cell.root > 0) == (flip > 0)
    s = solve(cell, "dfrtp_4 RESET_B removal_rising [0.01, 0.5]")
    assert s.done
    lo, hi = s.bracket()
    assert 0 < hi - lo <= BRACKET_END
    assert lo < cell.root <= hi
    assert abs(s.value() - cell.root) <= BRACKET_END


def test_step_like_cell_ends_at_the_flip():
    # the hold is clean right above the flip, so the flip is the constraint
    flip = -15 * PS
    name = "dfrtp_4 RESET_B removal_rising [1.5, 0.01]"

    def cell(offset):
        return (FAILED, VDD) if offset <= flip else (HELD, 0.005)

    s = glitch_search(name)
    run([s], evaluator({name: cell}))
    assert s.done
    assert flip < s.value() <= flip + BRACKET_END


# ---- searches that must fail by name

def test_output_that_never_moves_raises():
    name = "dfrtp_4 RESET_B removal_rising [0.5, 1.5]"
    with pytest.raises(SearchError, match=rf"^{re.escape(name)}: unbracketed"):
        run([glitch_search(name, limit_ps=500)],
            evaluator({name: lambda o: (HELD, 0.0)}))


def test_flip_above_a_hold_raises():
    name = "dfrtp_4 RESET_B removal_rising [1.5, 1.5]"

    def cell(offset):
        return (FAILED, VDD) if offset > 0 else (HELD, 0.5 * VDD)

    with pytest.raises(SearchError, match=rf"^{re.escape(name)}: the output flips"):
        run([glitch_search(name)], evaluator({name: cell}))


# ---- refusals

def test_glitch_search_refuses_bare_boundary():
    with pytest.raises(ValueError, match="pushout criterion only"):
        Search("bare", math.nan, 1000 * PS, bare_boundary=True, criterion=Glitch(LIMIT))


def test_glitch_search_refuses_a_capture():
    s = glitch_search("capture")
    with pytest.raises(SearchError, match="capture: unknown outcome"):
        s.add([0.0], [(CAPTURED, 0.0)])
