"""NLDM tables: OpenSTA-style lookup and write-back through Liberty text."""

from pathlib import Path

import numpy as np
import pytest

from terse.liberty import (
    ComplexAttribute,
    Group,
    LibertyError,
    Table,
    format_number,
    parse,
    parse_file,
    pin,
    table,
    timings,
    write,
)

SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"

# values[i][j] sits at (index_1[i], index_2[j]).  No cell is a plane
# (1 + 5 != 2 + 3, 5 + 20 != 9 + 11, ...), so the interval used matters.
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [
    [1.0, 2.0, 4.0],
    [3.0, 5.0, 9.0],
    [6.0, 11.0, 20.0],
]


@pytest.fixture
def grid():
    return Table(INDEX_1, INDEX_2, VALUES)


def test_lookup_on_grid_points(grid):
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert grid.lookup(x1, x2) == VALUES[i][j]
    assert grid.lookup(4.0, 10.0) == 6.0  # rows run over index_1


@pytest.mark.parametrize(
    "x1, x2, expected",
    [
        # first cell, middle: (1 + 2 + 3 + 5) / 4
        (1.5, 15.0, 2.75),
        # first interval of index_1, last of index_2; dx1 = 0.25, dx2 = 0.5, corners 2 5 9 4:
        # .75*.5*2 + .25*.5*5 + .25*.5*9 + .75*.5*4
        (1.25, 30.0, 4.0),
        # last interval of both; dx1 = 0.75, dx2 = 0.25, corners 5 11 20 9:
        # .25*.75*5 + .75*.75*11 + .75*.25*20 + .25*.25*9
        (3.5, 25.0, 11.4375),
        # above both ends, from the last cell; dx1 = (6-2)/2 = 2, dx2 = (50-20)/20 = 1.5:
        # (-1)(-.5)*5 + 2(-.5)*11 + 2*1.5*20 + (-1)(1.5)*9 = 2.5 - 11 + 60 - 13.5
        (6.0, 50.0, 38.0),
        # below both ends, from the first cell; dx1 = -1, dx2 = -0.5, corners 1 3 5 2:
        # 2*1.5*1 + (-1)(1.5)*3 + (-1)(-.5)*5 + 2(-.5)*2 = 3 - 4.5 + 2.5 - 2
        (0.0, 5.0, -1.0),
        # below index_1, above index_2; dx1 = -0.5, dx2 = 1.5, corners 2 5 9 4:
        # 1.5(-.5)*2 + (-.5)(-.5)*5 + (-.5)(1.5)*9 + 1.5*1.5*4 = -1.5 + 1.25 - 6.75 + 9
        (0.5, 50.0, 2.0),
    ],
)
def test_lookup_off_grid(grid, x1, x2, expected):
    assert grid.lookup(x1, x2) == pytest.approx(expected, abs=1e-12)


def test_lookup_1d():
    t = Table([1.0, 2.0, 4.0], None, [3.0, 5.0, 11.0])
    assert t.ndim == 1 and t.values.shape == (3,)
    assert [t.lookup(x) for x in (1.0, 2.0, 4.0)] == [3.0, 5.0, 11.0]
    assert t.lookup(1.5) == 4.0
    assert t.lookup(3.0) == 8.0  # last interval, slope 3
    assert t.lookup(5.0) == 14.0  # extrapolated from the last interval
    assert t.lookup(0.0) == 1.0  # extrapolated from the first interval


def test_unequal_rows_fail():
    with pytest.raises(LibertyError, match="values row 2 has 2 numbers; index_2 has 3"):
        Table(INDEX_1, INDEX_2, [[1, 2, 3], [4, 5], [6, 7, 8]])
    group = Group(
        "cell_rise",
        ['"del_1_3_3"'],
        [
            ComplexAttribute("index_1", ['"1, 2, 4"']),
            ComplexAttribute("index_2", ['"10, 20, 40"']),
            ComplexAttribute("values", ['"1, 2, 4"', '"3, 5, 9"', '"6, 11"']),
        ],
    )
    with pytest.raises(LibertyError, match=r'cell_rise \("del_1_3_3"\): values row 3 has 2'):
        Table.from_group(group)
    with pytest.raises(LibertyError, match="index_2 is not strictly increasing"):
        Table(INDEX_1, [10.0, 10.0, 40.0], VALUES)


def test_format_number_is_the_kit_format():
    assert format_number(0.01) == "0.0100000000"
    assert format_number(-0.0004267) == "-0.0004267000"
    assert format_number(25) == "25.000000000"
    assert format_number(100) == "100.00000000"
    assert format_number(101865.71) == "101865.71000"
    assert format_number(9.99999999999) == "10.000000000"
    assert format_number(-1e-12) == "0.0000000000"


def test_parsed_table_writes_back_the_same_text():
    lib = parse_file(SMALL)
    (arc,) = timings(pin(lib.group("cell"), "Q"))
    for name in ("cell_rise", "rise_transition"):
        group = arc.group.group(name)
        assert Table.from_group(group).to_group(name, "del_1_3_3") == group
    assert table(arc, "cell_rise").lookup(0.1224740000, 0.0090016200) == 0.3697138


def test_to_group_write_parse_gives_the_same_numbers():
    rng = np.random.default_rng(7)
    index_1 = np.cumsum(rng.uniform(0.01, 0.5, 7))
    index_2 = np.cumsum(rng.uniform(0.0005, 0.03, 7))
    t2 = Table(index_1, index_2, rng.uniform(-2.0, 2.0, (7, 7)))
    t1 = Table(index_1[:3], None, rng.uniform(-2.0, 2.0, 3))
    lib = Group("library", ['"t"'], [Group("timing", [], [])])
    lib.items[0].items += [t2.to_group("cell_rise", "del_1_7_7"), t1.to_group("rise_constraint", "constraint_3_0_1")]

    back = parse(write(lib)).group("timing")
    r2 = Table.from_group(back.group("cell_rise"))
    r1 = Table.from_group(back.group("rise_constraint"))
    for got, sent in ((r2, t2), (r1, t1)):
        assert got.values.shape == sent.values.shape
        # ten decimals: written numbers are within half of 1e-10
        np.testing.assert_allclose(got.index_1, sent.index_1, rtol=0, atol=5.01e-11)
        np.testing.assert_allclose(got.values, sent.values, rtol=0, atol=5.01e-11)
    assert r1.index_2 is None
    np.testing.assert_allclose(r2.index_2, t2.index_2, rtol=0, atol=5.01e-11)
    # numbers read from text come back exactly
    again = Table.from_group(r2.to_group("cell_rise", "del_1_7_7"))
    assert np.array_equal(again.values, r2.values) and np.array_equal(again.index_2, r2.index_2)


def test_index_from_template():
    lib = parse_file(SMALL)
    template = lib.group("lu_table_template", "constraint_3_0_1")
    group = Group("rise_constraint", ['"constraint_3_0_1"'], [ComplexAttribute("values", ['"5, 6, 7"'])])
    t = Table.from_group(group, template)
    assert t.index_1.tolist() == [1.0, 2.0, 3.0] and t.lookup(2.5) == 6.5
    with pytest.raises(LibertyError, match="needs index_1 and values"):
        Table.from_group(group)
