"""The pushout report's pure parts on synthetic data: 1.05 crossing, bare bracket,
margin, the notes' 10 ps statement, table, CSV round trip, netlist column, the plain
against extracted section, plot, missing inputs."""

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


def shelf_model(height: float):
    """A knee onto a flat stretch at (1 + height) x NOM up to 100 ps, gone at 300 ps."""
    def delay(x: float) -> tuple[str, float | None]:
        if x <= BARE:
            return FAILED, None
        ramp = min(1.0, max(0.0, (300e-12 - x) / 200e-12))
        return CAPTURED, NOM * (1 + max(height * ramp, 0.1e-12 / (x - BARE)))
    return delay


# delay = 1.05 NOM where A / (x - BARE) = 0.05 NOM: x = BARE + A / (0.05 NOM) = 83.7 ps
EXACT = BARE + A / (0.05 * NOM)


def searched_case(table="rise_constraint", related=0.01, flavour="extracted",
                  curve=model) -> P.Case:
    s = S.Search("synthetic", NOM, limit=1e-9, bare_boundary=True)
    S.run([s], lambda asks: [[curve(o) for o in offs] for _, offs in asks])
    c = P.Case(table, related, 0.01, NOM, 1.5e-9, flavour,
               search=[P.Point(p.offset, p.outcome, p.delay) for p in s.points],
               value=s.value(), bare=s.bare(), rounds=s.rounds)
    offs = [o for o in P.sweep_offsets(c.value, c.bare, c.nominal_offset)
            if o not in {p.offset for p in c.search}]
    c.sweep = [P.Point(o, *curve(o)) for o in offs]
    return c


def four_and_plain() -> list[P.Case]:
    """The report's set: four extracted cases, and the falling-D case at CLK 1.5 ns also
    on the plain netlist, with a flat stretch above 1.05 x there and below it on
    extracted."""
    cases = [searched_case(t, r) for t in P.TABLES for r in (0.01, 1.5)]
    cases[3] = searched_case("fall_constraint", 1.5, curve=shelf_model(0.03))
    return cases + [searched_case("fall_constraint", 1.5, "plain", shelf_model(0.06))]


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
    cases.append(searched_case("fall_constraint", 1.5, "plain"))
    path = tmp_path / "p.csv"
    P.write_csv(path, cases, run, "synthetic flop", "Run `x`: synthetic")
    assert path.read_text().splitlines()[3].startswith("netlist,table,")
    run2, about, ran, back = P.read_csv(path)
    assert (run2, about, ran) == (run, "synthetic flop", "Run `x`: synthetic")
    assert [(c.flavour, c.table, c.related) for c in back] == \
        [(c.flavour, c.table, c.related) for c in cases]
    for a, b in zip(cases, back):
        assert b.nominal == pytest.approx(a.nominal, rel=1e-5)
        assert b.value == pytest.approx(a.value, abs=2e-17)
        assert b.bare == pytest.approx(a.bare, abs=1e-15)
        assert len(b.sweep) == len(a.sweep)


def test_netlist_column_missing_or_garbled_fails(tmp_path: Path):
    path = tmp_path / "p.csv"
    P.write_csv(path, [searched_case()], "r", "a", "b")
    lines = path.read_text().splitlines()
    head, rows = lines[:3], lines[3:]
    # no netlist column at all
    path.write_text("\n".join(head + [ln.split(",", 1)[1] for ln in rows]) + "\n")
    with pytest.raises(P.PushoutError, match="missing netlist"):
        P.read_csv(path)
    # an empty or unknown flavour
    for bad in ("", "extracted_rc", "Plain"):
        body = [rows[0]] + [bad + ln[len("extracted"):] for ln in rows[1:]]
        path.write_text("\n".join(head + body) + "\n")
        with pytest.raises(P.PushoutError, match="is neither extracted nor plain"):
            P.read_csv(path)


def test_split_needs_the_main_flavour_and_a_partner():
    cases = four_and_plain()
    main, pairs = P.split(cases, "extracted")
    assert [c.flavour for c in main] == ["extracted"] * 4
    assert [(a.flavour, b.flavour) for a, b in pairs] == [("plain", "extracted")]
    assert pairs[0][1] is cases[3]
    with pytest.raises(P.PushoutError, match="no case was run on the plain netlist"):
        P.split(cases[:4], "plain")
    with pytest.raises(P.PushoutError, match="same case on the extracted netlist"):
        P.split(cases[:3] + cases[4:], "extracted")


def test_shelf_finds_the_flat_stretch():
    plain = searched_case("fall_constraint", 1.5, "plain", shelf_model(0.06))
    flat = P.shelf(plain)
    assert 1.06 < flat["level"] <= 1.06 + P.SHELF_FACTORS[2]
    assert flat["above_ps"] == pytest.approx((flat["level"] - 1) * NOM * 1e12)
    assert flat["from_ps"] < 50 and 90 < flat["to_ps"] <= 100
    # the 1.05 point lies past the stretch, on its way down, so it moves a lot with the factor
    at = P.shape_row(plain)["at"]
    assert at[1.04] - at[1.06] > 100
    low = P.shelf(searched_case("fall_constraint", 1.5, curve=shelf_model(0.03)))
    assert 1.03 < low["level"] <= 1.03 + P.SHELF_FACTORS[2]


def test_report_and_plot(tmp_path: Path):
    cases = four_and_plain()
    run = "20250101T000000Z-0123abcd"
    paths = P.write_all(cases, "extracted", run, "synthetic flop", f"Run `{run}`: synthetic",
                        tmp_path, "pushout-x")
    md = paths[0].read_text()
    first = md.splitlines()[0]
    assert first.startswith("Generated by `terse pushout` (src/terse/report/pushout.py)")
    assert run in first
    assert "# Setup pushout of synthetic flop, extracted netlist" in md
    assert "0.05 ns passes, 0.04 ns fails" in md
    assert "stated here 0.05 ns passes" not in md
    assert md.count("## Plain against extracted netlist") == 1
    rows = [ln for ln in md.splitlines() if ln.startswith(("| plain |", "| extracted |"))]
    assert len(rows) == 2 and all(f"`{run}`" in ln for ln in rows)
    assert "it drops below 1.05 x" in md
    assert "the plain netlist for any case but the one compared above" in md
    # the plain case is only in its own section, not in the main table or the notes' list
    assert "D 0.01 ns, plain" not in md
    assert 0 < paths[1].stat().st_size < 150_000
    assert paths[1].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_inputs_fail(tmp_path: Path):
    with pytest.raises(P.PushoutError, match="no such sweep file"):
        P.read_csv(tmp_path / "absent.csv")
    c = searched_case()
    with pytest.raises(P.PushoutError, match="no case was run on the plain netlist"):
        P.write_all([c], "plain", "r", "a", "b", tmp_path, "pushout-x")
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


def test_cli_netlist_option(tmp_path: Path, capsys):
    from terse import cli
    path = tmp_path / "p.csv"
    P.write_csv(path, four_and_plain(), "r", "synthetic flop", "Run `r`: synthetic")
    base = ["pushout", "--from-csv", str(path), "--out", str(tmp_path)]
    assert cli.main(base) == 0
    assert "extracted netlist" in (tmp_path / "pushout-dfxtp_1.md").read_text()
    # three of the extracted cases have no plain partner
    assert cli.main(base + ["--netlist", "plain"]) == 2
    assert "same case on the plain netlist is missing" in capsys.readouterr().err
    with pytest.raises(SystemExit) as e:
        cli.main(base + ["--netlist", "rc"])
    assert e.value.code == 2
