"""Timed paths: OpenSTA arrival against one ngspice run of the same netlist.

sta/paths.tcl reads the library and sta/paths.v (dfxtp_1 flops and one dlxtp_1 latch,
no parasitics) and prints the arrival at each flop D pin that a flop's Q drives, and
along one path through the latch while it is transparent.  The same netlist, built
from the extracted subcircuits the library was characterised on, runs once in ngspice
with the clock a linear ramp of the STA input transition; the arrival is CLK 50 % to
net 50 % at two clock edges, one rising and one falling D on each net.  Each STA
arrival must lie within 10 % of the ngspice arrival of the same edge.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from terse import kit, netlist
from terse.liberty import view
from terse.liberty.ast import unquote
from terse.liberty.parse import parse_file
from terse.measure.delay import Thresholds, propagation_delay, ramp_full_time
from terse.spice.deck import Circuit, num
from terse.spice.ngspice import SPICEINIT, run_deck

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
# TERSE_PATHS_LIB names another library for a local run; sta/paths.tcl reads the same.
LIB = Path(os.environ.get("TERSE_PATHS_LIB") or
           ROOT / "libraries" / CORNER / f"terse_sky130_fd_sc_hd_seq__{CORNER}.lib").resolve()
TCL = ROOT / "sta" / "paths.tcl"
NETLIST = ROOT / "sta" / "paths.v"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
ENABLE = {FLOP: "CLK", LATCH: "GATE"}
SECTION = "tt"
LIMIT_PCT = 10.0
# Largest gap (ns) between OpenSTA's latch D->Q step and our own table lookup.  Our
# lookup takes the pin's capacitance, OpenSTA its rise or fall capacitance.
DQ_TOL = 2e-3

# SPICE timing (seconds).  PERIOD is the create_clock period of sta/paths.tcl.
PERIOD = 2e-9
T0 = 0.5e-9              # first CLK edge starts here
TDIN = 50e-12            # 0-100 % ramp of din
TMAX = 1e-12             # max time step, as in the constraint decks
# The deepest register on a timed net is FF4, four stages from din: it toggles from
# edge 4 on.  Edges 5 and 6 give each net one rise and one fall.
EDGES = (5, 6)
TSTOP = T0 + (max(EDGES) + 1) * PERIOD
POWER = ("VGND", "VNB", "VPB", "VPWR")

_LINE = re.compile(r"^(?P<name>\S+(?: \S+)?) = (?P<value>\S+)$")
_INST = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.M | re.S)
_CONN = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")
_DECL = re.compile(r"^\s*(input|output|wire)\s+(\w+)\s*;", re.M)


class LatchPath(NamedTuple):
    launch: str          # flop driving the latch D
    latch: str
    data: str            # net into the latch D
    out: str             # net from the latch Q
    endpoint: str        # flop D pin the latch Q drives


def _need_tool(name: str) -> str:
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def _need_file(path: Path) -> Path:
    assert path.is_file(), f"missing file {path}"
    return path


@pytest.fixture(scope="module")
def lib():
    return parse_file(_need_file(LIB))


@pytest.fixture(scope="module")
def th(lib) -> Thresholds:
    def n(name):
        value = lib.attr(name)
        assert value is not None, f"{LIB}: library has no {name}"
        return float(value)

    return Thresholds.from_liberty(n)


@pytest.fixture(scope="module")
def sta() -> dict[str, str]:
    """The "NAME = value" lines of sta/paths.tcl; any other line fails."""
    exe = _need_tool("sta")
    _need_file(TCL)
    _need_file(NETLIST)
    _need_file(LIB)
    env = dict(os.environ, TERSE_PATHS_LIB=str(LIB))
    proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(TCL)], cwd=ROOT,
                          env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, f"sta exit code {proc.returncode}:\n{out}"
    figures: dict[str, str] = {}
    for line in out.splitlines():
        m = _LINE.match(line.strip())
        assert m, f"sta printed a line that is not NAME = value: {line!r}\n{out}"
        assert m["name"] not in figures, f"sta printed {m['name']} twice"
        figures[m["name"]] = m["value"]
    for name in ("library", "clk transition"):
        assert name in figures, f"sta printed no {name!r} line:\n{out}"
    return figures


def _netlist() -> tuple[str, list[str], list[str], list[tuple[str, str, dict[str, str]]]]:
    """Module name, inputs, outputs and (cell, instance, pin -> net) of sta/paths.v.

    Every instance is a flop or the latch, with each signal port of its subcircuit
    connected and nothing else."""
    text = re.sub(r"//[^\n]*", "", _need_file(NETLIST).read_text())
    m = re.search(r"\bmodule\s+(\w+)\s*\(.*?\)\s*;(.*?)\bendmodule\b", text, re.S)
    assert m, f"{NETLIST}: no module"
    top, body = m.group(1), m.group(2)
    decls = _DECL.findall(body)
    inputs = [n for kind, n in decls if kind == "input"]
    outputs = [n for kind, n in decls if kind == "output"]
    body = _DECL.sub("", body)
    insts = []
    for cell, inst, conns in _INST.findall(body):
        pins = dict(_CONN.findall(conns))
        assert pins, f"{NETLIST}: instance {inst} has no named connections"
        assert cell in ENABLE, f"{NETLIST}: instance {inst} is a {cell}, not {FLOP} or {LATCH}"
        signals = [p for p in netlist.ports(cell) if p not in POWER]
        missing = [p for p in signals if p not in pins]
        assert not missing, f"{NETLIST}: {inst} leaves {missing} of {cell} unconnected"
        extra = set(pins) - set(signals)
        assert not extra, f"{NETLIST}: {inst} connects {sorted(extra)}, not ports of {cell}"
        insts.append((cell, inst, pins))
    assert insts, f"{NETLIST}: no instances"
    rest = _INST.sub("", body).strip()
    assert not rest, f"{NETLIST}: text not understood: {rest[:80]!r}"
    return top, inputs, outputs, insts


def _instances(insts) -> str:
    """SPICE instance lines in the subcircuit's port order; supplies by name."""
    lines = []
    for cell, inst, pins in insts:
        nodes = [p if p in POWER else pins[p] for p in netlist.ports(cell)]
        lines.append(f"X{inst} {' '.join(nodes)} {cell}")
    return "\n".join(lines)


def _drivers() -> dict[str, str]:
    """Flop D pin (FFn/D) -> the net that drives it, for D pins another flop's Q drives."""
    *_, insts = _netlist()
    flop_q = {pins["Q"] for cell, _, pins in insts if cell == FLOP}
    return {f"{inst}/D": pins["D"] for cell, inst, pins in insts
            if cell == FLOP and pins["D"] in flop_q}


def _latch_path() -> LatchPath:
    """The flop -> latch -> flop path; the latch is enabled by clk."""
    *_, insts = _netlist()
    latches = [(inst, pins) for cell, inst, pins in insts if cell == LATCH]
    assert len(latches) == 1, f"{NETLIST}: {len(latches)} {LATCH} instances, expected 1"
    latch, pins = latches[0]
    assert pins["GATE"] == "clk", f"{NETLIST}: {latch}/GATE is on {pins['GATE']}, not clk"
    launch = [inst for cell, inst, p in insts if cell == FLOP and p["Q"] == pins["D"]]
    assert len(launch) == 1, f"{NETLIST}: {latch}/D is not driven by one {FLOP}"
    ends = [inst for cell, inst, p in insts if cell == FLOP and p["D"] == pins["Q"]]
    assert len(ends) == 1, f"{NETLIST}: {latch}/Q does not drive one {FLOP} D pin"
    return LatchPath(launch[0], latch, pins["D"], pins["Q"], f"{ends[0]}/D")


@pytest.fixture(scope="module")
def spice(sta, th, tmp_path_factory):
    """(net -> {edge: arrival in ns}) from one ngspice transient of sta/paths.v."""
    _need_tool("ngspice")
    corner = kit.Corner.parse(CORNER)
    vdd = corner.vdd
    top, inputs, _, insts = _netlist()
    assert inputs == ["clk", "din"], f"{NETLIST}: inputs {inputs}, expected clk and din"
    transition = float(sta["clk transition"]) * 1e-9
    tclk = ramp_full_time(transition, th, "rise")
    assert _drivers(), f"{NETLIST}: no flop's Q drives another flop's D"
    path = _latch_path()
    nets = sorted(set(_drivers().values()) | {path.data, path.out})
    cells = sorted({cell for cell, *_ in insts})
    circuit = Circuit.render("path.sp", {
        "design": top, "cell": ", ".join(cells), "corner": CORNER,
        "models": str(kit.model_path()), "section": SECTION,
        "subckt": "\n".join(netlist.subckt(cell) for cell in cells),
        "temp": num(corner.temp), "vdd": num(vdd), "period": num(PERIOD), "t0": num(T0),
        "tclk": num(tclk), "tdin": num(TDIN), "clock": "clk", "data": "din",
        "instances": _instances(insts),
        "tstep": num(TMAX / 10), "tstop": num(TSTOP), "tmax": num(TMAX), "raw": "path.raw",
        "probes": " ".join(f"v({n})" for n in ["clk", *nets]),
    })
    folder = tmp_path_factory.mktemp("paths")
    (folder / ".spiceinit").write_text(SPICEINIT)
    [vec] = run_deck(circuit.text, folder, ["path.raw"], [TSTOP], stem="path")
    assert vec is not None, f"{folder / 'path.sp'}: ngspice ended early (timestep too small)"
    t, vclk = vec["time"], vec["v(clk)"]
    out: dict[str, dict[str, float]] = {}
    for net in nets:
        v = vec[f"v({net})"]
        out[net] = {}
        for k in EDGES:
            start = T0 + k * PERIOD
            end = start + PERIOD
            before = float(np.interp(start, t, v))
            after = float(np.interp(end - 10e-12, t, v))
            if before < vdd / 2 < after:
                edge = "rise"
            elif before > vdd / 2 > after:
                edge = "fall"
            else:
                raise AssertionError(
                    f"net {net} does not toggle at CLK edge {k} ({before:.3f} V before, "
                    f"{after:.3f} V after); deck {folder / 'path.sp'}")
            assert edge not in out[net], f"net {net} has two {edge} edges at edges {EDGES}"
            d = propagation_delay(t, vclk, v, vdd, "rise", edge, th, after=start, before=end)
            out[net][edge] = d * 1e9
    return out


def _figure(sta, name: str) -> float:
    assert name in sta, f"sta printed no {name!r} line"
    value = float(sta[name])
    assert np.isfinite(value), f"sta printed {name} = {sta[name]}"
    return value


def _arc(lib, cell: str, related: str, timing_type: str):
    """cell_rise and cell_fall of the one `timing_type` arc from `related` to Q."""
    arcs = view.timings(view.pin(view.cell(lib, cell), "Q"), related_pin=related,
                        timing_type=timing_type)
    assert len(arcs) == 1, (
        f"{LIB}: {len(arcs)} {timing_type} {related}->Q arcs of {cell}, expected 1")
    return {e: view.table(arcs[0], f"cell_{e}", lib) for e in ("rise", "fall")}


def _clk_to_q(lib):
    return _arc(lib, FLOP, "CLK", "rising_edge")


def _d_to_q(lib):
    return _arc(lib, LATCH, "D", "combinational")


def _gate_to_q(lib):
    return _arc(lib, LATCH, "GATE", "rising_edge")


def _off_grid(index, value, what: str, rtol: float = 1e-5) -> None:
    assert index[0] < value < index[-1] and not np.isclose(index, value, rtol=rtol).any(), (
        f"{what} {value} is not between index points {list(index)}")


def test_sta_reads_the_library(sta, lib):
    assert sta["library"] == unquote(lib.args[0]), (
        f"sta linked library {sta['library']}, not {LIB.name}")
    transition = _figure(sta, "clk transition")
    *_, insts = _netlist()
    expected = {f"{inst}/{ENABLE[cell]} slew_rise" for cell, inst, _ in insts}
    printed = {k for k in sta if k.endswith(("/CLK slew_rise", "/GATE slew_rise"))}
    assert printed == expected, (
        f"sta printed clock slews of {sorted(printed)}, expected {sorted(expected)}")
    for name in sorted(expected):
        value = _figure(sta, name)
        assert value == pytest.approx(transition, abs=1e-6), (
            f"{name} = {value}: the clocked arc does not see the input transition {transition}")


def test_paths_lie_off_the_grid(sta, lib):
    transition = _figure(sta, "clk transition")
    path = _latch_path()
    flop_nets = sorted(set(_drivers().values()) | {path.data})
    for table in _clk_to_q(lib).values():
        _off_grid(table.index_1, transition, "clock transition")
        for net in flop_nets:
            _off_grid(table.index_2, _figure(sta, f"{net} load"), f"load of {net}", 1e-3)
    for edge, table in _d_to_q(lib).items():
        slew = _figure(sta, f"{path.latch}/D slew_{edge}")
        _off_grid(table.index_1, slew, f"{path.latch}/D slew_{edge}")
        _off_grid(table.index_2, _figure(sta, f"{path.out} load"), f"load of {path.out}",
                  1e-3)


def test_latch_passes_data_through_d_to_q(sta, lib, capsys):
    # D arrives after GATE opens, so OpenSTA must give Q the D arrival plus the D->Q
    # delay.  A library whose D->Q arc is missing or ignored leaves the GATE->Q arrival.
    path = _latch_path()
    d_to_q, gate_to_q = _d_to_q(lib), _gate_to_q(lib)
    transition = _figure(sta, "clk transition")
    load = _figure(sta, f"{path.out} load")
    rows = []
    for edge in ("rise", "fall"):
        d = _figure(sta, f"{path.latch}/D arrival_{edge}")
        q = _figure(sta, f"{path.latch}/Q arrival_{edge}")
        end = _figure(sta, f"{path.endpoint} arrival_{edge}")
        dq = d_to_q[edge].lookup(_figure(sta, f"{path.latch}/D slew_{edge}"), load)
        gq = gate_to_q[edge].lookup(transition, load)
        rows.append(f"{edge:4s} {d:9.5f} {q:9.5f} {q - d:9.5f} {dq:9.5f} {gq:9.5f}")
        assert end == pytest.approx(q, abs=1e-6), (
            f"{path.endpoint} arrival_{edge} {end} is not {path.latch}/Q's {q}")
        assert d > 0.0, f"{path.latch}/D arrives at {d}, before GATE opens"
        assert q - d == pytest.approx(dq, abs=DQ_TOL), (
            f"{path.latch}/Q {edge} arrives {q - d:.5f} ns after D, not the D->Q delay "
            f"{dq:.5f} ns: OpenSTA did not pass D through the latch")
        assert q > gq + DQ_TOL, (
            f"{path.latch}/Q {edge} at {q:.5f} ns is not later than GATE->Q alone ({gq:.5f} ns)")
    with capsys.disabled():
        print(f"\n[paths] {path.latch} ({LATCH}), OpenSTA arrivals")
        print("[paths] edge   D(ns)     Q(ns)    Q-D(ns)  D->Q(ns) GATE->Q(ns)")
        for r in rows:
            print(f"[paths] {r}")


def test_arrival_matches_ngspice(sta, spice, lib, capsys):
    clk_to_q = _clk_to_q(lib)
    d_to_q = _d_to_q(lib)
    transition = _figure(sta, "clk transition")
    path = _latch_path()
    rows = []
    bad = []

    def compare(pin, net, edge, lookup, note=""):
        assert edge in spice[net], f"ngspice gave no {edge} edge on {net}"
        load = _figure(sta, f"{net} load")
        s = _figure(sta, f"{pin} arrival_{edge}")
        p = spice[net][edge]
        err = (s - p) / p * 100.0
        rows.append(f"{pin:7s} {net:4s} {edge:4s} {load:9.6f} {lookup:10.5f} "
                    f"{s:10.5f} {p:10.5f} {err:+8.2f}{note}")
        if not abs(err) <= LIMIT_PCT:
            bad.append(f"{pin} {edge}: OpenSTA {s:.5f} ns, ngspice {p:.5f} ns, {err:+.2f} %")

    for pin, net in sorted(_drivers().items()):
        for edge in ("rise", "fall"):
            compare(pin, net, edge, clk_to_q[edge].lookup(transition, _figure(sta, f"{net} load")))

    # Latch path
    # The latch is positive unate, so each edge at the endpoint comes from the same
    # edge at the launching flop.  ngspice must show Q moving before GATE closes.
    for edge in ("rise", "fall"):
        launch = clk_to_q[edge].lookup(transition, _figure(sta, f"{path.data} load"))
        through = d_to_q[edge].lookup(_figure(sta, f"{path.latch}/D slew_{edge}"),
                                      _figure(sta, f"{path.out} load"))
        compare(path.endpoint, path.out, edge, launch + through,
                f"  {path.launch} -> {path.latch} D->Q")
        assert spice[path.out][edge] < PERIOD / 2 * 1e9, (
            f"ngspice: {path.out} {edge} at {spice[path.out][edge]:.5f} ns, after GATE closes")

    with capsys.disabled():
        print(f"\n[paths] {LIB}, clock transition {transition} ns, limit {LIMIT_PCT} %")
        print("[paths] pin     net  edge  load(pF) table(ns)  OpenSTA(ns) ngspice(ns)  err(%)")
        for r in rows:
            print(f"[paths] {r}")
    assert rows, "no timed path was compared"
    assert not bad, "arrival off by more than 10 %:\n" + "\n".join(bad)
