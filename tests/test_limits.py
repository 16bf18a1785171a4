"""An output's max_capacitance from its transition tables (terse.measure.limits), on
tables written here; the second simulation at the written limit is in
test_second_simulation.py."""

import numpy as np
import pytest

from terse.liberty.tables import Table
from terse.measure.limits import LimitError, load_at_transition, max_capacitance

SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.0005, 0.0618, 0.162]
# every corner differs; the slowest row (the largest transitions) is the middle one
RISE = Table(np.array(SLEWS), np.array(LOADS), np.array([[0.025, 0.66, 1.70],
                                                         [0.031, 0.70, 1.80],
                                                         [0.027, 0.68, 1.75]]))
FALL = Table(np.array(SLEWS), np.array(LOADS), np.array([[0.018, 0.27, 0.69],
                                                         [0.019, 0.28, 0.70],
                                                         [0.020, 0.29, 0.71]]))


def hand(lo_load, hi_load, lo_v, hi_v, limit):
    return lo_load + (limit - lo_v) / (hi_v - lo_v) * (hi_load - lo_load)


def test_limit_in_the_last_interval_off_the_grid():
    got = max_capacitance({"rise_transition": RISE, "fall_transition": FALL}, 1.5)
    assert got.reached and got.table == "rise_transition" and got.input_transition == 0.5
    assert got.load == pytest.approx(hand(0.0618, 0.162, 0.70, 1.80, 1.5), abs=1e-12)
    # STA's own lookup at that load gives the limit on the deciding row, less elsewhere
    assert RISE.lookup(0.5, got.load) == pytest.approx(1.5, abs=1e-12)
    assert RISE.lookup(0.01, got.load) < 1.5 and FALL.lookup(1.5, got.load) < 1.5


def test_limit_in_the_first_interval():
    got = load_at_transition("rise_transition", RISE, 0.5)
    assert got.input_transition == 0.5
    assert got.load == pytest.approx(hand(0.0005, 0.0618, 0.031, 0.70, 0.5), abs=1e-12)


@pytest.mark.parametrize("limit, reached", [(1.799, True), (1.801, False)])
def test_limit_just_inside_and_just_past_the_grid(limit, reached):
    got = load_at_transition("rise_transition", RISE, limit)
    assert got.reached is reached
    if reached:
        assert got.load < 0.162 and got.load == pytest.approx(0.162, abs=1e-4)
    else:
        assert got.load == 0.162 and got.table is None


@pytest.mark.parametrize("order", [1, -1])
def test_largest_transition_decides_in_both_orders(order):
    # rows in both orders, and the two tables in both orders
    rise = Table(np.array(SLEWS), np.array(LOADS), RISE.values[::order].copy())
    tables = dict(list({"rise_transition": rise, "fall_transition": FALL}.items())[::order])
    got = max_capacitance(tables, 1.5)
    assert got.table == "rise_transition"
    assert got.load == pytest.approx(hand(0.0618, 0.162, 0.70, 1.80, 1.5), abs=1e-12)
    slower_fall = Table(np.array(SLEWS), np.array(LOADS), FALL.values * 3)
    tables = dict(list({"rise_transition": RISE, "fall_transition": slower_fall}.items())[::order])
    assert max_capacitance(tables, 1.5).table == "fall_transition"


def test_no_row_reaches_the_limit():
    got = max_capacitance({"fall_transition": FALL}, 1.5)
    assert not got.reached and got.load == 0.162


def test_missing_or_garbled_tables_fail():
    with pytest.raises(LimitError, match="no transition tables"):
        max_capacitance({}, 1.5)
    with pytest.raises(LimitError, match="not a positive"):
        max_capacitance({"rise_transition": RISE}, 0.0)
    holed = Table(np.array(SLEWS), np.array(LOADS), RISE.values.copy())
    holed.values[1, 2] = np.nan
    with pytest.raises(LimitError, match="not numbers"):
        max_capacitance({"rise_transition": holed}, 1.5)
    bent = Table(np.array(SLEWS), np.array(LOADS), RISE.values.copy())
    bent.values[2, 2] = 0.5
    with pytest.raises(LimitError, match="row 3 .* does not increase"):
        max_capacitance({"rise_transition": bent}, 1.5)
    with pytest.raises(LimitError, match="one-axis"):
        max_capacitance({"rise_transition": Table(np.array(LOADS), None, RISE.values[0])}, 1.5)
    short = Table(np.array(SLEWS), np.array(LOADS[:2]), RISE.values[:, :2].copy())
    with pytest.raises(LimitError, match="different loads"):
        max_capacitance({"rise_transition": RISE, "fall_transition": short}, 1.5)
