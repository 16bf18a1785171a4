"""The pushout report's pure parts on synthetic data: 1.05 crossing, bare bracket,
margin, the notes' 10 ps statement, table, CSV round trip, plot, missing inputs."""

from pathlib import Path

import pytest

from terse.measure import search as S
from terse.measure.outcome import CAPTURED, FAILED
from terse.report import pushout as P

NOM = 100e-12        # nominal CLK->Q
BARE = 43.7e-12      # capture fails at or below this offset
A = 2e-12 * NOM      # delay = NOM * (1 + A / (NOM * (x - BARE))) above BARE


def model(x: float) -> tuple[str, float | None]:
    if x <= BARE:
        return FAILED, None
    return CAPTURED, NOM + A / (x - BARE)


# delay = 1.05 NOM where A / (x - BARE) = 0.05 NOM: x = BARE + A / (0.05 NOM) = 83.7 ps
EXACT = BARE + A / (0.05 * NOM)


def searched_case(table="rise_constraint", related=0.01) -> P.Case:
    s = S.Search("synthetic", NOM, limit=1e-9)
    S.run([s], lambda asks: [[model(o) for o in offs] for _, offs in asks])
    c = P.Case(table, related, 0.01, NOM, 1.5e-9,
               search=[P.Point(p.offset, p.outcome, p.delay) for p in s.points],
               value=s.value(), bare=s.bare(), rounds=s.rounds)
    offs = [o for o in P.sweep_offsets(c.value, c.bare, c.nominal_offset)
            if o not in {p.offset for p in c.search}]
    c.sweep = [P.Point(o, *model(o)) for o in offs]
    return c


def test_crossing_linear_between_straddling_points():
    pts = [P.Point(x * 1e-12, *model(x * 1e-12)) for x in (30, 50, 60, 70, 90, 120)]
    # 70 ps: 100 + 200/26.3 = 107.6 ps fails; 90 ps: 104.3 ps passes; linear between
    d70, d90 = NOM + A / (70e-12 - BARE), NOM + A / (90e-12 - BARE)
    want = 70e-12 + (d70 - 1.05 * NOM) / (d70 - d90) * 20e-12
    assert P.crossing(pts, NOM) == pytest.approx(want, rel=1e-12)
    # a failed capture just below a pass: the crossing is the passing point
    pts2 = [P.Point(40e-12, FAILED, None), P.Point(95e-12, CAPTURED, 101e-12)]
    assert P.crossing(pts2, NOM) == pytest.approx(95e-12)


def test_crossing_outside_the_sweep_raises():
    passing = [P.Point(x * 1e-12, CAPTURED, NOM) for x in (10, 20)]
    with pytest.raises(P.PushoutError, match="below the sweep"):
        P.crossing(passing, NOM)
    failing = [P.Point(10e-12, FAILED, None), P.Point(20e-12, CAPTURED, 2 * NOM)]
    with pytest.raises(P.PushoutError, match="above the sweep"):
        P.crossing(failing, NOM)


def test_bare_bracket_margin_and_notes_resolution():
    pts = [P.Point(x * 1e-12, FAILED, None) for x in (10, 37.2)] + \
        [P.Point(x * 1e-12, CAPTURED, NOM) for x in (37.4, 90)]
    b = P.bare_bracket(pts)
    assert b == pytest.approx((37.2e-12, 37.4e-12))
    assert P.margin(60e-12, b) == pytest.approx(22.6e-12)
    # stated as the notes state 0.21 ns passes / 0.20 ns fails
    assert P.at_resolution(b) == pytest.approx((40e-12, 30e-12))
    with pytest.raises(P.PushoutError, match="grid point"):
        P.at_resolution((199.9e-12, 200.1e-12))
    with pytest.raises(P.PushoutError, match="bracket"):
        P.bare_bracket([P.Point(1e-12, CAPTURED, NOM)])


def test_search_and_sweep_agree_on_synthetic_knee():
    c = searched_case()
    assert c.value == pytest.approx(EXACT, abs=0.3e-12)
    lo, hi = c.bare
    assert lo <= BARE < hi and hi - lo <= S.BARE_END
    assert P.bare_bracket(c.points()) == c.bare
    assert P.crossing(c.points(), NOM) == pytest.approx(EXACT, abs=0.5e-12)
    row = P.case_row(c)
    assert row["margin_ps"] == pytest.approx((c.value - hi) * 1e12)
    assert 30 < row["margin_ps"] < 50
    offs = P.sweep_offsets(c.value, c.bare, c.nominal_offset)
    assert len(offs) == P.SWEEP_POINTS
    # denser near the knee: half the sweep lies between the boundary and the 1.05 point
    assert sum(hi <= o <= c.value for o in offs) >= P.SWEEP_POINTS // 2


def test_table_and_csv_round_trip(tmp_path: Path):
    cases = [searched_case(t, r) for t in P.TABLES for r in (0.01, 1.5)]
    run = "20250101T000000Z-0123abcd"
    text = P.table(cases, run)
    lines = text.splitlines()
    assert len(lines) == 2 + 4 and all(f"`{run}`" in ln for ln in lines[2:])
    assert "| rise (rise_constraint) | 0.01 | 0.01 | 100.00 | 105.00 |" in lines[2]
    path = tmp_path / "p.csv"
    P.write_csv(path, cases, run, "synthetic flop", "Run `x`: synthetic")
    run2, about, ran, back = P.read_csv(path)
    assert (run2, about, ran) == (run, "synthetic flop", "Run `x`: synthetic")
    assert [(c.table, c.related) for c in back] == [(c.table, c.related) for c in cases]
    for a, b in zip(cases, back):
        assert b.nominal == pytest.approx(a.nominal, rel=1e-5)
        assert b.value == pytest.approx(a.value, abs=2e-17)
        assert b.bare == pytest.approx(a.bare, abs=1e-15)
        assert len(b.sweep) == len(a.sweep)


def test_report_and_plot(tmp_path: Path):
    cases = [searched_case(t, r) for t in P.TABLES for r in (0.01, 1.5)]
    run = "20250101T000000Z-0123abcd"
    paths = P.write_all(cases, run, "synthetic flop", f"Run `{run}`: synthetic", tmp_path,
                        "pushout-x")
    md = paths[0].read_text()
    first = md.splitlines()[0]
    assert first.startswith("Generated by `terse pushout` (src/terse/report/pushout.py)")
    assert run in first
    assert "0.05 ns passes, 0.04 ns fails" in md
    assert "stated here 0.05 ns passes" not in md
    assert 0 < paths[1].stat().st_size < 150_000
    assert paths[1].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_inputs_fail(tmp_path: Path):
    with pytest.raises(P.PushoutError, match="no such sweep file"):
        P.read_csv(tmp_path / "absent.csv")
    c = searched_case()
    path = tmp_path / "p.csv"
    P.write_csv(path, [c], "r", "a", "b")
    rows = path.read_text().splitlines()
    # drop the nominal row: the case's rows have no nominal to start from
    path.write_text("\n".join(ln for ln in rows if ",nominal," not in ln) + "\n")
    with pytest.raises(P.PushoutError, match="before the nominal row"):
        P.read_csv(path)
    # no search points: the 1.05 point cannot be found again
    path.write_text("\n".join(ln for ln in rows if ",search," not in ln) + "\n")
    with pytest.raises(P.PushoutError, match="no search points"):
        P.read_csv(path)
    c.value = None
    with pytest.raises(P.PushoutError, match="no search result"):
        P.case_row(c)
