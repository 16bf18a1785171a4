"""The between-point check of constraint tables (terse.measure.between), on tables and
values written here; the searches themselves are tested in test_search.py."""

import math

import numpy as np
import pytest

from terse.liberty.parse import parse
from terse.liberty.tables import Table
from terse.measure import between as B

XS = [0.01, 0.5, 1.5]
YS = [0.01, 0.5, 1.5]
# every corner of every cell differs, so a lookup in the wrong cell or a swapped axis shows
VALUES = np.array([[0.100, 0.200, 0.350],
                   [0.020, 0.130, 0.290],
                   [-0.050, 0.070, 0.240]])
TABLE = Table(np.array(XS), np.array(YS), VALUES)


def test_probes_of_a_three_by_three_grid():
    ps = B.probes(XS, YS)
    assert len(ps) == 2 * 3 + 3 * 2 + 2 * 2
    kinds = [p.kind for p in ps]
    assert kinds.count(B.INDEX_1) == 6 and kinds.count(B.INDEX_2) == 6
    assert kinds.count(B.CENTRE) == 4
    assert B.Probe(1.0, 1.0, 1, 1) in ps            # the last interval of both axes
    assert B.Probe(1.0, 0.01, 1, None) in ps
    assert B.Probe(0.01, 1.0, None, 1) in ps
    assert all((p.x in XS) != (p.i is not None) for p in ps)
    assert all((p.y in YS) != (p.j is not None) for p in ps)


def test_sample_lies_in_the_last_interval():
    s = B.sample(XS, YS)
    assert B.Probe(1.0, 1.0, 1, 1) in s
    assert all(p.i == len(XS) - 2 for p in s)


@pytest.mark.parametrize("axis", [[0.5], [0.5, 0.5], [1.5, 0.5, 0.01]])
def test_garbled_axis_fails(axis):
    with pytest.raises(B.BetweenError, match="strictly increasing"):
        B.probes(axis, YS)


def test_bilinear_off_the_grid_in_both_axes():
    # the centre of the last cell: the mean of its four corners
    r = B.compare("t", TABLE, B.Probe(1.0, 1.0, 1, 1), 0.0)
    assert r.interpolated == pytest.approx((0.130 + 0.290 + 0.070 + 0.240) / 4, abs=1e-12)
    # first index_1 interval, last index_2 interval, off the middle in both axes
    x, y = 0.2, 1.2
    fx, fy = (x - 0.01) / 0.49, (y - 0.5) / 1.0
    hand = ((1 - fx) * (1 - fy) * 0.200 + fx * (1 - fy) * 0.130
            + (1 - fx) * fy * 0.350 + fx * fy * 0.290)
    assert TABLE.lookup(x, y) == pytest.approx(hand, abs=1e-12)
    # last index_1 interval, first index_2 interval
    x, y = 1.3, 0.1
    fx, fy = (x - 0.5) / 1.0, (y - 0.01) / 0.49
    hand = ((1 - fx) * (1 - fy) * 0.020 + fx * (1 - fy) * -0.050
            + (1 - fx) * fy * 0.130 + fx * fy * 0.070)
    assert TABLE.lookup(x, y) == pytest.approx(hand, abs=1e-12)


@pytest.mark.parametrize("error_ps, passes", [(4.9, True), (5.1, False), (-4.9, True),
                                              (-5.1, False)])
def test_errors_either_side_of_the_bound(error_ps, passes):
    p = B.Probe(1.0, 0.01, 1, None)
    at = TABLE.lookup(p.x, p.y)
    r = B.compare("t", TABLE, p, at + error_ps / 1000)
    assert r.error_ps == pytest.approx(error_ps, abs=1e-9)
    assert r.passes is passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_errors_in_both_orders(order):
    p = B.probes(XS, YS)
    rs = [B.compare("t", TABLE, p[0], TABLE.lookup(p[0].x, p[0].y) + 0.003),
          B.compare("t", TABLE, p[1], TABLE.lookup(p[1].x, p[1].y) - 0.007),
          B.compare("t", TABLE, p[2], TABLE.lookup(p[2].x, p[2].y) + 0.006)]
    w = B.worst(rs[::order])
    assert w.probe == p[1] and w.error_ps == pytest.approx(-7.0)


def test_worst_of_nothing_fails():
    with pytest.raises(B.BetweenError, match="no results"):
        B.worst([])


def test_missing_searched_value_fails():
    with pytest.raises(B.BetweenError, match="no searched value"):
        B.compare("t", TABLE, B.Probe(1.0, 1.0, 1, 1), math.nan)


def test_table_with_a_hole_fails():
    holed = Table(np.array(XS), np.array(YS), VALUES.copy())
    holed.values[0, 2] = math.nan         # as a table assembled from a failed search would be
    with pytest.raises(B.BetweenError, match="not numbers"):
        B.compare("t", holed, B.Probe(1.0, 1.0, 1, 1), 0.1)


def test_one_axis_table_fails():
    with pytest.raises(B.BetweenError, match="one-axis"):
        B.compare("t", Table(np.array(XS), None, VALUES[0]), B.Probe(1.0, 1.0, 1, 1), 0.1)


# ---- tables read from a library

LIB = """library (l) {
  lu_table_template (vio_3_3_1) { variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition; index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); }
  cell (c) { pin (D) { direction : input;
    timing () { related_pin : "CLK"; timing_type : setup_rising;
      rise_constraint (vio_3_3_1) { index_1 ("0.01, 0.5, 1.0, 1.5"); index_2 ("0.01, 0.5, 1.5");
        values ("0.1, 0.2, 0.35", "0.06, 0.16, 0.32", "0.02, 0.13, 0.29", "-0.05, 0.07, 0.24"); }
      fall_constraint (vio_3_3_1) { index_1 ("0.01, 0.5, 1.5"); index_2 ("0.01, 0.5, 1.5");
        values ("0.1, 0.2, 0.35", "0.02, 0.13, 0.29", "-0.05, 0.07, 0.24"); } } } }
}
"""


def test_library_table_keeps_its_own_axes():
    lib = parse(LIB, "case")
    t = B.library_table(lib, "c", "D", "CLK", "setup_rising", "rise_constraint")
    assert list(t.index_1) == [0.01, 0.5, 1.0, 1.5] and list(t.index_2) == YS
    f = B.library_table(lib, "c", "D", "CLK", "setup_rising", "fall_constraint")
    assert list(f.index_1) == XS


@pytest.mark.parametrize("cell, pin, timing_type, table, message", [
    ("c", "D", "hold_rising", "rise_constraint", "0 timing groups"),
    ("c", "D", "setup_rising", "cell_rise", "no cell_rise table"),
    ("x", "D", "setup_rising", "rise_constraint", "no cell"),
    ("c", "Q", "setup_rising", "rise_constraint", "Q"),
])
def test_missing_table_fails(cell, pin, timing_type, table, message):
    lib = parse(LIB, "case")
    with pytest.raises(B.BetweenError, match=message):
        B.library_table(lib, cell, pin, "CLK", timing_type, table)


def test_garbled_table_fails():
    """A row short of index_2: the parser or the table reader refuses it."""
    from terse.liberty.ast import LibertyError
    text = LIB.replace('"-0.05, 0.07, 0.24"); }\n      fall', '"-0.05, 0.07"); }\n      fall')
    assert text != LIB
    with pytest.raises((B.BetweenError, LibertyError)):
        B.library_table(parse(text, "case"), "c", "D", "CLK", "setup_rising", "rise_constraint")


# Two groups of one pin, related_pin and timing_type told apart by their when, as
# edfxtp_1's DE has them; each table's corners all differ.
WHEN_LIB = """library (l) {
  lu_table_template (vio_3_3_1) { variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition; index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); }
  cell (c) { pin (DE) { direction : input;
    timing () { related_pin : "CLK"; timing_type : setup_rising; when : "D&!Q";
      sdf_cond : "D & !Q";
      rise_constraint (vio_3_3_1) { index_1 ("0.01, 1.5"); index_2 ("0.01, 1.5");
        values ("0.11, 0.21", "0.31, 0.41"); } }
    timing () { related_pin : "CLK"; timing_type : setup_rising; when : "!D&Q";
      sdf_cond : "!D & Q";
      rise_constraint (vio_3_3_1) { index_1 ("0.01, 1.5"); index_2 ("0.01, 1.5");
        values ("0.12, 0.22", "0.32, 0.42"); } } } }
}
"""


@pytest.mark.parametrize("when, first", [("D&!Q", 0.11), ("!D&Q", 0.12)])
def test_library_table_takes_the_group_of_its_when(when, first):
    t = B.library_table(parse(WHEN_LIB, "case"), "c", "DE", "CLK", "setup_rising",
                        "rise_constraint", when)
    assert t.values[0][0] == first and t.values[1][1] == pytest.approx(first + 0.30)


def test_library_table_with_the_two_when_swapped_reads_the_other_values():
    text = WHEN_LIB.replace('"D&!Q"', '"X"').replace('"!D&Q"', '"D&!Q"').replace('"X"', '"!D&Q"')
    t = B.library_table(parse(text, "case"), "c", "DE", "CLK", "setup_rising",
                        "rise_constraint", "D&!Q")
    assert t.values[0][0] == 0.12


@pytest.mark.parametrize("when", ["D&!Q", "!D&Q"])
def test_group_without_its_when_fails(when):
    """Without one group's when, that condition finds no group."""
    text = WHEN_LIB.replace(f'when : "{when}";', "", 1)
    lib = parse(text, "case")
    with pytest.raises(B.BetweenError, match="0 timing groups"):
        B.library_table(lib, "c", "DE", "CLK", "setup_rising", "rise_constraint", when)


def test_two_when_groups_without_a_when_asked_fail():
    with pytest.raises(B.BetweenError, match="0 timing groups"):
        B.library_table(parse(WHEN_LIB, "case"), "c", "DE", "CLK", "setup_rising",
                        "rise_constraint")

# ---- refinement: which interval a failing probe blames

def results(errors: dict) -> list:
    """Results of every probe of the 3x3 grid, with the errors (ps) given by probe."""
    out = []
    for p in B.probes(XS, YS):
        e = errors.get((p.x, p.y), 0.0)
        out.append(B.compare("t", TABLE, p, TABLE.lookup(p.x, p.y) + e / 1000))
    return out


def blamed(rs) -> tuple[dict, dict]:
    f1, f2 = B.failing_intervals(rs)
    return ({k: round(v, 6) for k, v in f1.items()}, {k: round(v, 6) for k, v in f2.items()})


def test_index_1_probe_blames_its_index_1_interval():
    f1, f2 = blamed(results({(1.0, 0.01): 11.0}))
    assert f1 == {1: 11.0} and f2 == {}


def test_index_2_probe_blames_its_index_2_interval():
    f1, f2 = blamed(results({(0.01, 0.255): -7.0}))
    assert f1 == {} and f2 == {0: 7.0}


@pytest.mark.parametrize("side1, side2, axis", [(4.0, 2.0, 1), (2.0, 4.0, 2), (3.0, 3.0, 1)])
def test_centre_probe_blames_the_axis_that_errs_more(side1, side2, axis):
    errs = {(1.0, 1.0): 9.0, (1.0, 0.5): side1, (0.5, 1.0): side2}
    assert blamed(results(errs)) == (({1: 9.0}, {}) if axis == 1 else ({}, {1: 9.0}))


def test_passing_probes_blame_nothing():
    assert B.failing_intervals(results({(1.0, 0.01): 4.9, (1.0, 1.0): -4.9})) == ({}, {})


def test_split_adds_the_middle_of_each_interval():
    assert B.split(XS, [1]) == [0.01, 0.5, 1.0, 1.5]
    assert B.split(XS, {0, 1}) == [0.01, 0.255, 0.5, 1.0, 1.5]
    with pytest.raises(B.BetweenError, match="interval 2"):
        B.split(XS, [2])


@pytest.mark.parametrize("parent, half, cliff", [(10.0, 5.1, True), (10.0, 4.9, False),
                                                 (20.0, 9.9, False), (20.0, 10.0, True),
                                                 (-20.0, -10.0, True)])
def test_cliff_just_past_each_limit(parent, half, cliff):
    assert B.is_cliff(parent, half) is cliff


@pytest.mark.parametrize("at, below, above", [(1.13, 0.025, 0.125), (1.13, 0.125, 0.025),
                                              (0.51, -0.05, 0.05)])
def test_cliff_located_by_bisection(at, below, above):
    calls = []

    def value(x):
        calls.append(x)
        return (below if x < at else above) + 0.001 * x     # a slope on both plateaus

    c = B.locate_cliff(value, 0.5, 1.5, value(0.5), value(1.5))
    assert c.hi - c.lo <= B.CLIFF_RESOLUTION
    assert c.lo <= at <= c.hi
    assert c.height == pytest.approx(above - below, abs=0.002)
    assert len(calls) <= 2 + math.ceil(math.log2(1.0 / B.CLIFF_RESOLUTION))
    assert c.kept > 0.9 and c.is_cliff()


@pytest.mark.parametrize("slope", [-0.5, 0.5, -0.9])
def test_steep_slope_is_not_a_cliff(slope):
    """A smooth slope steep enough to leave more than the bound across the final
    bracket still halves with each added point."""
    c = B.locate_cliff(lambda x: 0.1 + slope * x, 0.01, 0.1, 0.1 + slope * 0.01,
                       0.1 + slope * 0.1)
    assert abs(c.height) * 1000 > B.BOUND_PS
    assert c.kept == pytest.approx(0.25, rel=1e-6)
    assert not c.is_cliff()


@pytest.mark.parametrize("jumps, height, cliff", [
    ((0.020, 0.0102, 0.0101), 0.0101, True),       # kept 0.505, 10.1 ps
    ((0.020, 0.0100, 0.0098), 0.0098, False),      # kept 0.49
    ((0.0051, 0.0051, 0.0051), 0.0051, True),      # 5.1 ps kept whole
    ((0.0049, 0.0049, 0.0049), 0.0049, False),     # 4.9 ps kept whole
    ((-0.020, -0.0102, -0.0101), -0.0101, True),   # a downward jump
])
def test_cliff_just_past_each_limit_after_bisection(jumps, height, cliff):
    c = B.Cliff(1.12, 1.14, 0.0, height, jumps)
    assert c.is_cliff() is cliff


def test_cliff_without_a_value_fails():
    with pytest.raises(B.BetweenError, match="no value"):
        B.locate_cliff(lambda x: math.nan, 0.5, 1.5, 0.0, 1.0)
    with pytest.raises(B.BetweenError, match="empty"):
        B.locate_cliff(lambda x: 0.0, 1.5, 0.5, 0.0, 1.0)


def test_refinement_target_short_of_the_bound():
    rs = results({(1.0, 0.01): 4.6})
    assert blamed(rs) == ({}, {})
    f1, f2 = B.failing_intervals(rs, 4.5)
    assert {k: round(v, 6) for k, v in f1.items()} == {1: 4.6} and f2 == {}
    assert B.failing_intervals(results({(1.0, 0.01): 4.4}), 4.5) == ({}, {})
