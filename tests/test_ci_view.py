"""The one-cell CI view (libraries/ci/CORNER/) against the shipped library of the same run."""

from pathlib import Path

import pytest

from terse.liberty import Comment, view
from terse.liberty.parse import parse_file

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
NAME = f"terse_sky130_fd_sc_hd_seq__{CORNER}.lib"
SHIPPED = ROOT / "libraries" / CORNER / NAME
CI_VIEW = ROOT / "libraries" / "ci" / CORNER / NAME
CI_CELL = "sky130_fd_sc_hd__dfxtp_1"


def _first_line(path: Path) -> str:
    return path.read_text().splitlines()[0]


def _without_comments(group):
    return [i for i in group.items if not isinstance(i, Comment)]


@pytest.fixture(scope="module")
def libraries():
    for path in (SHIPPED, CI_VIEW):
        assert path.is_file(), f"missing {path.relative_to(ROOT)}"
    return parse_file(str(SHIPPED)), parse_file(str(CI_VIEW))


def test_view_holds_the_ci_cell_alone(libraries):
    _, ci = libraries
    assert [c.args[0].strip('"') for c in view.cells(ci)] == [CI_CELL]


def test_view_cell_equals_the_shipped_cell(libraries):
    shipped, ci = libraries
    assert view.cell(ci, CI_CELL) == view.cell(shipped, CI_CELL)


def test_view_header_equals_the_shipped_header(libraries):
    shipped, ci = libraries
    head = [i for i in _without_comments(shipped) if getattr(i, "name", None) != "cell"]
    ci_head = [i for i in _without_comments(ci) if getattr(i, "name", None) != "cell"]
    assert ci_head == head
    assert ci.args == shipped.args


def test_view_comes_from_the_same_run():
    assert _first_line(CI_VIEW) == _first_line(SHIPPED)


def test_view_lies_outside_every_signoff_corner():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "hd_seq.toml").read_text())
    libs = [lib for corner in config["corner"] for lib in corner.get("lib", [])]
    assert libs and all(not lib.startswith("libraries/ci/") for lib in libs)
    rebuilt = [r["committed"] for r in config["rebuilt"]]
    assert f"libraries/ci/{CORNER}/{NAME}" in rebuilt
