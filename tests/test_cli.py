"""The command line: help for every command, and one-line failures."""

import pytest
from conftest import clocked_alone

from terse import cli


def run(capsys, *argv):
    rc = cli.main(list(argv))
    out = capsys.readouterr()
    return rc, out.out + out.err


@pytest.mark.parametrize("command", ["characterize", "grid", "roundtrip", "cache", "pushout",
                                     "plain-study",
                                     "scale", "inversion", "merge", "subset"])
def test_help(capsys, command):
    with pytest.raises(SystemExit) as e:
        cli.main([command, "--help"])
    assert e.value.code == 0
    assert "usage: terse " + command in capsys.readouterr().out


def test_top_help(capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["--help"])
    assert e.value.code == 0
    assert "characterize" in capsys.readouterr().out


@pytest.mark.parametrize("argv, says", [
    (["characterize", "--cell", "sky130_fd_sc_hd__nocell_1"], "unknown cell 'sky130_fd_sc_hd__nocell_1'"),
    (["characterize", "--corner", "xx_025C_1v80"], "unknown corner name 'xx_025C_1v80'"),
    (["characterize", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["grid", "sky130_fd_sc_hd__nocell_1"], "unknown cell"),
    (["characterize", "--cell", "sky130_fd_sc_hd__dfxtp_1", "--ci-view",
      "sky130_fd_sc_hd__dfrtp_4"], "--ci-view names sky130_fd_sc_hd__dfrtp_4, which this run"),
])
def test_bad_names_fail_clearly(capsys, tmp_path, argv, says):
    rc, text = run(capsys, *argv, *(["--out", str(tmp_path)] if argv[0] == "characterize" else []))
    assert rc == 2
    assert says in text


def test_missing_pdk_fails_with_path(capsys, tmp_path, monkeypatch):
    from terse import kit
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for f in (kit.header_group, kit.cell_group, kit._liberty_text, kit._spice_text):
        f.cache_clear()
    rc, text = run(capsys, "characterize", "--out", str(tmp_path / "out"))
    assert rc == 2
    assert str(tmp_path) in text


def test_not_built_commands_say_so(capsys):
    rc, text = run(capsys, "scale")
    assert rc == 2 and "not built yet" in text


def test_roundtrip_of_a_written_case(capsys):
    from pathlib import Path
    case = Path(__file__).parent / "cases" / "liberty" / "small.lib"
    rc, text = run(capsys, "roundtrip", str(case))
    assert rc == 0 and "equal" in text


# ---- corners outside the range: refused before any simulation

class _NoSimulation:
    """Stands in for the Runner where nothing may be simulated."""

    def __init__(self, *args, **kwargs):
        pytest.fail("a Runner was made for a corner that must be refused")


class _Reached(Exception):
    """Raised by a stand-in Runner: the command got past every check on its input."""


class _StopAtRunner:
    def __init__(self, *args, **kwargs):
        raise _Reached


def _refuse_decks(monkeypatch):
    from terse.spice import ngspice

    def no_deck(*args, **kwargs):
        pytest.fail("a deck was written for a corner that must be refused")
    monkeypatch.setattr(ngspice, "Runner", _NoSimulation)
    monkeypatch.setattr(ngspice, "run_deck", no_deck)


def test_corner_outside_the_range_is_refused_before_simulation(capsys, tmp_path, monkeypatch):
    _refuse_decks(monkeypatch)
    out = tmp_path / "out"
    rc = cli.main(["characterize", "--corner", "tt_025C_9v99", "--out", str(out)])
    err = capsys.readouterr().err
    assert rc == 2
    assert err.count("\n") == 1 and "Traceback" not in err
    assert "tt_025C_9v99" in err and "supply 9.99 V" in err
    assert "supply 1.28 to 1.95 V, temperature -40 to 125 C" in err
    assert not out.exists()


@pytest.mark.parametrize("corner, says", [
    ("tt_025C_1v27", "supply 1.27 V"),
    ("tt_025C_1v96", "supply 1.96 V"),
    ("tt_n41C_1v80", "temperature -41 C"),
    ("tt_126C_1v80", "temperature 126 C"),
])
def test_corner_just_outside_each_bound_is_refused(capsys, tmp_path, monkeypatch, corner, says):
    _refuse_decks(monkeypatch)
    rc, text = run(capsys, "characterize", "--corner", corner, "--out", str(tmp_path))
    assert rc == 2
    assert f"corner {corner} is out of range ({says})" in text


@pytest.mark.parametrize("corner", ["tt_025C_1v28", "tt_025C_1v95", "tt_n40C_1v80",
                                    "tt_125C_1v80"])
def test_corner_on_each_bound_reaches_the_runner(tmp_path, monkeypatch, corner):
    from terse.spice import ngspice
    monkeypatch.setattr(ngspice, "Runner", _StopAtRunner)
    with pytest.raises(_Reached):
        cli.main(["characterize", "--corner", corner, "--out", str(tmp_path)])


def test_pushout_refuses_a_corner_outside_the_range(capsys, tmp_path, monkeypatch):
    _refuse_decks(monkeypatch)
    rc, text = run(capsys, "pushout", "--corner", "tt_126C_1v80", "--out", str(tmp_path))
    assert rc == 2
    assert "corner tt_126C_1v80 is out of range (temperature 126 C)" in text


# ---- a failure at one table point: one line naming cell, arc and point, exit 1

DFF = "sky130_fd_sc_hd__dfxtp_1"


class _FakeRunner:
    """Answers every analysis from `answer(analysis)` without ngspice."""

    answer = None

    def __init__(self, *args, **kwargs):
        self.stats = {"analyses": 0, "hits": 0, "simulated": 0, "decks": 0}

    def run(self, jobs):
        self.stats["analyses"] += sum(len(j.analyses) for j in jobs)
        return [[type(self).answer(a) for a in j.analyses] for j in jobs]


def _characterize_fails(capsys, tmp_path, monkeypatch, answer) -> str:
    from terse.spice import ngspice
    runner = type("Runner", (_FakeRunner,), {"answer": staticmethod(answer)})
    monkeypatch.setattr(ngspice, "Runner", runner)
    rc = cli.main(["characterize", "--out", str(tmp_path), "--quiet"])
    err = capsys.readouterr().err
    assert rc == 1
    assert "Traceback" not in err
    assert err.count("\n") == 1 and err.startswith("terse: ")
    return err


def _delay_waveforms(clock_stuck_at: tuple[float, float] | None):
    """CLK and Q of a delay analysis as the flop would give them: Q rises after the
    first measured CLK edge and falls after the second.  At the (CLK transition, load)
    point clock_stuck_at, in seconds and farads, CLK never rises."""
    import numpy as np

    from terse import characterize as ch

    def answer(a):
        p = dict(a.params)
        vdd = 1.8
        t2 = ch.T1 + 1.5e-9
        t3 = t2 + p["sclk"] + p["tq"] + 1e-9
        stuck = clock_stuck_at is not None and np.allclose(
            (p["sclk"], p["cl"]), clock_stuck_at, rtol=1e-9, atol=0)
        clock = [(0, 0), (t2, 0), (t2 + p["sclk"], vdd), (t2 + p["sclk"] + 0.5e-9, vdd),
                 (t2 + p["sclk"] + 0.6e-9, 0), (t3, 0), (t3 + p["sclk"], vdd),
                 (a.tstop, vdd)]
        if stuck:
            clock = [(0, 0), (a.tstop, 0)]
        q_up, q_down = t2 + p["sclk"] / 2 + 100e-12, t3 + p["sclk"] / 2 + 100e-12
        q = [(0, 0), (q_up, 0), (q_up + 50e-12, vdd), (q_down, vdd), (q_down + 50e-12, 0),
             (a.tstop, 0)]
        t = np.unique(np.array([x for x, _ in clock + q] + [a.tstop * k / 200
                                                             for k in range(201)]))
        return {"time": t,
                "v(clk)": np.interp(t, *zip(*clock)),
                "v(q)": np.interp(t, *zip(*q))}
    return answer


def test_measurement_error_names_cell_arc_and_point(capsys, tmp_path, monkeypatch):
    from terse import cells, characterize as ch, kit
    cell = cells.load(DFF)
    header = kit.header(kit.Corner.parse("tt_025C_1v80"))
    transitions, loads = cell.grid_index("del_1_7_7")
    ctx = ch.Context(cell, kit.Corner.parse("tt_025C_1v80"), header, None)
    stuck = (ctx.ramp(transitions[2]), loads[3] * ctx.c_unit)
    err = _characterize_fails(capsys, tmp_path, monkeypatch, _delay_waveforms(stuck))
    assert err.startswith(
        f"terse: {DFF} CLK->Q cell_rise at input_net_transition {transitions[2]:g} ns, "
        f"total_output_net_capacitance {loads[3]:g} pF (tt_025C_1v80): no rise crossing")


def test_delay_waveforms_of_the_fake_measure_cleanly():
    # Without a stuck clock the stand-in waveforms measure at every point, so the
    # failure above comes from the stuck point alone.
    from terse import cells, characterize as ch, kit
    corner = kit.Corner.parse("tt_025C_1v80")
    runner = type("Runner", (_FakeRunner,), {"answer": staticmethod(_delay_waveforms(None))})
    cell = cells.load(DFF)
    ctx = ch.Context(cell, corner, kit.header(corner), runner())
    tables = ch.delay_tables(ctx, cell.arcs[0])
    assert all((v > 0).all() for v in tables.values())


def _captures_everywhere(monkeypatch):
    """Every offset captures at the nominal delay, so no search can bracket the
    criterion, and the delay tables are zeros."""
    import numpy as np

    from terse import characterize as ch
    from terse.measure.outcome import CAPTURED
    monkeypatch.setattr(ch, "delay_tables", lambda ctx, arc: {
        k: np.zeros((7, 7)) for k in ("cell_rise", "cell_fall", "rise_transition",
                                      "fall_transition")})
    monkeypatch.setattr(ch.ConstraintRunner, "measure", lambda self, *a: (CAPTURED, 100e-12))


def test_search_error_names_cell_arc_and_point(capsys, tmp_path, monkeypatch):
    from terse import cells
    load = cells.load
    monkeypatch.setattr(cells, "load", lambda name: clocked_alone(load(name)))
    _captures_everywhere(monkeypatch)
    err = _characterize_fails(capsys, tmp_path, monkeypatch, lambda a: {})
    related, constrained = load(DFF).grid_index("vio_3_3_1")
    assert err.startswith(
        f"terse: {DFF} D setup_rising rise_constraint at related_pin_transition "
        f"{related[0]:g} ns, constrained_pin_transition {constrained[0]:g} ns (tt_025C_1v80): "
        "unbracketed: every offset down to")


def test_a_held_history_whose_carry_writes_nothing_names_its_history(capsys, tmp_path,
                                                                     monkeypatch):
    """dfxtp_1's setup of rising D keeps held 21.8 ns at tt_025C_1v80: a clocked deck
    that writes no vector fails that history's carry, named with the point."""
    from terse import cells
    _captures_everywhere(monkeypatch)
    err = _characterize_fails(capsys, tmp_path, monkeypatch, lambda a: {})
    related, constrained = cells.load(DFF).grid_index("vio_3_3_1")
    assert err.startswith(
        f"terse: {DFF} D setup_rising rise_constraint (held 21.8ns) at related_pin_transition "
        f"{related[0]:g} ns, constrained_pin_transition {constrained[0]:g} ns (tt_025C_1v80): "
        "the clocked deck's start wrote no node of the cell")


def test_simulation_error_names_the_point_of_the_failed_deck(capsys, tmp_path, monkeypatch):
    from terse import cells
    from terse.spice import ngspice

    class FailingRunner(_FakeRunner):
        def run(self, jobs):
            e = ngspice.SimulationError("/run/w0/deck.sp: ngspice failed (singular matrix); "
                                        "log in /run/w0/deck.log")
            e.job, e.analyses = 0, (12, 13, 14)
            raise e
    monkeypatch.setattr(ngspice, "Runner", FailingRunner)
    rc = cli.main(["characterize", "--out", str(tmp_path), "--quiet"])
    err = capsys.readouterr().err
    transitions, loads = cells.load(DFF).grid_index("del_1_7_7")
    assert rc == 1 and err.count("\n") == 1
    assert err == (f"terse: {DFF} CLK->Q rising_edge at input_net_transition "
                   f"{transitions[1]:g} ns, total_output_net_capacitance {loads[5]:g} pF "
                   "(tt_025C_1v80): /run/w0/deck.sp: ngspice failed (singular matrix); log in "
                   "/run/w0/deck.log (the deck held 2 other analyses)\n")


def test_roundtrip_of_a_garbled_file_fails_with_its_line(capsys, tmp_path):
    from pathlib import Path
    text = (Path(__file__).parent / "cases" / "liberty" / "small.lib").read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace('"output";', '"output;'))
    rc, out = run(capsys, "roundtrip", str(bad))
    assert rc == 1
    assert f"{bad}: FAIL: {bad}:" in out and "unterminated string" in out
