"""Yosys maps small designs' flip-flops and latches onto the TERSE library.

synth/synth.tcl reads the committed library with `read_liberty -lib`, runs
`synth -top TOP`, `dfflibmap -liberty` of the library and `abc -liberty` of the
kit's tt Liberty, and writes `stat -json` before and after mapping.  Every register
bit of each design must become one storage cell of the kind it names (synth/counter4.v:
dfxtp_1; synth/shift4_ar.v, with an asynchronous active-low reset: dfrtp_4;
synth/latch4.v, a latch transparent while its enable is high: dlxtp_1), with no
internal cell left and no error printed.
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
# top module -> (the cell its storage bits must become, storage bits)
DESIGNS = {
    "counter4": ("sky130_fd_sc_hd__dfxtp_1", 4),
    "shift4_ar": ("sky130_fd_sc_hd__dfrtp_4", 4),
    "latch4": ("sky130_fd_sc_hd__dlxtp_1", 4),
}
# Yosys internal storage cells, coarse ($dff, $sdffe, $dlatch ...) and fine
# ($_DFF_P_, $_SDFFE_PP0P_, $_DLATCH_P_, $_SR_PP_ ...).
_STORAGE = re.compile(r"^\$_?(\w*dff\w*|\w*dlatch\w*|sr\w*|\w*ff)_?$", re.I)


def _need_file(path: Path) -> Path:
    assert path.is_file(), f"missing file {path}"
    return path


def _cells(path: Path, top: str) -> dict[str, int]:
    """num_cells_by_type of module top in a `stat -json` file."""
    data = json.loads(_need_file(path).read_text())
    modules = data.get("modules", {})
    key = "\\" + top
    assert key in modules, f"{path}: no module {top} (modules {sorted(modules)})"
    cells = modules[key].get("num_cells_by_type")
    assert isinstance(cells, dict), f"{path}: no num_cells_by_type for {top}"
    return {str(k): int(v) for k, v in cells.items()}


@pytest.fixture(scope="module", params=sorted(DESIGNS))
def yosys(request, tmp_path_factory):
    """(top, log, cells after synth, cells after mapping) of one run of synth/synth.tcl."""
    top = request.param
    exe = shutil.which("yosys")
    assert exe, "yosys is not on PATH"
    _need_file(SCRIPT)
    _need_file(ROOT / "synth" / f"{top}.v")
    _need_file(LIB)
    _need_file(kit.liberty_path(CORNER))
    out = tmp_path_factory.mktemp(f"synth-{top}")
    env = {k: v for k, v in os.environ.items() if k != "TERSE_SYNTH_LIB"}
    env.update(TMPDIR="/tmp", TERM="dumb", TERSE_SYNTH_OUT=str(out), TERSE_SYNTH_TOP=top)
    proc = subprocess.run([exe, "-c", str(SCRIPT)], cwd=out, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (out / "yosys.log").write_text(log)
    assert proc.returncode == 0, f"yosys exit code {proc.returncode}; log in {out / 'yosys.log'}"
    return top, log, _cells(out / "premap.json", top), _cells(out / "stat.json", top)


def test_yosys_prints_no_error(yosys, capsys):
    _, log, _, _ = yosys
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    warnings = [line for line in log.splitlines() if re.search(r"\bwarning\b", line, re.I)]
    with capsys.disabled():
        for line in warnings:
            print(f"\n[synth] {line}", end="")
        print()
    assert not errors, "yosys printed errors:\n" + "\n".join(errors)
    assert "End of script." in log, "yosys did not reach the end of synth/synth.tcl"


def test_design_has_its_register_bits(yosys):
    top, _, premap, _ = yosys
    bits = DESIGNS[top][1]
    storage = {t: n for t, n in premap.items() if _STORAGE.match(t)}
    assert sum(storage.values()) == bits, (
        f"{top}: synth gave storage cells {storage}, expected {bits} register bits")


def test_every_flop_is_its_cell(yosys, capsys):
    top, _, premap, mapped = yosys
    cell, bits = DESIGNS[top]
    with capsys.disabled():
        print(f"\n[synth] {top} after synth:   {premap}")
        print(f"[synth] {top} after mapping: {mapped}")
    internal = {t: n for t, n in mapped.items() if t.startswith("$")}
    assert not internal, f"{top}: cells left unmapped: {internal}"
    assert mapped.get(cell, 0) == bits, (
        f"{top}: {mapped.get(cell, 0)} {cell}, expected one for each of {bits} register bits")
    others = {t: n for t, n in mapped.items() if t in {c for c, _ in DESIGNS.values()} - {cell}}
    assert not others, f"{top}: flops mapped onto other cells {others}"
    unknown = {t for t in mapped if not t.startswith("sky130_fd_sc_hd__")}
    assert not unknown, f"cells outside sky130_fd_sc_hd: {sorted(unknown)}"
