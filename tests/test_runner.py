"""How the runner splits analyses into decks."""

import pytest

from terse.spice.ngspice import DECK_SIZE, _chunks


@pytest.mark.parametrize("n", [1, 19, 20, 21, 39, 40, 41, 121, 139, 1000])
def test_decks_hold_at_least_deck_size_and_even(n):
    chunks = _chunks(list(range(n)), DECK_SIZE)
    assert [x for c in chunks for x in c] == list(range(n))
    sizes = [len(c) for c in chunks]
    assert max(sizes) - min(sizes) <= 1
    if n >= DECK_SIZE:
        assert min(sizes) >= DECK_SIZE
    else:
        assert sizes == [n]


def test_no_analyses_no_deck():
    assert _chunks([], DECK_SIZE) == []
