"""The command line: help for every command, and clear failures on bad names."""

import pytest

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
