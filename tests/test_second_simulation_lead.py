"""dfxtp_1's written hold of rising D against a search with the deck's lead doubled.

The committed tt library's hold_rising rise_constraint at the first grid point and one
search of that point with the flop deck's lead doubled must agree within the search's
bracket, and the value the 0.3 ns lead gave must miss it.  The test stands apart from
tests/test_second_simulation.py, which signoff's planted faults run again.
"""

from pathlib import Path

from resim import search_twice_the_lead, written_first

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"


# the hold of rising D at the first point that the decks wrote with a 0.3 ns lead,
# run 20261221T050529Z-8da520e3, 12.6 ps more pessimistic than a converged lead
OLD_HOLD_RISE = -17.391e-12
BRACKET = 0.25e-12


def test_written_hold_rise_against_twice_the_lead():
    """The committed hold of rising D at the first grid point and one search of it
    with the deck's lead doubled agree within the search's bracket, which the value the
    0.3 ns lead gave misses."""
    lib = (Path(__file__).resolve().parents[1] / "libraries" / CORNER
           / f"terse_sky130_fd_sc_hd_seq__{CORNER}.lib")
    written = written_first(lib, CELL, "D", "CLK", "hold_rising", "rise_constraint")
    doubled = search_twice_the_lead(CELL, "D", "hold_rising", "rise_constraint", CORNER,
                                    written)
    assert abs(written - doubled) <= BRACKET, (
        f"written {written * 1e12:.3f} ps, twice the lead {doubled * 1e12:.3f} ps")
    assert abs(OLD_HOLD_RISE - doubled) > BRACKET
