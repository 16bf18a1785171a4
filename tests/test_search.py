"""Constraint search (terse.measure.search) against synthetic flops.

A synthetic flop stands in for ngspice: below its bare boundary `bare` capture
fails; above it the CLK->Q delay is

    delay(offset) = nominal * (1 + a * exp(-(offset - bare) / tau))

so the pushout criterion delay = PUSHOUT_FACTOR x nominal is met at

    root = bare + tau * ln(a / (PUSHOUT_FACTOR - 1)).
"""

import math
import re

import pytest

from terse.measure.outcome import CAPTURED, FAILED
from terse.measure.search import (
    BARE_END,
    BRACKET_END,
    MAX_ROUNDS,
    PUSHOUT_FACTOR,
    ROUND0_NEAR,
    Point,
    Search,
    SearchError,
    run,
)

PS = 1e-12
NOMINAL = 100 * PS


class Flop:
    """delay(offset) of a flop whose pushout root lies `gap` above its bare boundary."""

    def __init__(self, bare: float, gap: float, a: float = 1.0):
        self.bare = bare
        self.a = a
        self.tau = gap / math.log(a / (PUSHOUT_FACTOR - 1))
        self.root = bare + gap

    def __call__(self, offset: float):
        if offset <= self.bare:
            return (FAILED, None)
        return (CAPTURED, self.delay(offset))

    def delay(self, offset: float) -> float:
        return NOMINAL * (1 + self.a * math.exp(-(offset - self.bare) / self.tau))


def evaluator(flops: dict):
    """One round of every search: each offset through its search's synthetic flop."""

    def evaluate(asks):
        return [[flops[s.name](o) for o in offs] for s, offs in asks]

    return evaluate


def solve(flop: Flop, name: str = "dfxtp_1 D setup_rising rise [0.01, 0.01]",
          guess: float = 0.0, limit: float = 1000 * PS, bare_boundary: bool = True,
          start=None) -> Search:
    s = Search(name, NOMINAL, limit, guess, bare_boundary=bare_boundary)
    if start is not None:
        s.start = start
    run([s], evaluator({name: flop}))
    return s


def assert_final_bracket(s: Search, flop: Flop) -> None:
    """The criterion bracket is at most BRACKET_END wide and straddles the root; the
    bare bracket holds the bare boundary and is at most BARE_END wide."""
    lo, hi = s.bracket()
    assert 0 < hi - lo <= BRACKET_END
    assert lo < flop.root <= hi
    lo_pt = next(p for p in s.points if p.offset == lo)
    hi_pt = next(p for p in s.points if p.offset == hi)
    assert not s.passes(lo_pt) and s.passes(hi_pt)
    if lo_pt.outcome == CAPTURED:
        assert lo_pt.delay > PUSHOUT_FACTOR * NOMINAL
    assert hi_pt.delay <= PUSHOUT_FACTOR * NOMINAL
    b_lo, b_hi = s.bare()
    assert 0 < b_hi - b_lo <= BARE_END
    assert b_lo <= flop.bare < b_hi


# ---- a failed capture inside the first bracket

@pytest.mark.parametrize("bare, gap", [
    (-8 * PS, 2.0 * PS),     # round 0 (-20 failed, -5 passes): the first bracket's low end failed
    (-6 * PS, 0.1 * PS),     # root 0.1 ps above the bare boundary
    (-6 * PS, 0.01 * PS),    # root and bare boundary share the final bracket
])
def test_failed_capture_inside_first_bracket_still_ends(bare, gap):
    flop = Flop(bare, gap)
    name = "dfxtp_1 D setup_rising rise [0.01, 0.01]"
    s = Search(name, NOMINAL, 1000 * PS, bare_boundary=True)
    offs = s.next_offsets()
    s.add(offs, [flop(o) for o in offs])
    lo, hi = s.bracket()
    assert next(p for p in s.points if p.offset == lo).outcome == FAILED
    assert hi - lo > BRACKET_END
    run([s], evaluator({name: flop}))
    assert s.done
    assert_final_bracket(s, flop)
    v = s.value()
    lo, hi = s.bracket()
    assert lo <= v <= hi
    assert abs(v - flop.root) <= BRACKET_END


def test_root_and_bare_boundary_in_one_bracket_gives_passing_end():
    """A final criterion bracket whose low end is a failed capture: the passing end is
    the value (the curve is not known below it)."""
    flop = Flop(-6 * PS, 0.01 * PS)
    s = Search("dfxtp_1 D setup_rising rise [0.01, 0.01]", NOMINAL, 1000 * PS)
    offs = [-6.1 * PS, -5.9 * PS, 20 * PS]
    s.add(offs, [flop(o) for o in offs])
    lo, hi = s.bracket()
    assert (lo, hi) == (-6.1 * PS, -5.9 * PS)
    assert next(p for p in s.points if p.offset == lo).outcome == FAILED
    assert s.value() == hi


# ---- sign and reach

def test_negative_constraint_keeps_its_sign():
    flop = Flop(-45 * PS, 8 * PS)
    assert flop.root == pytest.approx(-37 * PS, rel=1e-9, abs=0)
    s = solve(flop, "dfxtp_1 D hold_rising fall [0.5, 0.5]")
    v = s.value()
    assert v < 0
    assert abs(v - flop.root) <= BRACKET_END
    assert_final_bracket(s, flop)


def test_far_root_found_by_widening():
    flop = Flop(690 * PS, 10 * PS)
    s = solve(flop, "dfxtp_1 D setup_rising fall [1.5, 1.5]", limit=2000 * PS)
    assert s.rounds > 1
    v = s.value()
    assert abs(v - 700 * PS) <= BRACKET_END
    assert_final_bracket(s, flop)


def test_far_negative_root_found_by_widening():
    flop = Flop(-710 * PS, 10 * PS)
    s = solve(flop, "dfxtp_1 D hold_rising rise [1.5, 1.5]", limit=2000 * PS)
    v = s.value()
    assert abs(v - (-700 * PS)) <= BRACKET_END
    assert_final_bracket(s, flop)


@pytest.mark.parametrize("root, found", [(490 * PS, True), (510 * PS, False)])
def test_root_just_inside_and_just_past_the_limit(root, found):
    flop = Flop(root - 10 * PS, 10 * PS)
    name = "dfxtp_1 D setup_rising rise [0.01, 1.5]"
    if found:
        s = solve(flop, name, limit=500 * PS)
        assert abs(s.value() - root) <= BRACKET_END
    else:
        with pytest.raises(SearchError, match=rf"{re.escape(name)}: unbracketed: every offset "
                                              r"up to 500.0 ps fails"):
            solve(flop, name, limit=500 * PS)


def test_out_of_rounds_raises_naming_search():
    s = Search("slow search", NOMINAL, 1000 * PS)
    s.rounds = MAX_ROUNDS
    with pytest.raises(SearchError, match=f"slow search: .*after {MAX_ROUNDS} rounds"):
        s.next_offsets()


def test_warm_start_far_from_root():
    flop = Flop(-45 * PS, 8 * PS)
    s = solve(flop, guess=300 * PS)
    assert abs(s.value() - flop.root) <= BRACKET_END
    assert_final_bracket(s, flop)


def test_several_searches_in_one_run():
    flops = {"setup rise": Flop(-8 * PS, 2 * PS), "hold fall": Flop(-45 * PS, 8 * PS),
             "setup fall": Flop(690 * PS, 10 * PS)}
    searches = [Search(n, NOMINAL, 2000 * PS, bare_boundary=True) for n in flops]
    rounds = []
    run(searches, evaluator(flops), progress=lambda d, n: rounds.append((d, n)))
    for s in searches:
        assert abs(s.value() - flops[s.name].root) <= BRACKET_END
        assert_final_bracket(s, flops[s.name])
    assert rounds[-1] == (3, 3)


# ---- the criterion at its limit

@pytest.mark.parametrize("order", ["pass first", "fail first"])
def test_criterion_just_past_its_limit(order):
    s = Search("limit", NOMINAL, 1000 * PS)
    ok = Point(10 * PS, CAPTURED, 1.049 * NOMINAL)
    bad = Point(0.0, CAPTURED, 1.051 * NOMINAL)
    assert s.passes(ok)
    assert not s.passes(bad)
    assert s.passes(Point(0.0, CAPTURED, PUSHOUT_FACTOR * NOMINAL))
    assert not s.passes(Point(0.0, FAILED, None))
    pts = [ok, bad] if order == "pass first" else [bad, ok]
    s.add([p.offset for p in pts], [(p.outcome, p.delay) for p in pts])
    assert s.bracket() == (0.0, 10 * PS)


# ---- inconsistent points

def test_pass_below_fail_raises_naming_search():
    s = Search("dfxtp_1 D setup_rising rise [0.5, 0.01]", NOMINAL, 1000 * PS)
    s.add([-10 * PS, 0.0, 10 * PS],
          [(CAPTURED, NOMINAL), (CAPTURED, 2 * NOMINAL), (CAPTURED, NOMINAL)])
    with pytest.raises(SearchError, match=r"dfxtp_1 D setup_rising rise \[0.5, 0.01\].*two "
                                          r"crossings"):
        s.next_offsets()
    with pytest.raises(SearchError, match="two crossings"):
        s.value()


def test_capture_failing_above_a_capture_raises():
    s = Search("dfxtp_1 D hold_rising fall [0.01, 1.5]", NOMINAL, 1000 * PS)
    s.add([-10 * PS, 0.0], [(CAPTURED, 2 * NOMINAL), (FAILED, None)])
    with pytest.raises(SearchError, match=r"dfxtp_1 D hold_rising fall .*capture fails"):
        s.next_offsets()


def test_capture_failing_above_a_pass_raises():
    s = Search("above a pass", NOMINAL, 1000 * PS)
    s.add([-10 * PS, 0.0], [(CAPTURED, NOMINAL), (FAILED, None)])
    with pytest.raises(SearchError, match="above a pass"):
        s.check()


def test_unbracketed_always_passes_raises_naming_search():
    name = "dfxtp_1 D setup_rising rise [1.5, 1.5]"
    with pytest.raises(SearchError, match=rf"{re.escape(name)}: unbracketed"):
        run([Search(name, NOMINAL, 500 * PS)],
            evaluator({name: lambda o: (CAPTURED, NOMINAL)}))


def test_unbracketed_always_fails_raises_naming_search():
    name = "dfxtp_1 D hold_rising fall [1.5, 1.5]"
    with pytest.raises(SearchError, match=rf"{re.escape(name)}: unbracketed"):
        run([Search(name, NOMINAL, 500 * PS)], evaluator({name: lambda o: (FAILED, None)}))


def test_capture_never_failing_raises_naming_search():
    # The criterion is bracketed (slow captures below 0) but capture never fails.
    name = "never fails"

    def flop(o):
        return (CAPTURED, NOMINAL if o > 0 else 2 * NOMINAL)

    with pytest.raises(SearchError, match="never fails: capture never fails"):
        run([Search(name, NOMINAL, 500 * PS, bare_boundary=True)], evaluator({name: flop}))
    # A library's search does not look for the bare boundary, so it ends.
    s = Search(name, NOMINAL, 500 * PS)
    run([s], evaluator({name: flop}))
    assert s.done and abs(s.value()) <= BRACKET_END


def test_value_before_end_raises():
    s = Search("early", NOMINAL, 1000 * PS)
    s.add([-20 * PS, 20 * PS], [(FAILED, None), (CAPTURED, NOMINAL)])
    with pytest.raises(SearchError, match="early: not ended"):
        s.value()
    with pytest.raises(SearchError, match="early: no bare"):
        Search("early", NOMINAL, 1000 * PS, bare_boundary=True).bare()
    with pytest.raises(SearchError, match="early: the bare boundary was not asked for"):
        Search("early", NOMINAL, 1000 * PS).bare()


# ---- outcomes

@pytest.mark.parametrize("outcome", ["held", "Captured", "", "garbled"])
def test_unknown_outcome_raises(outcome):
    s = Search("dfxtp_1 D setup_rising rise [0.01, 0.01]", NOMINAL, 1000 * PS)
    with pytest.raises(SearchError, match="unknown outcome"):
        s.add([0.0], [(outcome, NOMINAL)])


def test_result_count_must_match_offsets():
    s = Search("count", NOMINAL, 1000 * PS)
    with pytest.raises(ValueError):
        s.add([0.0, 1 * PS], [(CAPTURED, NOMINAL)])


# ---- cost: the bare boundary only where asked, round 0 near an interpolated start

def transients(s: Search) -> int:
    return len(s.points)


@pytest.mark.parametrize("bare, gap", [(-8 * PS, 2.0 * PS), (-45 * PS, 8 * PS),
                                       (690 * PS, 10 * PS)])
def test_without_bare_boundary_ends_sooner(bare, gap):
    flop = Flop(bare, gap)
    with_bare = solve(flop, limit=2000 * PS, bare_boundary=True)
    without = solve(flop, limit=2000 * PS, bare_boundary=False)
    assert abs(without.value() - flop.root) <= BRACKET_END
    assert abs(without.value() - with_bare.value()) <= BRACKET_END
    b = without.bracket()
    assert b[1] - b[0] <= BRACKET_END and b[0] <= flop.root <= b[1]
    assert transients(without) < transients(with_bare)


@pytest.mark.parametrize("miss", [-2.5 * PS, 2.5 * PS, -11 * PS, 11 * PS])
def test_interpolated_start_ends_in_few_transients(miss):
    """A start a few ps from the root (either side) brackets in round 0 and ends in
    two rounds more at most."""
    flop = Flop(-20 * PS, 6 * PS)
    s = solve(flop, guess=flop.root + miss, bare_boundary=False, start=ROUND0_NEAR)
    assert abs(s.value() - flop.root) <= BRACKET_END
    assert s.rounds <= 3
    assert transients(s) <= len(ROUND0_NEAR) + 12


@pytest.mark.parametrize("miss", [-60 * PS, 60 * PS])
def test_interpolated_start_far_off_still_ends(miss):
    """A start outside round 0's reach widens, on the side the points say."""
    flop = Flop(-20 * PS, 6 * PS)
    s = solve(flop, guess=flop.root + miss, bare_boundary=False, start=ROUND0_NEAR)
    assert abs(s.value() - flop.root) <= BRACKET_END
