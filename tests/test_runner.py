"""How the runner splits analyses into decks."""

import pytest

from terse.spice.ngspice import DECK_SIZE, _chunks


@pytest.mark.parametrize("n", [1, DECK_SIZE - 1, DECK_SIZE, DECK_SIZE + 1, 2 * DECK_SIZE - 1,
                               2 * DECK_SIZE, 2 * DECK_SIZE + 1, 121, 139, 1000])
def test_decks_hold_at_least_deck_size_and_even(n):
    chunks = _chunks(list(range(n)), DECK_SIZE)
    assert [x for c in chunks for x in c] == list(range(n))
    sizes = [len(c) for c in chunks]
    assert max(sizes) - min(sizes) <= 1
    if n >= DECK_SIZE:
        assert min(sizes) >= DECK_SIZE
    else:
        assert sizes == [n]


@pytest.mark.parametrize("n, most, decks", [(1000, 2, 2), (1000, 8, 8), (2 * DECK_SIZE - 1, 8, 1),
                                            (2 * DECK_SIZE, 8, 2), (2 * DECK_SIZE, 1, 1),
                                            (5 * DECK_SIZE, 3, 3)])
def test_no_more_decks_than_workers(n, most, decks):
    chunks = _chunks(list(range(n)), DECK_SIZE, most)
    assert len(chunks) == decks
    assert [x for c in chunks for x in c] == list(range(n))
    sizes = [len(c) for c in chunks]
    assert max(sizes) - min(sizes) <= 1


def test_no_analyses_no_deck():
    assert _chunks([], DECK_SIZE) == []


# ---- a failed deck names its analyses

def _failing_runner(monkeypatch, tmp_path, fail):
    """A Runner whose decks run through fail(text, stem) instead of ngspice, with an
    empty cache."""
    import numpy as np

    from terse.spice import cache, ngspice

    def run_deck(text, folder, raw_names, tstops, stem="deck"):
        fail(text, stem)
        return [{"time": np.array([0.0, t])} for t in tstops]
    monkeypatch.setattr(ngspice, "run_deck", run_deck)
    monkeypatch.setattr(ngspice, "run_folder", lambda worker: tmp_path)
    monkeypatch.setattr(ngspice.Runner, "_key", lambda self, c, a, s: c.analysis_key_text(a))
    monkeypatch.setattr(cache, "get", lambda key: None)
    monkeypatch.setattr(cache, "put", lambda key, value: None)
    return ngspice.Runner(2, progress=False)


def _job(n: int):
    from terse.spice.deck import Analysis, Circuit
    from terse.spice.ngspice import Job
    circuit = Circuit("test", "* test\n{analyses}\n")
    return Job(circuit, [Analysis.make({"n": k}, 1e-9, 1e-12, ("v(q)",)) for k in range(n)], "tt")


def test_failed_deck_names_every_analysis_of_that_deck(monkeypatch, tmp_path):
    from terse.spice.ngspice import SimulationError

    def fail(text, stem):
        if f"alterparam n={DECK_SIZE + DECK_SIZE // 2}\n" in text:
            raise SimulationError("deck.sp: ngspice failed (singular matrix)")
    runner = _failing_runner(monkeypatch, tmp_path, fail)
    with pytest.raises(SimulationError) as e:
        runner.run([_job(3), _job(2 * DECK_SIZE)])
    assert e.value.job == 1
    assert e.value.analyses == tuple(range(DECK_SIZE, 2 * DECK_SIZE))


def test_failed_retry_names_its_one_analysis(monkeypatch, tmp_path):
    import numpy as np

    from terse.spice import ngspice
    from terse.spice.ngspice import SimulationError

    def run_deck(text, folder, raw_names, tstops, stem="deck"):
        if stem == "retry":
            raise SimulationError("retry.sp: ngspice failed (singular matrix)")
        short = ["alterparam n=7\n" in a for a in text.split("reset")]
        return [None if s else {"time": np.array([0.0, t])}
                for s, t in zip(short, tstops)]
    _failing_runner(monkeypatch, tmp_path, lambda text, stem: None)
    monkeypatch.setattr(ngspice, "run_deck", run_deck)
    with pytest.raises(SimulationError) as e:
        ngspice.Runner(1, progress=False).run([_job(10)])
    assert (e.value.job, e.value.analyses) == (0, (7,))
