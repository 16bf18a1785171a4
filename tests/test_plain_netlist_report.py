"""The plain-netlist report on small synthetic entries: no ngspice."""

import math
from pathlib import Path

import pytest

from terse import cli
from terse.liberty.parse import parse
from terse.report import plain_netlist as P

RUN = "20250101T000000Z-0123abcd"
RAN = f"Run `{RUN}`: synthetic entries for the report tests."
SWEEP_RAN = f"Run `{RUN}`: synthetic setup sweep for the report tests."
PLAIN_SETUPS = (30, 29, 28, 27, 26, 25, 24, 125, 124, 123, 122)       # ps, cliff at 1.1-1.2
EXTRACTED_SETUPS = (18, 6, -4, -13, -21, -28, -34, -39, -44, -48, -52)
ARC = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge"}
INDEX_1 = (0.01, 1.5)
INDEX_2 = (0.0005, 0.1)


def entries_at(corner, flavour, error, index_2=INDEX_2):
    """Entries of one corner and flavour whose error (%) is error(table, i, j)."""
    out = []
    for table in P.TABLES:
        for i, transition in enumerate(INDEX_1):
            for j, load in enumerate(index_2):
                kit = 0.2 + 0.1 * i + 0.05 * j
                out.append(P.Entry(corner, flavour, table, transition, load,
                                   kit * (1 + error(table, i, j) / 100), kit))
    return out


def study(tt_plain=24.9, tt_extracted=9.9, ss_plain=25.1, ss_extracted=10.1):
    return (entries_at("tt_025C_1v80", "plain", lambda t, i, j: tt_plain)
            + entries_at("tt_025C_1v80", "extracted", lambda t, i, j: tt_extracted)
            + entries_at("ss_n40C_1v76", "plain", lambda t, i, j: light(t, j, ss_plain))
            + entries_at("ss_n40C_1v76", "extracted", lambda t, i, j: -ss_extracted))


def light(table, j, error):
    """30 % in the light column of the two delay tables, so the median stays at error."""
    return 30.0 if j == 0 and table.startswith("cell_") else error


def setup_points(flavour, setups):
    return [P.SetupPoint(flavour, clk, 300.0, setup, setup - 40.0, setup - 39.5)
            for clk, setup in zip(P.SETUP_CLK, setups)]


def sweep(plain=PLAIN_SETUPS, extracted=EXTRACTED_SETUPS):
    return P.Sweep(SWEEP_RAN, setup_points("plain", plain) + setup_points("extracted", extracted))


def written(tmp_path: Path, entries=None, setup=None) -> Path:
    path = tmp_path / "study.csv"
    P.write_csv(path, entries or study(), RUN, RAN)
    P.write_setup_csv(tmp_path / "study-setup.csv", setup or sweep(), RUN)
    return path


def one(kit: float, ours: float, load: float = 0.0005, table: str = "cell_rise") -> P.Entry:
    return P.Entry("tt_025C_1v80", "plain", table, 0.01, load, ours, kit)


# ---------------------------------------------------------------- figures

def test_median_of_relative_errors_by_hand():
    # errors +10, -20, +5, -2.5 %: |error| 2.5 5 10 20, signed -20 -2.5 5 10
    entries = [one(1.0, 1.1), one(2.0, 1.6), one(4.0, 4.2), one(0.5, 0.4875)]
    assert [e.error for e in entries] == pytest.approx([10, -20, 5, -2.5])
    assert P.median_abs(entries) == pytest.approx(7.5)
    assert P.median_signed(entries) == pytest.approx(1.25)


def test_largest_entry_and_column_in_both_orders():
    small, large = one(1.0, 1.3, load=0.1), one(1.0, 0.65, load=0.0005)
    for entries in ([small, large], [large, small]):
        assert P.worst_entry(entries) is large

    light = [one(1.0, 1.4, load=0.0005), one(1.0, 0.6, load=0.0005, table="cell_fall")]
    heavy = [one(1.0, 1.1, load=0.1), one(1.0, 0.9, load=0.1, table="cell_fall")]
    assert P.worst_column(light + heavy) == (0.0005, pytest.approx(40))
    assert P.worst_column(heavy + light) == (0.0005, pytest.approx(40))
    heavier = [one(1.0, 1.5, load=0.1), one(1.0, 0.5, load=0.1, table="cell_fall")]
    assert P.worst_column(light + heavier) == (0.1, pytest.approx(50))
    assert P.worst_column(heavier + light) == (0.1, pytest.approx(50))


@pytest.mark.parametrize("flavour, median, inside", [
    ("plain", 25.1, False), ("plain", 24.9, True),
    ("extracted", 10.1, False), ("extracted", 9.9, True)])
def test_bounds(flavour, median, inside):
    assert P.within(median, flavour) is inside


def test_nan_median_is_no_verdict():
    with pytest.raises(P.PlainStudyError, match="not a number"):
        P.within(math.nan, "plain")


# ---------------------------------------------------------------- setup steps

# A step is the setup at the higher CLK transition minus the one at the lower, so a
# positive step is a jump up in setup as the CLK edge slows.

@pytest.mark.parametrize("setups, low, size", [
    ((0, 30, 10), 0.5, +30),        # up 30, then down 20
    ((0, -20, 10), 0.6, +30),       # down 20, then up 30
    ((0, 20, -10), 0.6, -30),       # up 20, then down 30
    ((0, -30, -10), 0.5, -30),      # down 30, then up 20
])
def test_largest_step_by_magnitude(setups, low, size):
    points = setup_points("plain", setups)
    for order in (points, points[::-1]):
        step = P.largest_step(order)
        assert (step.low, step.size) == (low, pytest.approx(size))
        assert step.high == pytest.approx(low + 0.1)


@pytest.mark.parametrize("down, low", [(10 - 1e-6, 0.5), (10 + 1e-6, 0.6), (10, 0.5)])
def test_largest_step_near_a_tie(down, low):
    # up 10 ps from 0.5 to 0.6 ns, then down by `down`; an exact tie goes to the lower CLK
    assert P.largest_step(setup_points("plain", (0, 10, 10 - down))).low == low


def test_steps_of_one_flavour_only():
    with pytest.raises(P.PlainStudyError, match="mixes flavours"):
        P.steps(sweep().points)
    with pytest.raises(P.PlainStudyError, match="fewer than two"):
        P.largest_step(setup_points("plain", (0,)))


# ---------------------------------------------------------------- kit tables

def kit_cell(tables=P.TABLES, cell_fall_index_2="0.0005, 0.1", value="0.3"):
    body = []
    for name in tables:
        index_2 = cell_fall_index_2 if name == "cell_fall" else "0.0005, 0.1"
        body.append(f'{name} ("del_1_7_7") {{ index_1("0.01, 1.5"); index_2("{index_2}"); '
                    f'values("{value}, 0.4", "0.5, 0.6"); }}')
    text = ('library (x) { cell ("c") { pin ("Q") { direction : "output"; timing () { '
            + " ".join(body) + ' related_pin : "CLK"; timing_type : "rising_edge"; } } } }')
    return parse(text, "case").groups("cell")[0]


def test_kit_tables_of_a_small_cell():
    index_1, index_2, values = P.kit_tables(kit_cell(), ARC, "tt_025C_1v80")
    assert (index_1, index_2) == ([0.01, 1.5], [0.0005, 0.1])
    assert set(values) == set(P.TABLES) and values["cell_fall"][1, 1] == 0.6


def test_missing_kit_table_fails():
    group = kit_cell(tables=P.TABLES[:3])
    with pytest.raises(P.PlainStudyError,
                       match="CLK->Q arc at ss_n40C_1v76: no fall_transition table"):
        P.kit_tables(group, ARC, "ss_n40C_1v76")
    with pytest.raises(P.PlainStudyError, match="0 falling_edge timing groups, expected one"):
        P.kit_tables(group, {**ARC, "timing_type": "falling_edge"}, "ss_n40C_1v76")


@pytest.mark.parametrize("change, says", [
    ({"cell_fall_index_2": "0.0005, 0.2"}, "index of cell_fall does not match"),
    ({"value": "0.0"}, "not positive"),
])
def test_garbled_kit_tables_fail(change, says):
    with pytest.raises(P.PlainStudyError, match=says):
        P.kit_tables(kit_cell(**change), ARC, "tt_025C_1v80")


# ---------------------------------------------------------------- garbled input

@pytest.mark.parametrize("kit, ours", [(0.0, 0.3), (math.nan, 0.3), (0.3, math.nan),
                                       (-0.3, 0.3)])
def test_bad_entry_values_fail(kit, ours):
    with pytest.raises(P.PlainStudyError, match="is not a positive number"):
        one(kit, ours)


def test_compare_checks_the_index():
    good = {t: [[0.3, 0.4], [0.5, 0.6]] for t in P.TABLES}
    assert len(P.compare("tt_025C_1v80", "plain", INDEX_1, INDEX_2, good, good)) == 16
    wide = {t: [[0.3, 0.4, 0.5], [0.5, 0.6, 0.7]] for t in P.TABLES}
    with pytest.raises(P.PlainStudyError, match="do not match the index"):
        P.compare("tt_025C_1v80", "plain", INDEX_1, INDEX_2, wide, good)
    zero = {**good, "cell_fall": [[0.3, 0.0], [0.5, 0.6]]}
    with pytest.raises(P.PlainStudyError, match="kit 0.0 is not a positive number"):
        P.compare("tt_025C_1v80", "plain", INDEX_1, INDEX_2, good, zero)


def test_csv_round_trip(tmp_path):
    run, ran, back = P.read_csv(written(tmp_path))
    assert (run, ran) == (RUN, RAN)
    assert [(e.corner, e.flavour, e.table, e.load) for e in back] == \
        [(e.corner, e.flavour, e.table, e.load) for e in study()]
    assert [e.error for e in back] == pytest.approx([e.error for e in study()], abs=1e-6)


def garble(path: Path, row: int, old: str, new: str) -> None:
    lines = path.read_text().splitlines()
    assert old in lines[row]
    lines[row] = lines[row].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("old, new, says", [
    ("0.2,", "0.2x,", r"study.csv:4: could not convert"),
    (",cell_rise,", ",cell_rise,,", r"study.csv:4: the row does not have 8"),
    (",cell_rise,0.01,", ",cell_rise,,", r"study.csv:4: the row does not have 8"),
    (",0.2,", ",0,", r"study.csv:4: .*kit 0.0 is not a positive number"),
    (",0.2,", ",nan,", r"study.csv:4: .*kit nan is not a positive number"),
    (",24.9000", ",21.9000", r"study.csv:4: error_pct 21.9000 does not match"),
    (",0.0005,", ",0.0006,", "index does not match"),
])
def test_garbled_csv_fails(tmp_path, old, new, says):
    path = written(tmp_path)
    garble(path, 3, old, new)
    with pytest.raises(P.PlainStudyError, match=says):
        P.read_csv(path)


def test_incomplete_or_unnamed_csv_fails(tmp_path):
    path = written(tmp_path, [e for e in study() if e.table != "fall_transition"
                              or e.corner != "ss_n40C_1v76"])
    with pytest.raises(P.PlainStudyError, match="ss_n40C_1v76 plain: no fall_transition"):
        P.read_csv(path)
    path = written(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[3:4]) + "\n")
    with pytest.raises(P.PlainStudyError, match="a point is given twice"):
        P.read_csv(path)
    path.write_text("corner,flavour\n")
    with pytest.raises(P.PlainStudyError, match="names no run"):
        P.read_csv(path)
    with pytest.raises(P.PlainStudyError, match="no such file"):
        P.read_csv(tmp_path / "absent.csv")


def test_setup_csv_round_trip(tmp_path):
    run, ran, entries, back = P.read_study(written(tmp_path))
    assert (run, back.ran) == (RUN, SWEEP_RAN)
    assert back.points == sweep().points


def test_missing_setup_csv_fails(tmp_path, capsys):
    path = written(tmp_path)
    (tmp_path / "study-setup.csv").unlink()
    with pytest.raises(P.PlainStudyError, match="study-setup.csv: no such file"):
        P.read_study(path)
    out = tmp_path / "out"
    assert cli.main(["plain-study", "--from-csv", str(path), "--out", str(out)]) == 2
    assert "study-setup.csv: no such file" in capsys.readouterr().err
    assert not (out / "plain-netlist.md").exists()


def test_setup_csv_of_another_run_fails(tmp_path):
    path = written(tmp_path)
    P.write_setup_csv(tmp_path / "study-setup.csv", sweep(), "20250102T000000Z-89abcdef")
    with pytest.raises(P.PlainStudyError, match="run 20250102T000000Z-89abcdef, but"):
        P.read_study(path)


@pytest.mark.parametrize("row, old, new, says", [
    (3, "plain,0.5,300,30,", "plain,0.5,300,3O,", r"setup.csv:4: could not convert"),
    (3, "plain,0.5,300,", "plain,0.5,,", r"setup.csv:4: the row does not have 6"),
    (3, ",-9.5,", ",-9.5,1.0000", r"setup.csv:4: step_ps 1.0 at the sweep's first"),
    (4, ",-1.0000", ",-2.0000", r"setup.csv:5: step_ps -2.0 does not match .*-1.0000"),
    (4, ",-1.0000", ",", r"setup.csv:5: step_ps None does not match"),
    (4, ",-11,-10.5,", ",-10,-10.5,", r"setup.csv:5: .*failed offset -10.0 ps is not below"),
    (4, "plain,0.6,300,", "plain,0.6,nan,", r"setup.csv:5: .*nominal nan is not a positive"),
    (4, "plain,0.6,", "plane,0.6,", r"setup.csv:5: .*unknown flavour 'plane'"),
])
def test_garbled_setup_csv_fails(tmp_path, row, old, new, says):
    path = written(tmp_path)
    garble(tmp_path / "study-setup.csv", row, old, new)
    with pytest.raises(P.PlainStudyError, match=says):
        P.read_study(path)


def test_sweep_with_a_missing_clk_point_fails(tmp_path):
    gappy = P.Sweep(SWEEP_RAN, [p for p in sweep().points
                                if not (p.flavour == "extracted" and p.transition == 0.8)])
    path = written(tmp_path, setup=gappy)
    with pytest.raises(P.PlainStudyError, match="setup sweep extracted: CLK transitions 0.8 "
                                                "ns missing"):
        P.read_study(path)
    with pytest.raises(P.PlainStudyError, match="0.8 ns missing"):
        P.report(study(), RUN, RAN, "study.csv", gappy, "study-setup.csv")
    twice = P.Sweep(SWEEP_RAN, sweep().points + sweep().points[:1])
    with pytest.raises(P.PlainStudyError, match="given twice"):
        P.check_sweep(twice.points)


# ---------------------------------------------------------------- report

def test_report_states_misses_and_runs(tmp_path):
    paths = P.write_report(study(), RUN, RAN, sweep(), tmp_path)
    md = paths[0].read_text()
    assert md.splitlines()[0] == f"{P.GENERATED}, run `{RUN}`."
    assert [p.name for p in paths[1:]] == ["plain-netlist.csv", "plain-netlist-setup.csv"]
    for path in paths[1:]:
        assert path.read_text().splitlines()[0] == f"# {P.GENERATED}, run {RUN}"

    assert "| tt_025C_1v80 | 24.90 | +24.90 | within | 9.90 | +9.90 | within |" in md
    assert "| ss_n40C_1v76 | 25.10 | +25.10 | **misses** | 10.10 | -10.10 | **misses** |" in md
    assert (f"The plain netlist misses its 25 % bound at ss_n40C_1v76 (25.10 %) in run `{RUN}`.  "
            "It is within the bound at tt_025C_1v80 (24.90 %).") in md
    assert "The extracted netlist misses its 10 % bound at ss_n40C_1v76 (10.10 %)" in md
    assert ("the extracted netlist is slower than the kit at tt_025C_1v80 and faster at "
            "ss_n40C_1v76") in md
    assert "misses its 25 % bound at tt" not in md
    assert ("| ss_n40C_1v76 | plain | lightest (0.0005 pF): 27.55 "
            "| cell_rise, 0.01, 0.0005, +30.00 |") in md
    assert "16 entries a flavour" in md and "is a study" in md
    lines = md.splitlines()
    for line, below in zip(lines, lines[1:] + [""]):
        if line.startswith("| ") and "---" not in line and not below.startswith("|---"):
            assert line.endswith(f"| `{RUN}` |")


def test_report_within_every_bound(tmp_path):
    entries = study(ss_plain=10.0, ss_extracted=9.9)
    md = P.report(entries, RUN, RAN, "study.csv", sweep(), "study-setup.csv")
    assert "misses" not in md
    assert "The plain netlist is within its 25 % bound at every corner" in md


def test_command_from_csv(tmp_path, capsys):
    path = written(tmp_path)
    out = tmp_path / "out"
    assert cli.main(["plain-study", "--from-csv", str(path), "--out", str(out)]) == 0
    assert (out / "plain-netlist.md").read_text().startswith(f"{P.GENERATED}, run `{RUN}`.")
    assert not (out / "plain-netlist.csv").exists()
    printed = capsys.readouterr().out
    assert "ss_n40C_1v76 plain: median 25.10 % (bound 25 %, MISSES)" in printed
    assert f"setup sweep plain: largest step +101.00 ps between CLK 1.1 and 1.2 ns, run {RUN}" \
        in printed

    garble(path, 3, "0.2,", "0.2x,")
    assert cli.main(["plain-study", "--from-csv", str(path), "--out", str(out)]) == 2
    assert "terse plain-study:" in capsys.readouterr().err


def test_setup_section_from_csv(tmp_path):
    out = tmp_path / "out"
    assert cli.main(["plain-study", "--from-csv", str(written(tmp_path)), "--out", str(out)]) == 0
    md = (out / "plain-netlist.md").read_text()
    section = md.split("## The setup cliff")[1].split("## What was run")[0]
    assert ("| 0.5 | 300.00 | 30.00 | -10.00 / -9.50 | — | 300.00 | 18.00 | -22.00 / -21.50 "
            f"| — | `{RUN}` |") in section
    assert ("| 1.2 | 300.00 | 125.00 | 85.00 / 85.50 | +101.00 | 300.00 | -39.00 "
            f"| -79.00 / -78.50 | -5.00 | `{RUN}` |") in section
    assert sum(line.startswith("| ") for line in section.splitlines()) == 12
    assert ("The plain netlist's largest step, the cliff, lies between CLK transitions 1.1 "
            f"and 1.2 ns, where its 1.05 point moves by +101.00 ps (run `{RUN}`).") in section
    assert (f"The extracted netlist's largest step is -12.00 ps, between 0.5 and 0.6 ns "
            f"(run `{RUN}`).") in section
    assert "brackets a cliff to 0.1 ns and no finer" in section
    assert SWEEP_RAN in md and "[plain-netlist-setup.csv](plain-netlist-setup.csv)" in md
