"""The grid report (terse.report.grid_report): sections written and read back, on values
written here.  No simulation."""

import numpy as np
import pytest

from terse.liberty.tables import Table
from terse.measure import between as B
from terse.report import grid_report as G

XS = [0.01, 0.5, 1.5]
TABLE = Table(np.array(XS), np.array(XS), np.array([[0.1, 0.2, 0.35], [0.02, 0.13, 0.29],
                                                     [-0.05, 0.07, 0.24]]))


def checked(errors_ps: dict) -> G.Checked:
    rs = [B.compare("D setup_rising fall_constraint", TABLE, p,
                    TABLE.lookup(p.x, p.y) + errors_ps.get((p.x, p.y), 0.0) / 1000)
          for p in B.probes(XS, XS)]
    return G.Checked("D setup_rising fall_constraint", XS, XS, rs, 12 * len(rs))


def test_check_section_reads_back(tmp_path):
    c = checked({(1.0, 0.01): -11.0, (1.0, 1.0): 4.9})
    body = G.check_section("20261220T000000Z-00000000", "lib.lib", "sky130_fd_sc_hd__dfxtp_1",
                           "tt_025C_1v80", "extracted", [c], sample=False)
    path = G.write_section(tmp_path / "grid.md", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80",
                           G.CHECK_HEADING, body)
    rid, rows = G.read_check(path)
    assert rid == "20261220T000000Z-00000000"
    assert len(rows) == len(c.results)
    worst = max(rows, key=lambda r: abs(r.error_ps))
    assert (worst.index_1, worst.index_2, worst.error_ps) == (1.0, 0.01, -11.0)
    assert "| D setup_rising fall_constraint | [0.01, 0.5, 1.5] | [0.01, 0.5, 1.5] | 16 | " \
           "-11.00 | (1, 0.01) | no |" in path.read_text()
    assert not c.holds and c.worst.error_ps == pytest.approx(-11.0)


def test_sections_keep_each_other(tmp_path):
    path = tmp_path / "grid.md"
    G.write_section(path, "c", "tt_025C_1v80", G.REFINE_HEADING, "refined")
    G.write_section(path, "c", "tt_025C_1v80", G.CLIFF_HEADING, "swept")
    text = path.read_text()
    assert "refined" in text and "swept" in text
    assert text.index(G.REFINE_HEADING) < text.index(G.CHECK_HEADING) < text.index(G.CLIFF_HEADING)
    assert text.splitlines()[0] == G.FIRST_LINE


@pytest.mark.parametrize("body, message", [
    (None, "no section"),
    ("Not run yet.", "no section"),
    ("Some text without a run.", "names no run"),
    ("Run `r` of `terse between`.\n\n### t\n\n| centre | 1.0 | 1.0 | 2.0 | 1.0 |", "not a probe row"),
    ("Run `r` of `terse between`.\n\n### t\n\n| centre | 1.0 | x | 2.0 | 1.0 | 1.0 | yes |",
     "could not convert"),
    ("Run `r` of `terse between`.\n\nno rows", "no probe rows"),
])
def test_missing_or_garbled_check_fails(tmp_path, body, message):
    path = tmp_path / "grid.md"
    if body is not None:
        G.write_section(path, "c", "tt_025C_1v80", G.CHECK_HEADING, body)
    with pytest.raises(B.BetweenError, match=message):
        G.read_check(path)


def sweep(height_ps: float) -> G.Sweep:
    pts = [(x, 0.1 - 0.05 * x) for x in G.SWEEP]
    h = height_ps / 1000
    return G.Sweep("tt_025C_1v80", "r", 0.01, pts,
                   [((1.1, 1.2), B.Cliff(1.12, 1.14, 0.02, 0.02 + h, (h, h, h, h)))], 100)


@pytest.mark.parametrize("height, cliff", [(5.1, True), (4.9, False), (-5.1, True),
                                           (-4.9, False)])
def test_cliff_just_past_the_bound(height, cliff):
    assert sweep(height).is_cliff is cliff


def test_cliffs_section_says_where_none_is_found():
    text = G.cliffs_section("c", "D setup_rising fall_constraint", "extracted",
                            [sweep(1.0), sweep(2.0)])
    assert "No cliff was found in these sweeps at any of the 2 supplies." in text
    text = G.cliffs_section("c", "D setup_rising fall_constraint", "extracted",
                            [sweep(1.0), sweep(99.0)])
    assert "Cliff locations: tt_025C_1v80 [1.12, 1.14] ns." in text


@pytest.mark.parametrize("vdd, temp, name", [(1.6, 25, "tt_025C_1v60"), (1.95, 25, "tt_025C_1v95"),
                                             (1.8, -40, "tt_n40C_1v80"), (1.4, 125, "tt_125C_1v40")])
def test_corner_names_as_the_kit_names_them(vdd, temp, name):
    assert G.corner_at(vdd, temp) == name


def test_report_path_uses_the_short_cell_name():
    assert str(G.report_path("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80")) == \
        "reports/grid-dfxtp_1-tt_025C_1v80.md"
