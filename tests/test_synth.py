"""Yosys maps a small design's flip-flops onto the TERSE library.

synth/synth.tcl reads the committed library with `read_liberty -lib`, runs
`synth -top counter4`, `dfflibmap -liberty` of the library and `abc -liberty` of the
kit's tt Liberty, and writes `stat -json` before and after mapping.  Every register
bit of synth/counter4.v must become one sky130_fd_sc_hd__dfxtp_1, with no internal
cell left and no error printed.
"""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from terse import kit

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
LIB = ROOT / "libraries" / CORNER / f"terse_sky130_fd_sc_hd_seq__{CORNER}.lib"
SCRIPT = ROOT / "synth" / "synth.tcl"
DESIGN = ROOT / "synth" / "counter4.v"
TOP = "counter4"
CELL = "sky130_fd_sc_hd__dfxtp_1"
REGISTER_BITS = 4          # q[3:0] of synth/counter4.v
# Yosys internal storage cells, coarse ($dff, $sdffe, $dlatch ...) and fine
# ($_DFF_P_, $_SDFFE_PP0P_, $_DLATCH_P_, $_SR_PP_ ...).
_STORAGE = re.compile(r"^\$_?(\w*dff\w*|\w*dlatch\w*|sr\w*|\w*ff)_?$", re.I)


def _need_file(path: Path) -> Path:
    assert path.is_file(), f"missing file {path}"
    return path


def _cells(path: Path) -> dict[str, int]:
    """num_cells_by_type of module TOP in a `stat -json` file."""
    data = json.loads(_need_file(path).read_text())
    modules = data.get("modules", {})
    key = "\\" + TOP
    assert key in modules, f"{path}: no module {TOP} (modules {sorted(modules)})"
    cells = modules[key].get("num_cells_by_type")
    assert isinstance(cells, dict), f"{path}: no num_cells_by_type for {TOP}"
    return {str(k): int(v) for k, v in cells.items()}


@pytest.fixture(scope="module")
def yosys(tmp_path_factory):
    """(log, cells after synth, cells after mapping) of one run of synth/synth.tcl."""
    exe = shutil.which("yosys")
    assert exe, "yosys is not on PATH"
    _need_file(SCRIPT)
    _need_file(DESIGN)
    _need_file(LIB)
    _need_file(kit.liberty_path(CORNER))
    out = tmp_path_factory.mktemp("synth")
    env = {k: v for k, v in os.environ.items() if k != "TERSE_SYNTH_LIB"}
    env.update(TMPDIR="/tmp", TERM="dumb", TERSE_SYNTH_OUT=str(out))
    proc = subprocess.run([exe, "-c", str(SCRIPT)], cwd=out, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (out / "yosys.log").write_text(log)
    assert proc.returncode == 0, f"yosys exit code {proc.returncode}; log in {out / 'yosys.log'}"
    return log, _cells(out / "premap.json"), _cells(out / "stat.json")


def test_yosys_prints_no_error(yosys, capsys):
    log, _, _ = yosys
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    warnings = [line for line in log.splitlines() if re.search(r"\bwarning\b", line, re.I)]
    with capsys.disabled():
        for line in warnings:
            print(f"\n[synth] {line}", end="")
        print()
    assert not errors, "yosys printed errors:\n" + "\n".join(errors)
    assert "End of script." in log, "yosys did not reach the end of synth/synth.tcl"


def test_design_has_its_register_bits(yosys):
    _, premap, _ = yosys
    storage = {t: n for t, n in premap.items() if _STORAGE.match(t)}
    assert sum(storage.values()) == REGISTER_BITS, (
        f"synth gave storage cells {storage}, expected {REGISTER_BITS} register bits")


def test_every_flop_is_dfxtp_1(yosys, capsys):
    _, premap, mapped = yosys
    with capsys.disabled():
        print(f"\n[synth] {TOP} after synth:   {premap}")
        print(f"[synth] {TOP} after mapping: {mapped}")
    internal = {t: n for t, n in mapped.items() if t.startswith("$")}
    assert not internal, f"cells left unmapped: {internal}"
    assert mapped.get(CELL, 0) == REGISTER_BITS, (
        f"{mapped.get(CELL, 0)} {CELL}, expected one for each of {REGISTER_BITS} register bits")
    unknown = {t for t in mapped if not t.startswith("sky130_fd_sc_hd__")}
    assert not unknown, f"cells outside sky130_fd_sc_hd: {sorted(unknown)}"
