"""Cell x corner -> measured tables: clock->Q (CLK or GATE) and D->Q delay and
transition, the clear arc, constraints, pin capacitance.

Units inside: seconds, farads, volts.  Grids and Liberty tables are in the header's
units (ns, pF): converted at the edges of this module.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace

import numpy as np

from terse import kit, logic, netlist
from terse.cells import TIME_UNITS, Cell, CellError, constraint_key
from terse.measure import glitch, outcome
from terse.measure.crossings import MissingCrossing
from terse.measure.delay import Thresholds, propagation_delay, ramp_full_time, transition
from terse.spice.deck import Analysis, Circuit, num
from terse.spice.ngspice import Job, Runner, SimulationError

# Max time steps: halving either moves every crossing by less than 0.1 ps.  The
# constraint decks need the finer one, because CLK->Q near a hold is the most
# sensitive to the step.
TMAX_DELAY = 1.5e-12       # delay decks (clock->Q, D->Q, the clear arc)
TMAX = 1e-12               # constraint and capacitance decks
TFAST = 20e-12             # 0-100 % ramp of edges that only set up state
T1 = 100e-12               # first (state-setting) CLK edge starts here
# The flop deck's times are written around a 0.3 ns lead and a 0.5 ns state-setting
# CLK pulse, after whose fall the data and side pins move.
LEAD0 = 0.3e-9
PULSE0 = 0.5e-9
MOVES_AFTER = 0.2e-9


def pulse_text(pulse: float) -> str:
    """A time in whole picoseconds as the flop deck's PWL writes it, e.g. "500p"."""
    return f"{round(pulse * 1e12)}p"


def thresholds(h: kit.Header) -> Thresholds:
    return Thresholds.from_liberty(h.number)


def settle_time(cl: float) -> float:
    """Time allowed after a CLK 50 % point for Q to settle into load cl (farads)."""
    return 1.0e-9 + 30e3 * cl


@dataclass
class Context:
    cell: Cell
    corner: kit.Corner
    header: kit.Header
    runner: Runner
    flavour: str = netlist.DEFAULT
    th: Thresholds = field(init=False)

    def __post_init__(self):
        netlist.check_flavour(self.flavour)
        self.th = thresholds(self.header)

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    @property
    def t_unit(self) -> float:
        return self.header.time_scale

    @property
    def c_unit(self) -> float:
        return self.header.cap_scale

    def ramp(self, transition_lib: float, edge: str = "rise") -> float:
        """0-100 % time in seconds of the linear ramp whose Liberty transition is given."""
        return ramp_full_time(transition_lib, self.th, edge) * self.t_unit

    def side_sources(self, side: dict[str, int] | None = None,
                     first: dict[str, int] | None = None,
                     moves: str = pulse_text(PULSE0 + MOVES_AFTER)) -> str:
        """Sources holding the side pins (the cell's side where none are given).  A pin
        in first sits at that level through the state-setting edge of a constraint deck
        and moves to its side level with the data pin's first move (t1 + moves)."""
        lines = []
        first = first or {}
        for pin, level in sorted((self.cell.side if side is None else side).items()):
            if first.get(pin, level) != level:
                a, b = num(first[pin] * self.vdd), num(level * self.vdd)
                lines.append(f"* {pin} at {a} V through the state-setting edge, then {b} V")
                lines.append(f"V{pin} {pin} 0 pwl(0 {a} {{t1+{moves}}} {a} "
                             f"{{t1+{moves}+tfast}} {b})")
            else:
                lines.append(f"V{pin} {pin} 0 {num(level * self.vdd)}")
        return "\n".join(lines)

    def point(self, template: str, *indices: int) -> str:
        """A grid point as the template's variables and values, e.g.
        "input_net_transition 0.01 ns, total_output_net_capacitance 0.0005 pF"."""
        axes = self.cell.grid_index(template)
        names = self.header.variables(template)
        return ", ".join(f"{name} {axis[k]:g} {self.header.unit(name)}"
                         for name, axis, k in zip(names, axes, indices))

    def where(self, arc: str, point: str) -> "Where":
        return Where(self.cell.name, self.corner.name, arc, point)

    def fields(self, **extra: str) -> dict[str, str]:
        c = self.cell
        f = {
            "cell": c.name, "corner": self.corner.name, "models": str(kit.model_path()),
            "section": self.corner.process, "subckt": netlist.subckt(c.name, self.flavour),
            "temp": num(self.corner.temp), "vdd": num(self.vdd), "tfast": num(TFAST),
            "clock": c.clock, "data": c.data, "output": c.output,
            "ports": " ".join(netlist.ports(c.name, self.flavour)),
            "side_sources": self.side_sources(),
        }
        f.update(extra)
        return f


class MeasurementError(Exception):
    """A measurement could not be made from a simulation that ran: names the point."""


@dataclass(frozen=True)
class Where:
    """A table point of one cell at one corner, for messages."""

    cell: str
    corner: str
    arc: str          # e.g. "CLK->Q cell_rise" or "D setup_rising rise_constraint"
    point: str        # the table's index values with units

    def __str__(self) -> str:
        return f"{self.cell} {self.arc} at {self.point} ({self.corner})"


class CharacterizationError(Exception):
    """A measurement, search or simulation failed at one table point of a cell."""

    def __init__(self, where: Where, reason: str):
        super().__init__(f"{where}: {reason}")
        self.where = where
        self.reason = reason


def simulate(ctx: Context, jobs: list[Job], where: list[list[Where | None]]):
    """ctx.runner.run(jobs); a deck that fails is named by the point of its first
    analysis, where[job][analysis] (None where an analysis has no table point)."""
    try:
        return ctx.runner.run(jobs)
    except SimulationError as e:
        first = where[e.job][e.analyses[0]] if e.job is not None and e.analyses else None
        if first is None:
            raise
        others = len(e.analyses) - 1
        reason = f"{e} (the deck held {others} other analyses)" if others else str(e)
        raise CharacterizationError(first, reason) from e


# ---------------------------------------------------------------- CLK->Q tables

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def rise_then_fall(ctx: Context, here: Where, arc_name: str, t, vin, q, t2: float,
                   t3: float, tstop: float, high_at: float, fall_in: str) -> dict[str, float]:
    """The four delay tables' values (seconds) of one analysis where Q rises after t2
    and falls after t3, each delay from the input's 50 % point (rising, then `fall_in`).
    Q must be low at t2, high at high_at and low at tstop: a wrong level is a simulator
    fault.  A failure names the table point `here` and the table."""
    pin = ctx.cell.output
    out, table = {}, "cell_rise"
    try:
        for at, want, table in ((t2, 0, "cell_rise"), (high_at, 1, "cell_rise"),
                                (tstop, 0, "cell_fall")):
            level = outcome.settled_level(t, q, ctx.vdd, at, pin)
            if level != want:
                raise MeasurementError(f"{pin} is {level}, not {want}, at {at:.4g} s")
        table = "cell_rise"
        out[table] = propagation_delay(t, vin, q, ctx.vdd, "rise", "rise", ctx.th, after=t2,
                                       before=t3)
        table = "rise_transition"
        out[table] = transition(t, q, ctx.vdd, "rise", ctx.th, after=t2, before=t3)
        table = "cell_fall"
        out[table] = propagation_delay(t, vin, q, ctx.vdd, fall_in, "fall", ctx.th, after=t3)
        table = "fall_transition"
        out[table] = transition(t, q, ctx.vdd, "fall", ctx.th, after=t3)
    except (MeasurementError, MissingCrossing, outcome.SettleError) as e:
        raise CharacterizationError(replace(here, arc=f"{arc_name} {table}"), str(e)) from e
    return out

# family -> the deck of its rising_edge arc: a flop's CLK->Q, a latch's GATE->Q (the
# latch opens with D at the new value).  Both measure their edges at the same t2 and t3.
DELAY_TEMPLATES = {"flop": "delay_flop.sp", "latch": "delay_latch.sp"}


def delay_template(cell: Cell) -> str:
    try:
        return DELAY_TEMPLATES[cell.family]
    except KeyError:
        raise MeasurementError(f"{cell.name}: no delay deck for family {cell.family!r} "
                               f"(known: {', '.join(DELAY_TEMPLATES)})") from None


def delay_tables(ctx: Context, arc: dict) -> dict[str, np.ndarray]:
    """cell_rise, cell_fall, rise_transition, fall_transition on the arc's grid (Liberty units)."""
    idx1, idx2 = ctx.cell.grid_index(arc["template"])
    circuit = Circuit.render(delay_template(ctx.cell), ctx.fields(
        sclk0=num(ctx.ramp(idx1[0])), cl0=num(idx2[0] * ctx.c_unit),
        tq0=num(settle_time(idx2[0] * ctx.c_unit))))
    arc_name = f"{arc['related_pin']}->{arc['pin']}"
    analyses, points, where = [], [], []
    for i, s in enumerate(idx1):
        for j, c in enumerate(idx2):
            sclk = ctx.ramp(s)
            cl = c * ctx.c_unit
            tq = settle_time(cl)
            t2 = T1 + 1.5e-9
            t3 = t2 + sclk + tq + 1e-9
            tstop = t3 + sclk + tq
            analyses.append(Analysis.make({"sclk": sclk, "cl": cl, "tq": tq}, tstop,
                                          TMAX_DELAY,
                                          ("v(" + ctx.cell.clock.lower() + ")",
                                           "v(" + ctx.cell.output.lower() + ")")))
            points.append((i, j, t2, t3, tstop, sclk, tq))
            where.append(ctx.where(f"{arc_name} {arc['timing_type']}",
                                   ctx.point(arc["template"], i, j)))
    [vecs] = simulate(ctx, [Job(circuit, analyses, ctx.corner.process)], [where])
    out = {k: np.full((len(idx1), len(idx2)), np.nan) for k in DELAY_TABLES}
    clk_name = "v(" + ctx.cell.clock.lower() + ")"
    q_name = "v(" + ctx.cell.output.lower() + ")"
    for (i, j, t2, t3, tstop, sclk, tq), v, here in zip(points, vecs, where, strict=True):
        found = rise_then_fall(ctx, here, arc_name, v["time"], v[clk_name], v[q_name], t2,
                               t3, tstop, t3 - 0.5e-9, "rise")
        for k, x in found.items():
            out[k][i, j] = x
    return {k: v / ctx.t_unit for k, v in out.items()}


# ---------------------------------------------------------------- D->Q of a latch

def data_tables(ctx: Context, arc: dict) -> dict[str, np.ndarray]:
    """A latch's combinational D->Q with GATE high: cell_rise, cell_fall,
    rise_transition, fall_transition on the arc's grid (D transition x Q load),
    Liberty units."""
    c = ctx.cell
    if c.family != "latch":
        raise MeasurementError(f"{c.name}: a combinational arc is measured on a latch only "
                               f"(family {c.family!r})")
    if arc["related_pin"] != c.data or arc.get("when") != c.clock:
        raise MeasurementError(f"{c.name}: the combinational arc is {c.data}->{c.output} "
                               f"when {c.clock!r}, not {arc['related_pin']}->{arc['pin']} "
                               f"when {arc.get('when')!r}")
    idx1, idx2 = c.grid_index(arc["template"])
    circuit = Circuit.render("delay_latch_data.sp", ctx.fields(
        sdat0=num(ctx.ramp(idx1[0])), cl0=num(idx2[0] * ctx.c_unit),
        tq0=num(settle_time(idx2[0] * ctx.c_unit))))
    arc_name = f"{c.data}->{c.output}"
    d_name, q_name = f"v({c.data.lower()})", f"v({c.output.lower()})"
    t2 = 1e-9
    analyses, points, where = [], [], []
    for i, s in enumerate(idx1):
        for j, cl_lib in enumerate(idx2):
            sdat = ctx.ramp(s)
            cl = cl_lib * ctx.c_unit
            tq = settle_time(cl)
            t3 = t2 + sdat + tq + 1e-9
            tstop = t3 + sdat + tq
            analyses.append(Analysis.make({"sdat": sdat, "cl": cl, "tq": tq}, tstop,
                                          TMAX_DELAY, (d_name, q_name)))
            points.append((i, j, t3, tstop))
            where.append(ctx.where(f"{arc_name} combinational", ctx.point(arc["template"], i, j)))
    [vecs] = simulate(ctx, [Job(circuit, analyses, ctx.corner.process)], [where])
    out = {k: np.full((len(idx1), len(idx2)), np.nan) for k in DELAY_TABLES}
    for (i, j, t3, tstop), v, here in zip(points, vecs, where, strict=True):
        found = rise_then_fall(ctx, here, arc_name, v["time"], v[d_name], v[q_name], t2,
                               t3, tstop, t3, "fall")
        for k, x in found.items():
            out[k][i, j] = x
    return {k: v / ctx.t_unit for k, v in out.items()}


# ---------------------------------------------------------------- clear arc

def state_label(state: dict[str, int]) -> str:
    """A side state as Liberty writes a condition, e.g. "!CLK&D"."""
    return "&".join(("" if v else "!") + k for k, v in sorted(state.items())) or "-"


def clear_tables(ctx: Context, arc: dict) -> tuple[dict[str, np.ndarray], dict]:
    """cell_fall and fall_transition of a clear arc (Liberty units): each entry the
    slowest of the arc's side states, and {state label: its own tables}."""
    c = ctx.cell
    clear = arc["related_pin"]
    states = arc.get("side_states") or [{}]
    for st in states:
        if set(st) - {c.clock, c.data}:
            raise MeasurementError(f"{c.name} clear arc: a side state may hold {c.clock} and "
                                   f"{c.data} only, not {sorted(set(st) - {c.clock, c.data})}")
    idx1, idx2 = c.grid_index(arc["template"])
    side = {k: v for k, v in c.side.items() if k not in (clear, c.clock, c.data)}
    circuit = Circuit.render("delay_clear.sp", ctx.fields(
        pin=clear, side_sources=ctx.side_sources(side), sclr0=num(ctx.ramp(idx1[0], "fall")),
        cl0=num(idx2[0] * ctx.c_unit)))
    arc_name = f"{clear}->{arc['pin']}"
    t2 = T1 + 1.5e-9
    analyses, points, where = [], [], []
    for st in states:
        for i, s in enumerate(idx1):
            for j, cl_lib in enumerate(idx2):
                sclr = ctx.ramp(s, "fall")
                cl = cl_lib * ctx.c_unit
                tstop = t2 + sclr + settle_time(cl)
                analyses.append(Analysis.make(
                    {"sclr": sclr, "cl": cl, "clk1": st.get(c.clock, 0),
                     "dat1": st.get(c.data, 1)}, tstop, TMAX_DELAY,
                    (f"v({clear.lower()})", f"v({c.output.lower()})")))
                points.append((state_label(st), i, j, tstop))
                where.append(ctx.where(f"{arc_name} clear ({state_label(st)})",
                                       ctx.point(arc["template"], i, j)))
    [vecs] = simulate(ctx, [Job(circuit, analyses, ctx.corner.process)], [where])
    shape = (len(idx1), len(idx2))
    per_state = {state_label(st): {k: np.full(shape, np.nan)
                                   for k in ("cell_fall", "fall_transition")} for st in states}
    pin = c.output
    for (label, i, j, tstop), v, here in zip(points, vecs, where, strict=True):
        t, r, q = v["time"], v[f"v({clear.lower()})"], v[f"v({pin.lower()})"]
        table = "cell_fall"
        try:
            for at, want in ((t2, 1), (tstop, 0)):
                level = outcome.settled_level(t, q, ctx.vdd, at, pin)
                if level != want:
                    raise MeasurementError(f"{pin} is {level}, not {want}, at {at:.4g} s")
            per_state[label]["cell_fall"][i, j] = propagation_delay(
                t, r, q, ctx.vdd, "fall", "fall", ctx.th, after=t2)
            table = "fall_transition"
            per_state[label]["fall_transition"][i, j] = transition(t, q, ctx.vdd, "fall",
                                                                   ctx.th, after=t2)
        except (MeasurementError, MissingCrossing, outcome.SettleError) as e:
            raise CharacterizationError(replace(here, arc=f"{arc_name} {table} ({label})"),
                                        str(e)) from e
    per_state = {k: {n: x / ctx.t_unit for n, x in tabs.items()} for k, tabs in per_state.items()}
    return slowest(per_state), per_state


def slowest(per_state: dict[str, dict[str, np.ndarray]]) -> dict[str, np.ndarray]:
    """Each table entry by entry as the largest over the side states."""
    if not per_state:
        raise MeasurementError("no side state to take the slowest of")
    names = set(next(iter(per_state.values())))
    for label, tabs in per_state.items():
        if set(tabs) != names:
            raise MeasurementError(f"side state {label} has tables {sorted(tabs)}, "
                                   f"not {sorted(names)}")
        for n, x in tabs.items():
            if not np.all(np.isfinite(x)):
                raise MeasurementError(f"side state {label} {n} holds values that are not "
                                       "numbers")
    return {n: np.max([tabs[n] for tabs in per_state.values()], axis=0) for n in sorted(names)}


TIE_PS = 0.1      # side states this close to the slowest count as slowest too


def side_state_summary(arc: str, states: dict[str, dict[str, np.ndarray]],
                       unit_ps: float = 1000.0) -> list[str]:
    """Lines saying, table by table, at how many entries each side state is the slowest
    (within TIE_PS) and by how much at most it is faster than the slowest elsewhere."""
    lines = []
    for table in next(iter(states.values())):
        top = np.max([states[k][table] for k in states], axis=0)
        parts = []
        for label, tabs in states.items():
            lag = (top - tabs[table]) * unit_ps
            parts.append(f"{label} slowest at {int(np.sum(lag <= TIE_PS))} of {lag.size}, "
                         f"up to {float(lag.max()):.1f} ps faster")
        lines.append(f"{arc} {table} side states: " + "; ".join(parts))
    return lines


# ---------------------------------------------------------------- constraints

# (timing_type, table) -> (sign of the offset, levels of the constrained pin (init,
# before, after), Q before the measured edge, Q after it).  Setup and recovery: the
# pin's edge lies `offset` before the reference edge's 50 % point (CLK rising, or the
# latch's closing GATE fall); hold and removal: `offset` after it.  Q toggles in a
# pushout case and must stand in a glitch case.
CASES = {
    ("setup_rising", "rise_constraint"): (+1, (0, 0, 1), 0, 1),
    ("setup_rising", "fall_constraint"): (+1, (1, 1, 0), 1, 0),
    ("hold_rising", "rise_constraint"): (-1, (1, 0, 1), 1, 0),
    ("hold_rising", "fall_constraint"): (-1, (0, 1, 0), 0, 1),
    # the clear pin is released with D high: the edge raises Q, or must leave it low
    ("recovery_rising", "rise_constraint"): (+1, (0, 0, 1), 0, 1),
    ("removal_rising", "rise_constraint"): (-1, (0, 0, 1), 0, 0),
    # the latch, transparent from the DC point with D at its initial level: setup
    # moves D to the new value before GATE closes (Q follows it); hold moves D away
    # from the stored value after GATE closes (Q must stand)
    ("setup_falling", "rise_constraint"): (+1, (0, 0, 1), 0, 1),
    ("setup_falling", "fall_constraint"): (+1, (1, 1, 0), 1, 0),
    ("hold_falling", "rise_constraint"): (-1, (0, 0, 1), 0, 0),
    ("hold_falling", "fall_constraint"): (-1, (1, 1, 0), 1, 1),
}
# Constraints on an asynchronous pin start with the cell in reset, by one of two
# histories: "clocked" (a CLK pulse came while the reset was held) or "idle" (CLK
# stayed low, so the floating nodes of the stacks sit at their DC levels).  The two
# move dfrtp_4's removal by tens of picoseconds, so both are searched and the larger
# value kept.
ASYNC_TEMPLATE = "constraint_async.sp"
# A latch's constraints refer to GATE's falling (closing) edge.  The pushout case
# watches D->Q, from D's 50 % point: while GATE is high the new value goes through
# the transparent latch, and the closing edge launches nothing whose delay could grow.
LATCH_TEMPLATE = "constraint_latch.sp"
# A flop's setup and hold: the levels, what the state-setting edge stores and what the
# measured edge must store follow from the cell's next_state (flop_case), so that a
# pin other than D (an enable, a scan enable) is cased by the same rule as D.
FLOP_TEMPLATE = "constraint_flop.sp"
# Its idle history starts from the DC point with every pin at its level before the
# measured edge and Q stored by a .nodeset of the cell's state_node.  Floating stack
# nodes of an enable flop still relax nanoseconds after the state-setting pulse, so the
# clocked deck alone can give a value shorter than a flop that has held its state for
# long (design review, R38); a cell whose description lists both histories keeps the
# larger.  Both decks share the flop deck's timing (DECK_TIMING).
FLOP_IDLE_TEMPLATE = "constraint_flop_idle.sp"
TEMPLATES = {"recovery_rising": ASYNC_TEMPLATE, "removal_rising": ASYNC_TEMPLATE,
             "setup_falling": LATCH_TEMPLATE, "hold_falling": LATCH_TEMPLATE}
HISTORIES = {"clocked": 1, "idle": 0}       # history -> CLK pulse before the measured edge


# A held history carries the clocked deck's state forward in time: every node of the
# clocked deck one lead L after its start (the state-setting pulse and the moves done,
# where the clocked history's measured edge could start) is set by .ic in a transient
# of the held age at a coarse step (HELD_STEPS steps at least), and every node at that
# one's end is set by .ic in the idle deck, which then makes the measured edges.  The
# clocked history is the state after the lead, the idle one after forever; a value may
# rise between them and come back (design review, R38), so a table may keep one held
# age, which each corner's deck-timing scan gives.  At 1.40 V and -40 C Q has not
# settled 1 ns into the deck; it has at the 4 ns lead of that corner.
HELD_STEPS = 200
# The carry's tolerances: at ngspice's default reltol (1e-3) a 35 ps step leaves a
# floating node of edfxtp_1 42 mV from a 1 ps carry over 7 ns; at these, 0.03 mV at a
# 35 ps step and 0.43 mV at 350 ps (design review, R38).
HELD_OPTIONS = ".options reltol=1e-5 chgtol=1e-18"


def held_name(seconds: float) -> str:
    """A held history's name, e.g. "held 10us"."""
    for unit, scale in (("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if seconds >= scale * 0.999:
            return f"held {seconds / scale:.3g}{unit}"
    raise ValueError(f"no held time {seconds!r} s: held times start at 1 ns")


def held_time(history: str) -> float | None:
    """The held time of a held history's name, None for clocked and idle; another name
    fails."""
    if history in HISTORIES:
        return None
    m = re.fullmatch(r"held (\d+(?:\.\d+)?)(ns|us|ms|s)", history)
    if not m:
        raise MeasurementError(f"no history {history!r}: clocked, idle or held <time>")
    return float(m.group(1)) * TIME_UNITS[m.group(2)]


def history_note(template: str, history: str) -> str:
    """A history as a case's name in messages says it, e.g. " (idle in reset)"."""
    return f" ({history} in reset)" if template == ASYNC_TEMPLATE else f" ({history})"


@dataclass(frozen=True)
class DeckTiming:
    """The free times of a constraint deck, in seconds: the lead from the state-setting
    moves to the earliest start of the measured edge, the margin that puts the nominal
    data edge beyond both ramps, and the settle time after the later of the two edges.
    Each must be long enough that doubling it moves no constraint value by more than the
    search's bracket, which terse deck-timing checks at a corner."""

    lead: float
    margin: float
    settle: float
    gmin: float = 0.0          # set in the idle and carry decks only; 0 until GMIN
    pulse: float = PULSE0      # the clocked flop deck's state-setting CLK pulse

    def __post_init__(self):
        if self.gmin == 0.0:
            object.__setattr__(self, "gmin", GMIN)

    def doubled(self, name: str) -> "DeckTiming":
        if name not in DECK_TIMES:
            raise ValueError(f"no deck time {name!r}: {', '.join(DECK_TIMES)}")
        return replace(self, **{name: 2 * getattr(self, name)})

    def perturbed(self, name: str) -> "DeckTiming":
        """A deck time doubled, or gmin divided by ten: the measurement parameters'
        check."""
        if name == "gmin":
            return replace(self, gmin=self.gmin / 10)
        return self.doubled(name)


DECK_TIMES = ("lead", "margin", "settle")
# ngspice's conductance across every junction, in the decks that start from the DC point
# (idle) or carry a state forward.  Its default, 1e-12 S, is of the order of the leakage
# of a floating stack node, so it is set here rather than left to the simulator.
GMIN = 1e-15
# The timing of each deck template at the slowest corner we run (tt_n40C_1v40), which
# every corner uses unless a report of its own allows shorter times (DECK_TIMING_AT).
# A flop's hold case is also a setup of the lead's length, so the flop deck has the
# longest lead.  Doubling the asynchronous deck's 0.3 ns lead moved dfrtp_4's recovery
# by 12.8 ps there, so it starts at 1.2 ns.  At 1.40 V and -40 C a hold or removal near
# its boundary can hang near mid-rail for nanoseconds before Q resolves, so the settle
# time is long, and the latch's longest.
#
# The flop deck's state-setting CLK pulse must be wide enough for the slave to take
# the new level before CLK falls.  At 1.40 V and -40 C a 500 ps pulse leaves edfxtp_1's
# Q at the DC point's 1 (its D setup_rising when DE rise_constraint at (0.01, 0.01) ns,
# offset 3016.667 ps); 750 ps, 1 ns and 1.5 ns store 0 and give the same CLK->Q within
# 0.001 ps (a probe run here with the constraint runner, not kept as a report), so the
# pulse there is 1.5 ns, twice the shortest that stores, and 500 ps at tt and 125 C.
DECK_TIMING = {
    FLOP_TEMPLATE: DeckTiming(lead=4.0e-9, margin=3.0e-9, settle=6.0e-9, pulse=1.5e-9),
    ASYNC_TEMPLATE: DeckTiming(lead=1.2e-9, margin=3.0e-9, settle=6.0e-9),
    LATCH_TEMPLATE: DeckTiming(lead=0.3e-9, margin=3.0e-9, settle=12.0e-9),
}
# (template, corner) -> the shorter timing that corner's deck-timing report holds.  At
# tt the latch starts from the DC point and the asynchronous deck's history pulse ends
# 0.5 ns before its lead starts, so both keep the 0.3 ns lead they were built with.
DECK_TIMING_AT = {
    (FLOP_TEMPLATE, "tt_025C_1v80"): DeckTiming(lead=1.0e-9, margin=1.5e-9, settle=1.5e-9),
    (ASYNC_TEMPLATE, "tt_025C_1v80"): DeckTiming(lead=0.3e-9, margin=1.5e-9, settle=1.5e-9),
    (LATCH_TEMPLATE, "tt_025C_1v80"): DeckTiming(lead=0.3e-9, margin=1.5e-9, settle=1.5e-9),
    (FLOP_TEMPLATE, "tt_125C_1v95"): DeckTiming(lead=1.0e-9, margin=1.5e-9, settle=1.5e-9),
    (ASYNC_TEMPLATE, "tt_125C_1v95"): DeckTiming(lead=0.3e-9, margin=1.5e-9, settle=1.5e-9),
    (LATCH_TEMPLATE, "tt_125C_1v95"): DeckTiming(lead=0.3e-9, margin=1.5e-9, settle=1.5e-9),
}


# (template, corner, cell) -> a cell's own timing where the template's misses for it.
# Floating stack nodes of edfxtp_1 are still settling 1 ns after the state-setting
# pulse: at tt three of its first points move 1.25 to 1.44 ps at the lead's first
# doubling and 0.15 to 0.21 ps at the next (deck-timing report at tt_025C_1v80, run
# 20261222T070917Z-6f170f92; 0.64 to 0.77 ps then 0.17 to 0.22 ps at tt_125C_1v95),
# so its flop deck starts 2 ns ahead.
DECK_TIMING_CELL = {
    (FLOP_TEMPLATE, "tt_025C_1v80", "sky130_fd_sc_hd__edfxtp_1"):
        DeckTiming(lead=2.0e-9, margin=1.5e-9, settle=1.5e-9),
    (FLOP_TEMPLATE, "tt_125C_1v95", "sky130_fd_sc_hd__edfxtp_1"):
        DeckTiming(lead=2.0e-9, margin=1.5e-9, settle=1.5e-9),
}


def deck_timing(template: str, corner: str, cell: str | None = None) -> DeckTiming:
    """A template's timing at a corner, or the cell's own where it has one there."""
    own = DECK_TIMING_CELL.get((template, corner, cell))
    if own is not None:
        return own
    return DECK_TIMING_AT.get((template, corner), DECK_TIMING[template])


@dataclass
class ConstraintCase:
    """One search's stimulus: a (timing_type, table) at a grid point (CLK, data transitions)."""

    timing_type: str
    table: str
    sclk: float                 # 0-100 % ramp of the measured reference edge (s)
    sdat: float                 # 0-100 % ramp of the constrained pin's edge (s)
    where: Where | None = None  # the table point, when the case is one
    pin: str | None = None      # the constrained pin; None: the cell's data pin
    side: tuple[tuple[str, int], ...] | None = None   # held pins; None: the cell's side
    criterion: str = "pushout"
    history: str = "clocked"
    # a flop case from the cell's logic (flop_case): held pins' levels at the
    # state-setting edge, the constrained pin's level there, and Q before and after
    first: tuple[tuple[str, int], ...] = ()
    dinit: int | None = None
    q: tuple[int, int] | None = None
    deck: DeckTiming | None = None     # None: the template's DECK_TIMING

    def __post_init__(self):
        if (self.timing_type, self.table) not in CASES:
            raise MeasurementError(f"no stimulus for {self.timing_type} {self.table}")
        held = held_time(self.history) if self.history.startswith("held") else None
        if (self.history not in HISTORIES and held is None) or \
                (self.history != "clocked" and self.template == LATCH_TEMPLATE) or \
                (held is not None and self.template != FLOP_TEMPLATE):
            raise MeasurementError(f"{self.timing_type} {self.table}: no history "
                                   f"{self.history!r} (a flop's and an asynchronous pin's "
                                   f"constraints take {' or '.join(HISTORIES)}; a latch "
                                   "starts from the DC point)")
        toggles = self.q_before != self.q_after
        if self.criterion not in ("pushout", "glitch") or \
                (self.criterion == "pushout") != toggles:
            raise MeasurementError(
                f"{self.timing_type} {self.table}: criterion {self.criterion!r} does not fit "
                f"a case where Q {'toggles' if toggles else 'must stand'}")

    def error(self, label: str, reason: str) -> Exception:
        """The error for a failure of this case: named by its table point where it has
        one, else by the caller's label."""
        if self.where is not None:
            return CharacterizationError(self.where, reason)
        return MeasurementError(f"{label}: {reason}")

    @property
    def sign(self) -> int:
        return CASES[(self.timing_type, self.table)][0]

    @property
    def levels(self) -> tuple[int, int, int]:
        dinit, dbefore, dafter = CASES[(self.timing_type, self.table)][1]
        return (dinit if self.dinit is None else self.dinit), dbefore, dafter

    @property
    def q_before(self) -> int:
        return CASES[(self.timing_type, self.table)][2] if self.q is None else self.q[0]

    @property
    def q_after(self) -> int:
        return CASES[(self.timing_type, self.table)][3] if self.q is None else self.q[1]

    @property
    def expected(self) -> int:
        return self.q_after

    @property
    def template(self) -> str:
        return TEMPLATES.get(self.timing_type, FLOP_TEMPLATE)

    @property
    def deck_file(self) -> str:
        """The deck template file: the template's own, the idle one for a flop's idle
        history."""
        if self.template == FLOP_TEMPLATE and self.history != "clocked":
            return FLOP_IDLE_TEMPLATE
        return self.template

    @property
    def held(self) -> float | None:
        """The time a held history carries the clocked state forward (s), else None."""
        return held_time(self.history)

    @property
    def latch(self) -> bool:
        return self.template == LATCH_TEMPLATE

    def window_start(self, offset: float) -> float:
        """Where the watched window starts: the start of the reference edge, or the
        start of the data edge where that comes first, for a latch (a transparent latch
        passes D's edge on before GATE closes; a negative hold moves D before the
        closing edge) and for a flop's glitch case (an enable edge may come first)."""
        t2, td, _ = self.timing(offset)
        early = self.latch or (self.template == FLOP_TEMPLATE and self.criterion == "glitch")
        return min(t2, td - self.sdat / 2) if early else t2

    @property
    def times(self) -> DeckTiming:
        """The deck's timing: the case's own, else the template's at the slowest corner."""
        return DECK_TIMING[self.template] if self.deck is None else self.deck

    @property
    def pulse(self) -> float:
        """The state-setting pulse's width (s): the deck timing's in the flop decks, whose
        idle history shares the clocked one's times, else the width the asynchronous
        template draws."""
        return self.times.pulse if self.template == FLOP_TEMPLATE else PULSE0

    def timing(self, offset: float) -> tuple[float, float, float]:
        """(t2, td, tstop) for a signed offset: t2 the start of the measured CLK ramp, td
        the data edge's 50 % point."""
        times = self.times
        # exactly 0 at a lead of LEAD0 and a pulse of PULSE0
        extra = round(times.lead - LEAD0 + self.pulse - PULSE0, 15)
        t2 = T1 + 0.9e-9 + extra + max(0.1e-9, self.sdat / 2 + self.sign * offset
                                       - self.sclk / 2)
        tc = t2 + self.sclk / 2
        td = tc - self.sign * offset
        tstop = max(tc + self.sclk / 2, td + self.sdat / 2) + times.settle
        return t2, td, tstop

    def nominal_offset(self) -> float:
        return self.sclk / 2 + self.sdat / 2 + self.times.margin

    def bracket_limit(self, nominal_delay: float | None) -> float:
        """How far the bracket may grow on either side of the edge: both ramps and three
        nominal delays (pushout), both ramps and the nominal margin (glitch)."""
        if self.criterion == "glitch":
            return self.sclk + self.sdat + self.times.margin
        return self.sclk + self.sdat + 3 * nominal_delay


def ic_lines(nodes: dict[str, float]) -> str:
    """.ic lines setting every node of the cell (xdut.*) to the given volts."""
    return "\n".join(f".ic v({n})={v:.9g}" for n, v in sorted(nodes.items()))


def cell_nodes(v: dict, case: ConstraintCase, what: str, vdd: float,
               output: str) -> dict[str, float]:
    """The cell's internal nodes (xdut.*) at the last point of an analysis that wrote
    every vector; Q must be where the case starts."""
    nodes = {k[2:-1]: float(a[-1]) for k, a in v.items() if k.startswith("v(xdut.")}
    if not nodes:
        raise case.error(what, f"{what} wrote no node of the cell")
    q = v.get(f"v({output.lower()})")
    if q is None or abs(float(q[-1]) - case.q_before * vdd) > 0.1 * vdd:
        raise case.error(what, f"{output} is not at {case.q_before} at the end of {what}")
    return nodes


class ConstraintRunner:
    """Simulates constraint analyses of one cell at one corner, in batches: one circuit
    a constrained pin and held state."""

    def __init__(self, ctx: Context, load: float):
        self.ctx = ctx
        self.load = load           # farads on Q
        self._circuits: dict[tuple, Circuit] = {}
        self._start: dict[tuple, dict[str, float]] = {}    # clocked deck at its lead
        self._held: dict[tuple, dict[str, float]] = {}     # end of a held carry
        self.circuit = self.circuit_for(ConstraintCase("setup_rising", "rise_constraint",
                                                       TFAST, TFAST))

    def held(self, case: ConstraintCase) -> tuple[str, dict[str, int]]:
        """(constrained pin, {held pin: level}) of a case."""
        c = self.ctx.cell
        pin = case.pin or c.data
        side = dict(c.side) if case.side is None else dict(case.side)
        side.pop(pin, None)
        return pin, side

    def circuit_for(self, case: ConstraintCase) -> Circuit:
        pin, side = self.held(case)
        idle = case.deck_file == FLOP_IDLE_TEMPLATE
        pulse = case.pulse
        key = (case.deck_file, pin, tuple(sorted(side.items())), case.first,
               case.q_before if idle else None, case.times.gmin if idle else None,
               self._held_key(case) if case.held is not None else None, pulse)
        if key not in self._circuits:
            moves = pulse_text(pulse + MOVES_AFTER)
            extra = {}
            if idle:
                extra["nodeset"] = (self.nodeset(case.q_before) if case.held is None else
                                    ic_lines(self.held_state(case)))
                extra["gmin"] = num(case.times.gmin)
            elif case.deck_file == FLOP_TEMPLATE:
                extra.update(pulse=pulse_text(pulse), moves=moves)
            self._circuits[key] = Circuit.render(case.deck_file, self.ctx.fields(
                data=pin,
                side_sources=self.ctx.side_sources(side, {} if idle else dict(case.first),
                                                   moves),
                sclk0=num(TFAST),
                sdat0=num(TFAST), cl=num(self.load), t2=num(T1 + 1e-9), **extra))
        return self._circuits[key]

    def held_state(self, case: ConstraintCase) -> dict[str, float]:
        """Every node of the cell at the end of a held history's carry (volts)."""
        self.prepare_held([case])
        return self._held[self._held_key(case)]

    def _held_key(self, case: ConstraintCase) -> tuple:
        pin, side = self.held(case)
        return (pin, tuple(sorted(side.items())), case.first, case.levels,
                (case.times.lead, case.pulse), case.times.gmin, case.held)

    def prepare_held(self, cases: list[ConstraintCase]) -> None:
        """Carry the clocked state forward for every held case not carried yet: the
        clocked decks to their lead in one batch, then the carries in another."""
        todo = {}
        for c in cases:
            if c.held is not None and self._held_key(c) not in self._held:
                todo.setdefault(self._held_key(c), c)
        if not todo:
            return
        starts = {}
        for key, c in todo.items():
            starts.setdefault(key[:5], c)
        need = {k: c for k, c in starts.items() if k not in self._start}
        if need:
            jobs, order = [], list(need)
            for k in order:
                twin = replace(need[k], history="clocked")
                jobs.append(Job(self.circuit_for(twin), [self._carry_start(twin)],
                                self.ctx.corner.process))
            where = [[need[k].where] for k in order]
            for k, [v] in zip(order, simulate(self.ctx, jobs, where), strict=True):
                self._start[k] = cell_nodes(v, need[k], "the clocked deck's start",
                                            self.ctx.vdd, self.ctx.cell.output)
        jobs, order = [], list(todo)
        for key in order:
            c = todo[key]
            text = ic_lines(self._start[key[:5]]) + "\n" + HELD_OPTIONS
            circuit = self._carry_circuit(c, text)
            jobs.append(Job(circuit, [self._carry(c)], self.ctx.corner.process))
        where = [[todo[k].where] for k in order]
        for key, [v] in zip(order, simulate(self.ctx, jobs, where), strict=True):
            self._held[key] = cell_nodes(v, todo[key], f"the carry of {todo[key].history}",
                                         self.ctx.vdd, self.ctx.cell.output)

    @staticmethod
    def _far(case: ConstraintCase) -> dict[str, float]:
        """A case's levels with the measured edges at or beyond the carry's end: 1 s
        away, or at twice the held age for a carry longer than 1 s.  (A carry of 4 s at
        tt_n40C_1v40 that met its edges at 1 s stopped there: ngspice's step fell to
        2e-14 s at the 20 ps CLK ramp.)"""
        _, dbefore, dafter = case.levels
        far = 2 * case.held if case.held is not None and case.held > 1.0 else 1.0
        return {"sclk": TFAST, "sdat": TFAST, "t2": far, "td": far, "dbefore": dbefore,
                "dafter": dafter}

    def _carry_start(self, twin: ConstraintCase) -> Analysis:
        """The clocked deck up to its lead, every vector written.  A pulse wider than
        PULSE0 moves the end as far as it moves the pins' first move."""
        end = round(twin.times.lead + twin.pulse - PULSE0, 15)
        return Analysis.make({**self._far(twin), "dinit": twin.levels[0]}, end, TMAX, ())

    def _carry_circuit(self, case: ConstraintCase, ic: str) -> Circuit:
        pin, side = self.held(case)
        return Circuit.render(FLOP_IDLE_TEMPLATE, self.ctx.fields(
            data=pin, side_sources=self.ctx.side_sources(side, {}), sclk0=num(TFAST),
            sdat0=num(TFAST), cl=num(self.load), t2=num(1.0), nodeset=ic,
            gmin=num(case.times.gmin)))

    def _carry(self, case: ConstraintCase) -> Analysis:
        """The held time at a coarse step, pins at their levels before the measured
        edge, which lies far beyond."""
        return Analysis.make(self._far(case), case.held, case.held / HELD_STEPS, ())

    def nodeset(self, q: int) -> str:
        """The .nodeset line that stores Q = q at the DC point, through the cell's
        state_node, which must be a node of the netlist the decks simulate."""
        c = self.ctx.cell
        if c.state_node is None:
            raise MeasurementError(f"{c.name}: an idle history needs the cell's state_node")
        name = c.state_node["name"]
        text = netlist.subckt(c.name, self.ctx.flavour)
        if not re.search(rf"(?<![\w.]){re.escape(name)}(?![\w.])", text):
            raise MeasurementError(f"{c.name}: state_node {name} is no node of its "
                                   f"{self.ctx.flavour} netlist")
        level = c.state_node["q_high"] if q == 1 else 1 - c.state_node["q_high"]
        return f".nodeset v(xdut.{name.lower()})={num(level * self.ctx.vdd)}"

    def analysis(self, case: ConstraintCase, offset: float):
        t2, td, tstop = case.timing(offset)
        dinit, dbefore, dafter = case.levels
        c = self.ctx.cell
        params = {"sclk": case.sclk, "sdat": case.sdat, "t2": t2, "td": td,
                  "dinit": dinit, "dbefore": dbefore, "dafter": dafter}
        probes = (f"v({c.clock.lower()})", f"v({c.output.lower()})")
        if case.template == ASYNC_TEMPLATE:
            params["pulse"] = HISTORIES[case.history]
        if case.deck_file == FLOP_IDLE_TEMPLATE:
            # from the DC point (or the carried state) the data pin stands at its level
            # before its one edge
            del params["dinit"]
        if case.latch:
            # the latch holds D at dinit until its one edge: no level before it
            del params["dbefore"]
            pin, _ = self.held(case)
            probes += (f"v({pin.lower()})",)
        return Analysis.make(params, tstop, TMAX, probes)

    def measure(self, case: ConstraintCase, offset: float, v: dict, label: str):
        """(outcome, measured quantity) of one analysis: (captured, CLK->Q delay in s)
        or (failed, None) for a pushout case; (held or failed, Q's peak excursion in V)
        for a glitch case.  label names the case in messages when it has no table point."""
        ctx = self.ctx
        t2, td, tstop = case.timing(offset)
        start = case.window_start(offset)
        pin = ctx.cell.output
        t, clk, q = v["time"], v[f"v({ctx.cell.clock.lower()})"], v[f"v({pin.lower()})"]
        try:
            before = outcome.settled_level(t, q, ctx.vdd, start, pin)
            if before != case.q_before:
                how = ("the carried state did not keep" if case.held is not None else
                       "the DC point with the state node set did not store"
                       if case.deck_file == FLOP_IDLE_TEMPLATE else
                       "the state-setting edge did not leave it at")
                raise MeasurementError(f"{pin} is {before} before the measured edge; "
                                       f"{how} {case.q_before}")
            if case.criterion == "glitch":
                peak = glitch.peak_excursion(t, q, case.q_before * ctx.vdd, start, tstop)
                try:
                    after = outcome.settled_level(t, q, ctx.vdd, tstop, pin)
                except outcome.SettleError:
                    # Q still hangs near mid-rail at the end (metastable near a removal
                    # at a slow corner): its excursion already misses the criterion,
                    # whichever rail it resolves to.
                    if peak > glitch.limit(ctx.vdd):
                        return outcome.FAILED, peak
                    raise
                return (outcome.HELD if after == case.q_before else outcome.FAILED), peak
            res = outcome.capture_outcome(t, q, ctx.vdd, tstop, case.expected, pin)
            if res != outcome.CAPTURED:
                return res, None
            edge = "rise" if case.expected == 1 else "fall"
            if case.latch:
                # D->Q through the transparent latch: from D's 50 % point
                data, _ = self.held(case)
                d = propagation_delay(t, v[f"v({data.lower()})"], q, ctx.vdd, edge, edge,
                                      ctx.th, after=start, before=tstop)
            else:
                d = propagation_delay(t, clk, q, ctx.vdd, "rise", edge, ctx.th, after=t2,
                                      before=tstop)
            return res, d
        except (MeasurementError, MissingCrossing, outcome.SettleError,
                glitch.GlitchError) as e:
            raise case.error(label, f"offset {offset * 1e12:.3f} ps: {e}") from e

    def simulate(self, asked: list[tuple[ConstraintCase, float]]) -> list[dict]:
        """Vectors of each (case, offset), in order: one job a circuit."""
        groups: dict[int, tuple[Circuit, list[int]]] = {}
        for n, (case, _) in enumerate(asked):
            circuit = self.circuit_for(case)
            groups.setdefault(id(circuit), (circuit, []))[1].append(n)
        order = list(groups.values())
        jobs = [Job(circuit, [self.analysis(*asked[n]) for n in ns], self.ctx.corner.process)
                for circuit, ns in order]
        where = [[asked[n][0].where for n in ns] for _, ns in order]
        out: list[dict | None] = [None] * len(asked)
        for (_, ns), vecs in zip(order, simulate(self.ctx, jobs, where), strict=True):
            for n, v in zip(ns, vecs, strict=True):
                out[n] = v
        return out  # type: ignore[return-value]

    def evaluate(self, asks: list[tuple[object, list[float]]],
                 cases: dict[int, ConstraintCase]) -> list[list[tuple[str, float | None]]]:
        """Simulate every (search, offsets) ask of a round as one batch."""
        asked = [(s, cases[id(s)], o) for s, offs in asks for o in offs]
        vecs = self.simulate([(case, o) for _, case, o in asked])
        flat = [self.measure(case, o, v, s.name)
                for (s, case, o), v in zip(asked, vecs, strict=True)]
        out, k = [], 0
        for _, offs in asks:
            out.append(flat[k:k + len(offs)])
            k += len(offs)
        return out

    def nominal(self, cases: list[ConstraintCase], names: list[str]) -> list[float]:
        """The measured quantity with the data edge far from the clock: CLK->Q (pushout),
        Q's peak excursion (glitch), which must be under the glitch limit."""
        vecs = self.simulate([(c, c.nominal_offset()) for c in cases])
        out = []
        for c, v, n in zip(cases, vecs, names, strict=True):
            res, x = self.measure(c, c.nominal_offset(), v, n)
            far = f"{c.nominal_offset() * 1e12:.0f} ps from the clock"
            if c.criterion == "glitch":
                if res != outcome.HELD or x > glitch.limit(self.ctx.vdd):
                    raise c.error(n, f"{self.ctx.cell.output} does not stand with the data "
                                     f"edge {far} (peak excursion {x:.3f} V)")
            elif res != outcome.CAPTURED:
                raise c.error(n, f"{self.ctx.cell.output} does not capture with the data "
                                 f"edge {far}")
            out.append(x)
        return out


def constraint_tables(ctx: Context, constraint, progress=None, bare: bool = False):
    """rise_constraint and fall_constraint tables of one constraint (Liberty units), and
    the searches behind them: see cell_constraint_tables."""
    [(tables, searches)] = cell_constraint_tables(ctx, [constraint], progress, bare)
    return tables, searches


@dataclass
class Entry:
    """One constraint entry to search: its stimulus under each history (one search
    each; the entry keeps the largest value) and its name in messages."""

    cases: list[ConstraintCase]
    name: str

    @property
    def case(self) -> ConstraintCase:
        return self.cases[0]


@dataclass
class Worst:
    """The searches of one entry under each history.  The entry's value is the largest,
    which lies on the safe side of every history."""

    searches: dict[str, object]        # history -> Search

    @property
    def history(self) -> str:
        return max(self.searches, key=lambda h: self.searches[h].value())

    def value(self) -> float:
        return self.searches[self.history].value()

    @property
    def points(self) -> list:
        return [p for s in self.searches.values() for p in s.points]

    @property
    def rounds(self) -> int:
        return max(s.rounds for s in self.searches.values())

    @property
    def nominal(self) -> float:
        return self.searches[self.history].nominal

    @property
    def name(self) -> str:
        return self.searches[self.history].name

    @property
    def transients(self) -> int:
        """Analyses of every history, the nominal runs included."""
        return sum(len(s.points) + 1 for s in self.searches.values())


def watched(cell: Cell, con, table: str) -> str:
    """What a constraint table's criterion watches, in words, for the run's summary."""
    if (con.timing_type, table) not in CASES:
        raise MeasurementError(f"no stimulus for {con.timing_type} {table}")
    if con.criteria[table] == "glitch":
        return (f"glitch, {cell.output}'s peak excursion from the rail it must keep "
                f"reaches {glitch.GLITCH_SHARE:g} of the supply")
    if TEMPLATES.get(con.timing_type) == LATCH_TEMPLATE:
        return (f"pushout of {cell.data}->{cell.output}, from {cell.data}'s 50 % point: the "
                f"open latch passes {cell.data} on, and {con.related_pin}'s closing edge "
                "launches nothing")
    return f"pushout of {con.related_pin}->{cell.output}"


def history_summary(con, searches: list) -> list[str]:
    """Lines saying, table by table, which history gave the larger value at how many
    entries, and by how much at most the histories differ."""
    lines = []
    for table in con.criteria:
        found = [s for (t, _, _), s in searches if t == table and isinstance(s, Worst)]
        if not found:
            continue
        wins = {h: sum(s.history == h for s in found) for h in found[0].searches}
        spread = max(abs(s.searches[a].value() - s.searches[b].value())
                     for s in found for a in s.searches for b in s.searches) * 1e12
        lines.append(f"{con.pin} {con.timing_type} {table} histories: the larger value "
                     + ", ".join(f"{h} at {n} of {len(found)}" for h, n in wins.items())
                     + f"; they differ by up to {spread:.1f} ps")
    return lines


def transients(search) -> int:
    """Analyses behind one entry's value, the nominal runs included."""
    return search.transients if isinstance(search, Worst) else len(search.points) + 1


def flop_case(cell: Cell, con, table: str) -> tuple[dict[str, int], int, int, int]:
    """(held pins' levels at the state-setting edge where they differ, the constrained
    pin's level there, Q before the measured edge, Q after it) of a flop's setup or hold
    table, from next_state: the first edge must store one level whatever the state
    before it, and the case's `when` must hold at the measured edge with Q as stored."""
    sign, (dinit, dbefore, dafter) = CASES[(con.timing_type, table)][:2]
    dinit = con.first.get(con.pin, dinit)
    side = {**cell.side, **con.side}
    side.pop(con.pin, None)
    first = {p: v for p, v in con.first.items() if p != con.pin and v != side.get(p)}
    unheld = sorted(set(first) - set(side))
    if unheld:
        raise MeasurementError(f"{cell.name} {constraint_key(con)}: first names "
                               f"{unheld}, which the case does not hold")
    state, inverse = cell.storage["names"]
    at_first = {**side, **first, con.pin: dinit}
    try:
        stored = {logic.evaluate(cell.storage["next_state"], {**at_first, state: iq})
                  for iq in (0, 1)}
        if len(stored) != 1:
            raise MeasurementError(f"{cell.name} {constraint_key(con)} {table}: the "
                                   f"state-setting edge keeps {state} as it was (levels "
                                   f"{at_first}); set first")
        q_before = stored.pop()
        at_edge = {**side, con.pin: dafter if sign > 0 else dbefore}
        q_after = logic.evaluate(cell.storage["next_state"], {**at_edge, state: q_before})
        if con.when:
            levels = {**at_edge, state: q_before, inverse: 1 - q_before,
                      cell.output: q_before}
            if not logic.evaluate(con.when, levels):
                raise MeasurementError(f"{cell.name} {constraint_key(con)} {table}: when "
                                       f"{con.when} does not hold at the measured edge "
                                       f"(levels {levels})")
    except logic.LogicError as e:
        raise MeasurementError(f"{cell.name} {constraint_key(con)} {table}: {e}") from None
    return first, dinit, q_before, q_after


def expand_histories(histories: list[str], age: float | None = None) -> list[str]:
    """A table's histories with "held" named by the age it keeps, clocked first."""
    out = []
    for h in histories:
        if h == "held":
            if age is None:
                raise MeasurementError("a held history needs its age")
            h = held_name(age)
        out.append(h)
    return sorted(out, key=lambda h: h != "clocked")


def constraint_entry(ctx: Context, con, table: str, sc: float, sd: float,
                     arc_note: str = "", doubled: "str | DeckTiming | None" = None,
                     histories: list[str] | None = None) -> Entry:
    """The search of one constraint table at (related-pin transition sc, constrained-pin
    transition sd), both in Liberty units; arc_note is added to the arc's name in messages
    (e.g. " (between grid points)").  doubled names a deck time (DECK_TIMES) to double,
    or "gmin" to divide by ten, or is the whole DeckTiming to use.  histories, by name
    ("held 10us"), replace the table's own."""
    arc = f"{constraint_key(con)} {table}{arc_note}"
    names = ctx.header.variables(con.template)
    point = ", ".join(f"{n} {v:g} {ctx.header.unit(n)}" for n, v in zip(names, (sc, sd)))
    side = {**ctx.cell.side, **con.side}
    side.pop(con.pin, None)
    ref_edge = "fall" if con.timing_type.endswith("_falling") else "rise"
    dat_edge = "rise" if table == "rise_constraint" else "fall"
    logic_case = {}
    if con.timing_type not in TEMPLATES and ctx.cell.family == "flop":
        first, dinit, q_before, q_after = flop_case(ctx.cell, con, table)
        logic_case = {"first": tuple(sorted(first.items())), "dinit": dinit,
                      "q": (q_before, q_after)}
    elif con.first or con.when:
        raise MeasurementError(f"{ctx.cell.name} {constraint_key(con)}: first and when are "
                               f"cased for a flop's setup and hold only")
    template = TEMPLATES.get(con.timing_type, FLOP_TEMPLATE)
    deck = deck_timing(template, ctx.corner.name, ctx.cell.name)
    if isinstance(doubled, DeckTiming):
        deck = doubled
    elif doubled:
        deck = deck.perturbed(doubled)
    if histories is None:
        histories = con.histories_of(table)
        try:
            age = con.held_age_at(table, ctx.corner.name) if "held" in histories else None
        except CellError as e:
            raise MeasurementError(f"{ctx.cell.name} {e}") from None
        histories = expand_histories(histories, age)
    cases = [ConstraintCase(con.timing_type, table, ctx.ramp(sc, ref_edge), ctx.ramp(sd, dat_edge),
                            ctx.where(arc + ("" if h == "clocked" else
                                             history_note(template, h)), point),
                            con.pin, tuple(sorted(side.items())), con.criteria[table], h,
                            deck=deck, **logic_case)
             for h in histories]
    name = (f"{ctx.cell.name} {constraint_key(con)} {table}{arc_note} at "
            f"{ctx.corner.name}, {con.related_pin} transition {sc:g}, "
            f"{con.pin} transition {sd:g}")
    return Entry(cases, name)


def constraint_runner(ctx: Context) -> "ConstraintRunner":
    """The runner of a cell's constraint searches: Q loaded with the grid's first load."""
    load = ctx.cell.grid_index(ctx.cell.arcs[0]["template"])[1][0] * ctx.c_unit
    return ConstraintRunner(ctx, load)


def run_searches(ctx: Context, runner: "ConstraintRunner", entries: dict, waves: list[list],
                 start, bare: bool = False, progress=None) -> dict:
    """Search every entry {key: Entry}, wave by wave; start(key, values) gives the
    (guess, round-0 offsets) of a key from the values (seconds) of the keys of earlier
    waves.  Every search of a wave runs together, one batch a round.  Returns {key:
    Search}, a Worst of the histories' searches where an entry has several.
    bare: also bracket each bare pass/fail boundary (reports and tests only)."""
    from terse.measure import search as S
    keys = [k for wave in waves for k in wave]
    if sorted(map(repr, keys)) != sorted(map(repr, entries)):
        raise ValueError("the waves must hold every entry once")
    runs = [(k, case) for k in keys for case in entries[k].cases]
    runner.prepare_held([case for _, case in runs])
    nominals = runner.nominal([case for _, case in runs], [entries[k].name for k, _ in runs])
    nominal = {(k, case.history): n for (k, case), n in zip(runs, nominals, strict=True)}
    done: dict = {}
    values: dict = {}

    def search(key, case, guess, offsets):
        e = entries[key]
        nom = nominal[(key, case.history)]
        limit = case.bracket_limit(nom)
        name = e.name if len(e.cases) == 1 else \
            f"{e.name}{history_note(case.template, case.history)}"
        if case.criterion == "glitch":
            return S.Search(name, math.nan, limit, guess, start=offsets,
                            criterion=S.Glitch(glitch.limit(ctx.vdd)))
        return S.Search(name, nom, limit, guess, bare_boundary=bare, start=offsets)

    def run(batch, cases):
        try:
            S.run([s for _, _, s in batch],
                  lambda asks, cases=cases: runner.evaluate(asks, cases), progress)
        except S.SearchError as e:
            raise CharacterizationError(cases[id(e.search)].where, e.reason) from e

    # An entry's first history (the clocked one) is searched first; the others start
    # from its value, because they lie within a few picoseconds of it.
    for wave in waves:
        first, cases = [], {}
        for key in wave:
            case = entries[key].cases[0]
            s = search(key, case, *start(key, values))
            first.append((key, case.history, s))
            cases[id(s)] = case
        run(first, cases)
        rest, cases = [], {}
        for key, _, s0 in first:
            for case in entries[key].cases[1:]:
                s = search(key, case, s0.value(), S.ROUND0_NEAR)
                rest.append((key, case.history, s))
                cases[id(s)] = case
        if rest:
            run(rest, cases)
        for key in wave:
            found = {h: s for k, h, s in first + rest if k == key}
            done[key] = next(iter(found.values())) if len(found) == 1 else Worst(found)
            values[key] = done[key].value()
    return done


def search_points(ctx: Context, points: list, note: str = "", progress=None,
                  failures: dict | None = None) -> list:
    """Searches at points off a cell's grid, one wave: points are (constraint, table,
    related-pin transition, constrained-pin transition, guess in seconds or None for a
    cold start[, deck time to double or the DeckTiming[, histories by name]]),
    transitions in Liberty units.  Returns the Search of each point.

    With failures (a dict), a point whose search fails is written there, {index:
    reason}, its Search is None, and the others run again without it (what they had
    simulated is read back from the cache); a failure that names no point still stops."""
    from terse.measure import search as S
    runner = constraint_runner(ctx)
    entries = {k: constraint_entry(ctx, p[0], p[1], p[2], p[3], note,
                                   p[5] if len(p) > 5 else None,
                                   p[6] if len(p) > 6 else None)
               for k, p in enumerate(points)}

    def start(k, values):
        guess = points[k][4]
        return (0.0, S.ROUND0) if guess is None else (guess, S.ROUND0_NEAR)

    if failures is None:
        done = run_searches(ctx, runner, entries, [list(entries)], start, progress=progress)
        return [done[k] for k in range(len(points))]
    left, done = dict(entries), {}
    while left:
        try:
            done = run_searches(ctx, runner, left, [list(left)], start, progress=progress)
            break
        except CharacterizationError as e:
            hit = [k for k, en in left.items() if any(c.where == e.where for c in en.cases)]
            if not hit:
                raise
            for k in hit:
                failures[k] = e.reason
                del left[k]
    return [done.get(k) for k in range(len(points))]


def _bilinear(xs, ys, at: dict, x: float, y: float) -> float:
    from terse.liberty.tables import Table
    vals = np.array([[at[(a, b)] for b in ys] for a in xs])
    return Table(np.array(xs), np.array(ys), vals).lookup(x, y)


def axis_levels(axis: list[float], kit: list[float]) -> list[int]:
    """The refinement level of each point of a table's axis: 0 for the template's (kit)
    points, k + 1 for the middle of two neighbours of level k or less; a point that is
    no such middle comes after every level."""
    level = {x: 0 for x in axis if x in kit}
    k = 0
    while len(level) < len(axis):
        known = sorted(level)
        mids = {round((a + b) / 2, 12) for a, b in zip(known, known[1:])}
        new = [x for x in axis if x not in level and round(x, 12) in mids]
        if not new:
            break
        k += 1
        level.update({x: k for x in new})
    return [level.get(x, k + 1) for x in axis]


def cell_constraint_tables(ctx: Context, constraints: list, progress=None, bare: bool = False):
    """For each constraint of the list: (tables, [((table, i, j), Search)]), the tables in
    Liberty units on each table's own axes (Cell.table_index) and the searches behind them
    (for reports: points, nominal delays; bare boundaries where bare is asked).

    All searches of the cell run together, one batch a round, in waves.  The entries on
    the template's (kit) points go first, in one wave, each started cold at 0: in run
    20261220T093345Z-eba56a1b a start from the neighbouring column was 86 to 221 ps off,
    and saved less than one transient an entry while tripling the waves.  Then the points a table's own axes
    add, one wave a refinement level (axis_levels), each started from the bilinear
    value of the points of lower level around it."""
    from terse.measure import search as S
    runner = constraint_runner(ctx)
    entries, axes, kit_axes = {}, {}, {}
    for n, con in enumerate(constraints):
        k1, k2 = ctx.cell.grid_index(con.template)
        for table in ("rise_constraint", "fall_constraint"):
            if table not in con.criteria:
                continue
            xs, ys = ctx.cell.table_index(con, table)
            missing = [v for v in k1 if v not in xs] + [v for v in k2 if v not in ys]
            if missing:
                raise MeasurementError(f"{ctx.cell.name} {constraint_key(con)} {table}: "
                                       f"its axes lack the template's points {missing}")
            axes[(n, table)] = (xs, ys)
            kit_axes[(n, table)] = (k1, k2)
            for i, sc in enumerate(xs):
                for j, sd in enumerate(ys):
                    entries[(n, table, i, j)] = constraint_entry(ctx, con, table, sc, sd)
    levels = {nt: (axis_levels(xs, kit_axes[nt][0]), axis_levels(ys, kit_axes[nt][1]))
              for nt, (xs, ys) in axes.items()}
    top = max(max(max(l1), max(l2)) for l1, l2 in levels.values())
    waves: list[list] = [[] for _ in range(top + 1)]
    for key in entries:
        n, table, i, j = key
        l1, l2 = levels[(n, table)]
        waves[max(l1[i], l2[j])].append(key)
    waves = [w for w in waves if w]

    def start(key, values):
        n, table, i, j = key
        xs, ys = axes[(n, table)]
        l1, l2 = levels[(n, table)]
        col = {y: jj for jj, y in enumerate(ys)}
        row = {x: ii for ii, x in enumerate(xs)}
        level = max(l1[i], l2[j])
        if level == 0:
            return 0.0, S.ROUND0
        # bilinear in the sub-grid of the points of lower level, all searched before
        sx = [x for x, lv in zip(xs, l1) if lv < level]
        sy = [y for y, lv in zip(ys, l2) if lv < level]
        at = {(x, y): values[(n, table, row[x], col[y])] for x in sx for y in sy}
        return _bilinear(sx, sy, at, xs[i], ys[j]), S.ROUND0_NEAR

    done = run_searches(ctx, runner, entries, waves, start, bare, progress)
    out = []
    for n, con in enumerate(constraints):
        tables, searches = {}, []
        for table in ("rise_constraint", "fall_constraint"):
            if (n, table) not in axes:
                continue
            xs, ys = axes[(n, table)]
            tables[table] = np.full((len(xs), len(ys)), np.nan)
            for i in range(len(xs)):
                for j in range(len(ys)):
                    s = done[(n, table, i, j)]
                    tables[table][i, j] = s.value() / ctx.t_unit
                    searches.append(((table, i, j), s))
        out.append((tables, searches))
    return out


# ---------------------------------------------------------------- pin capacitance

CAP_T0 = 1e-9            # the ramp starts here
CAP_AFTER = 200e-12      # charge is counted until this long after the ramp ends


def capacitances(ctx: Context) -> dict[str, tuple[float, float]]:
    """pin -> (rise_capacitance, fall_capacitance) in Liberty units, for each input.

    The ramp is the grid's first transition; the other inputs are held at 0 (and the
    cell's side pins at their side level)."""
    from terse.measure.capacitance import CapacitanceError, capacitance
    template = ctx.cell.arcs[0]["template"]
    first = ctx.cell.grid_index(template)[0][0]
    sin = ctx.ramp(first)
    point = ctx.point(template, 0)
    edges = ("rise_capacitance", "fall_capacitance")
    inputs = [p for p, d in ctx.cell.pins.items() if d["direction"] == "input"]
    jobs, keys, where = [], [], []
    for pin in inputs:
        held = []
        for other in inputs:
            if other != pin and other not in ctx.cell.side:
                held.append(f"V{other} {other} 0 0")
        for other, level in sorted(ctx.cell.side.items()):
            if other != pin:
                held.append(f"V{other} {other} 0 {num(level * ctx.vdd)}")
        circuit = Circuit.render("capacitance.sp", ctx.fields(
            pin=pin, tramp0=num(sin), side_sources="\n".join(held),
            loads=f"CL {ctx.cell.output} 0 {num(ctx.cell.grid_index(ctx.cell.arcs[0]['template'])[1][0] * ctx.c_unit)}"))
        analyses = []
        for v0, v1 in ((0, 1), (1, 0)):
            analyses.append(Analysis.make({"tramp": sin, "v0": v0, "v1": v1},
                                          CAP_T0 + sin + CAP_AFTER + 100e-12, TMAX,
                                          (f"i(v{pin.lower()})",)))
        jobs.append(Job(circuit, analyses, ctx.corner.process))
        keys.append(pin)
        where.append([ctx.where(f"{pin} {edge}", point) for edge in edges])
    results = simulate(ctx, jobs, where)
    out = {}
    for pin, vecs, here in zip(keys, results, where, strict=True):
        cs = []
        for (v0, v1), v, at in zip(((0, 1), (1, 0)), vecs, here, strict=True):
            try:
                cs.append(capacitance(v["time"], v[f"i(v{pin.lower()})"], CAP_T0,
                                      CAP_T0 + sin + CAP_AFTER, v0 * ctx.vdd, v1 * ctx.vdd))
            except CapacitanceError as e:
                raise CharacterizationError(at, str(e)) from e
        out[pin] = (cs[0] / ctx.c_unit, cs[1] / ctx.c_unit)
    return out


# ---------------------------------------------------------------- one cell, one corner

@dataclass
class Phase:
    name: str
    analyses: int
    simulated: int
    decks: int
    cpu_s: float          # CPU seconds of the ngspice processes of this phase


def _child_cpu() -> float:
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def characterize_cell(ctx: Context, progress: bool = True):
    """Every table of one cell at one corner: (CellResult, searches, phases)."""
    import sys

    from terse.library import CellResult, arc_key
    res = CellResult(ctx.cell)
    phases: list[Phase] = []
    searches = []

    def phase(name, fn):
        before = dict(ctx.runner.stats)
        cpu0 = _child_cpu()
        out = fn()
        st = ctx.runner.stats
        phases.append(Phase(name, st["analyses"] - before["analyses"],
                            st["simulated"] - before["simulated"],
                            st["decks"] - before["decks"], _child_cpu() - cpu0))
        return out

    for arc in ctx.cell.arcs:
        name = f"{arc['related_pin']}->{arc['pin']} {arc['timing_type']} tables"
        if arc["timing_type"] == "rising_edge":
            res.delays[arc_key(arc)] = phase(name, lambda arc=arc: delay_tables(ctx, arc))
        elif arc["timing_type"] == "combinational":
            res.delays[arc_key(arc)] = phase(name, lambda arc=arc: data_tables(ctx, arc))
        elif arc["timing_type"] == "clear":
            tabs, states = phase(name, lambda arc=arc: clear_tables(ctx, arc))
            res.delays[arc_key(arc)] = tabs
            res.side_states[arc_key(arc)] = states
        else:
            raise MeasurementError(f"{ctx.cell.name}: no measurement for timing_type "
                                   f"{arc['timing_type']}")
    def prog(done, total):
        if progress:
            print(f"[terse] constraint searches: {done}/{total} of a wave ended",
                  file=sys.stderr, flush=True)
    cons = ctx.cell.constraints
    found = phase("constraint searches", lambda: cell_constraint_tables(ctx, cons, prog))
    for con, (tabs, ss) in zip(cons, found, strict=True):
        res.constraints[constraint_key(con)] = tabs
        searches.append((con, ss))
    res.capacitance = phase("pin capacitance", lambda: capacitances(ctx))
    return res, searches, phases


def model_load_cpu(ctx: Context) -> float:
    """CPU seconds ngspice takes to load the models and the cell, with no analysis."""
    import subprocess
    import tempfile
    from pathlib import Path

    from terse.spice.ngspice import SPICEINIT
    text = Circuit.render("delay_flop.sp", ctx.fields(
        sclk0=num(TFAST), cl0=num(1e-15), tq0=num(1e-9))).deck([], [])
    with tempfile.TemporaryDirectory() as d:
        Path(d, ".spiceinit").write_text(SPICEINIT)
        Path(d, "load.sp").write_text(text.replace("\n.control\n", "\n.control\nop\n"))
        cpu0 = _child_cpu()
        subprocess.run(["ngspice", "-b", "load.sp"], cwd=d, capture_output=True, check=True)
        return _child_cpu() - cpu0
