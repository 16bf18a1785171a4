"""Pushout report: CLK->Q delay against the setup offset, the 1.05 point and the bare boundary.

For one flop at one corner and netlist flavour, setup_rising, rise_constraint and
fall_constraint, at the first and last related-pin (CLK) transition of the constraint
grid and its first constrained-pin (D) transition, this module

* runs the product's constraint search (terse.measure.search: Search.value() is the
  offset where CLK->Q reaches PUSHOUT_FACTOR x nominal, the setup the library uses;
  Search.bare() brackets the offset where capture itself fails),
* sweeps the data offset around both with the product's constraint deck
  (characterize.ConstraintRunner), denser near the knee,
* runs the falling-D case at the last CLK transition once more on the other netlist
  flavour, to show what the layout parasitics change, and
* writes a CSV of every point, a plot and a short Markdown report.

The setup offset is signed: the data edge's 50 % point lies `offset` before the CLK
50 % point (a larger offset is the safer side).  Lecture 8, section 1.3 of the reference
notes defines the setup time as the offset where t_c-q = 1.05 x t_c-q0, and contrasts
it with the bare pass/fail boundary of its 0.20/0.21 ns example.

Units inside: seconds.  The CSV and the report are in ns and ps.
"""

from __future__ import annotations

import csv
import math
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from terse.measure.outcome import CAPTURED, FAILED
from terse.measure.search import PUSHOUT_FACTOR
from terse.netlist import DEFAULT as DEFAULT_NETLIST, EXTRACTED, FLAVOURS, PLAIN

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
TIMING_TYPE = "setup_rising"
TABLES = ("rise_constraint", "fall_constraint")
NOTES_STEP = 10e-12        # resolution of the notes' example (0.20 ns fails, 0.21 ns passes)
SWEEP_POINTS = 48          # sweep offsets a case (besides the search's own points)
DEFAULT_JOBS = 4
FACTORS_SHOWN = (1.02, 1.04, 1.05, 1.06, 1.08, 1.10)   # the shape table's pushout factors
SPREAD = (1.04, 1.06)      # how far the setup moves with the factor around 1.05
BESIDE_TABLE = "fall_constraint"   # the case also run on the other flavour, at the last CLK
SHELF_FACTORS = (1.005, 1.10, 0.0005)   # factor scan for a flat stretch: first, last, step
NETLIST_TEXT = {
    EXTRACTED: "the subcircuit Magic extracts from the kit's layout, with the wiring "
               "capacitance and the transistors' source and drain areas (no resistance)",
    PLAIN: "the kit's SPICE subcircuit, without parasitics",
}

NOMINAL = "nominal"        # the `source` of a CSV row: the nominal analysis,
SEARCH = "search"          # a point of the product's search,
SWEEP = "sweep"            # or a point of this report's sweep
CSV_FIELDS = ("netlist", "table", "related_pin_transition_ns", "constrained_pin_transition_ns",
              "source", "offset_ns", "outcome", "delay_ns")


class PushoutError(Exception):
    """A missing or inconsistent input of the pushout report: names what is missing."""


# ---------------------------------------------------------------- data

@dataclass
class Point:
    offset: float              # s, setup offset (data 50 % before CLK 50 %)
    outcome: str               # captured or failed
    delay: float | None        # s, CLK->Q when captured


@dataclass
class Case:
    """One (table, CLK transition, D transition) of the report and its points."""

    table: str
    related: float             # CLK transition (Liberty units, ns)
    constrained: float         # D transition (Liberty units, ns)
    nominal: float             # s
    nominal_offset: float      # s, where the nominal analysis put the data edge
    flavour: str               # netlist flavour: extracted or plain
    search: list[Point] = field(default_factory=list)
    sweep: list[Point] = field(default_factory=list)
    value: float | None = None                     # s, the 1.05 point (Search.value())
    bare: tuple[float, float] | None = None        # s, (highest failed, lowest captured)
    rounds: int = 0

    @property
    def label(self) -> str:
        edge = "rising" if self.table == "rise_constraint" else "falling"
        return (f"{self.table} ({edge} D), CLK {self.related:g} ns, D {self.constrained:g} ns, "
                f"{self.flavour}")

    @property
    def key(self) -> tuple[str, float, float]:
        return self.table, self.related, self.constrained

    def points(self) -> list[Point]:
        return sorted(self.search + self.sweep, key=lambda p: p.offset)


# ---------------------------------------------------------------- pure parts

def crossing(points: list[Point], nominal: float, factor: float = PUSHOUT_FACTOR) -> float:
    """The offset where a sweep's CLK->Q reaches factor x nominal, by linear interpolation
    between the highest failing point and the point above it.

    A point passes when captured with delay <= factor x nominal.  When the highest
    failing point is a failed capture, the crossing is the lowest passing point."""
    if not nominal > 0:
        raise PushoutError(f"nominal delay {nominal!r} is not positive")
    pts = sorted(points, key=lambda p: p.offset)
    target = factor * nominal

    def ok(p: Point) -> bool:
        return p.outcome == CAPTURED and p.delay is not None and p.delay <= target

    fails = [i for i, p in enumerate(pts) if not ok(p)]
    if not fails:
        raise PushoutError(f"no point of the sweep fails {factor} x nominal: the crossing "
                           "is below the sweep")
    i = fails[-1]
    if i == len(pts) - 1:
        raise PushoutError(f"the highest offset of the sweep fails {factor} x nominal: the "
                           "crossing is above the sweep")
    lo, hi = pts[i], pts[i + 1]
    if lo.outcome != CAPTURED or lo.delay is None:
        return hi.offset
    assert hi.delay is not None
    return lo.offset + (lo.delay - target) / (lo.delay - hi.delay) * (hi.offset - lo.offset)


def bare_bracket(points: list[Point]) -> tuple[float, float]:
    """(highest failed capture, lowest capture) offsets of a set of points."""
    failed = [p.offset for p in points if p.outcome == FAILED]
    captured = [p.offset for p in points if p.outcome == CAPTURED]
    if not failed or not captured:
        raise PushoutError("the points do not bracket the bare boundary (need a failed "
                           "and a captured point)")
    lo, hi = max(failed), min(captured)
    if lo > hi:
        raise PushoutError(f"capture fails at {lo * 1e12:.3f} ps above a capture at "
                           f"{hi * 1e12:.3f} ps")
    return lo, hi


def margin(value: float, bare: tuple[float, float]) -> float:
    """Setup the 1.05 point adds over the bare boundary: value - lowest captured offset."""
    return value - bare[1]


def at_resolution(bare: tuple[float, float], step: float = NOTES_STEP) -> tuple[float, float]:
    """The bare boundary as the notes state theirs: on a grid of `step`, the lowest grid
    offset that captures and the grid offset below it, which fails.  Raises when a grid
    point lies inside the bracket (its outcome is not known)."""
    lo, hi = bare
    k_pass = math.ceil(round(hi / step, 9))
    k_fail = math.floor(round(lo / step, 9))
    if k_pass - k_fail != 1:
        raise PushoutError(f"bare bracket [{lo * 1e12:.3f}, {hi * 1e12:.3f}] ps holds a "
                           f"{step * 1e12:g} ps grid point: its outcome is not known")
    return k_pass * step, k_fail * step


def sweep_offsets(value: float, bare: tuple[float, float], nominal_offset: float,
                  n: int = SWEEP_POINTS) -> list[float]:
    """n offsets around the knee: a few below the bare boundary, most between it and a
    little above the 1.05 point (geometric from the boundary, where the delay climbs
    fastest), and a few out towards the nominal offset."""
    lo, hi = bare
    w = max(value - hi, 2e-12)
    below = [lo - w * f for f in (0.05, 0.25, 1.0, 3.0)]
    n_far = 8
    n_knee = n - len(below) - n_far
    if n_knee < 4:
        raise PushoutError(f"{n} sweep points are too few (at least {len(below) + n_far + 4})")
    knee = [hi + 2 * w * (1e-3 * (1e3 ** (k / (n_knee - 1)))) for k in range(n_knee)]
    top = hi + 2 * w
    far = [top + (nominal_offset - top) * (k / n_far) ** 2 for k in range(1, n_far + 1)]
    out = sorted(set(below + knee + far))
    return out


def case_row(c: Case) -> dict[str, float]:
    """The report table's numbers of one case, in ps."""
    if c.value is None or c.bare is None:
        raise PushoutError(f"{c.label}: no search result (1.05 point and bare boundary)")
    return {"nominal_ps": c.nominal * 1e12, "value_ps": c.value * 1e12,
            "bare_failed_ps": c.bare[0] * 1e12, "bare_captured_ps": c.bare[1] * 1e12,
            "margin_ps": margin(c.value, c.bare) * 1e12,
            "sweep_crossing_ps": crossing(c.sweep, c.nominal) * 1e12}


def split(cases: list[Case], flavour: str) -> tuple[list[Case], list[tuple[Case, Case]]]:
    """The cases run on `flavour`, and each case of the other flavour paired with the
    same case on `flavour` as (plain, extracted)."""
    if flavour not in FLAVOURS:
        raise PushoutError(f"netlist {flavour!r} is neither {' nor '.join(FLAVOURS)}")
    main = [c for c in cases if c.flavour == flavour]
    if not main:
        raise PushoutError(f"no case was run on the {flavour} netlist")
    by_key = {c.key: c for c in main}
    pairs = []
    for c in cases:
        if c.flavour == flavour:
            continue
        if c.key not in by_key:
            raise PushoutError(f"{c.label}: the same case on the {flavour} netlist is "
                               "missing")
        mine = by_key[c.key]
        pairs.append((c, mine) if c.flavour == PLAIN else (mine, c))
    return main, pairs


def shelf(c: Case, factors=SHELF_FACTORS) -> dict[str, float]:
    """Where CLK->Q levels off above the knee.  We scan the pushout factor and take the
    step over which the setup jumps furthest: the curve runs flat at about that factor
    from the lower offset (knee side) to the higher one."""
    first, last, step = factors
    grid = np.arange(first, last + step / 2, step)
    at = [crossing(c.points(), c.nominal, f) for f in grid]
    k = int(np.argmax([at[i] - at[i + 1] for i in range(len(at) - 1)]))
    level = (grid[k] + grid[k + 1]) / 2
    return {"level": level, "above_ps": (level - 1) * c.nominal * 1e12,
            "from_ps": at[k + 1] * 1e12, "to_ps": at[k] * 1e12}


def pair_table(pair: tuple[Case, Case], run: str) -> str:
    lo, hi = SPREAD
    head = ("| netlist | nominal CLK->Q (ps) "
            f"| {PUSHOUT_FACTOR:g} point: setup (ps) | bare boundary: failed / captured (ps) "
            f"| margin (ps) | setup at {lo:.2f} x (ps) | setup at {hi:.2f} x (ps) "
            "| flat stretch: x nominal (ps above nominal) | flat stretch: offsets (ps) | run |")
    lines = [head, "|" + "---|" * 10]
    for c in pair:
        r, at, flat = case_row(c), shape_row(c)["at"], shelf(c)
        lines.append(
            f"| {c.flavour} | {r['nominal_ps']:.2f} | {r['value_ps']:.2f} "
            f"| {r['bare_failed_ps']:.2f} / {r['bare_captured_ps']:.2f} | {r['margin_ps']:.2f} "
            f"| {at[lo]:.1f} | {at[hi]:.1f} | {flat['level']:.4f} ({flat['above_ps']:.1f}) "
            f"| {flat['from_ps']:.0f} to {flat['to_ps']:.0f} | `{run}` |")
    return "\n".join(lines)


def grid_pass(offset: float, step: float = NOTES_STEP) -> float:
    """The lowest offset on a grid of `step` at or above `offset`: where a pass/fail sweep
    at that step, as in the notes' example, would put a boundary lying at `offset`."""
    return math.ceil(round(offset / step, 9)) * step


def shape_row(c: Case, factors=FACTORS_SHOWN) -> dict:
    """The curve's shape from all of a case's points: the lowest CLK->Q (x nominal) and
    its offset, the lowest D->Q overhead (offset + CLK->Q) and its offset, and the setup
    each other pushout factor would give (linear between points)."""
    cap = [p for p in c.points() if p.outcome == CAPTURED]
    if not cap:
        raise PushoutError(f"{c.label}: no captured point")
    low = min(cap, key=lambda p: p.delay)
    dq = min(cap, key=lambda p: p.offset + p.delay)
    return {"min_ratio": low.delay / c.nominal, "min_at_ps": low.offset * 1e12,
            "dq_ps": (dq.offset + dq.delay) * 1e12, "dq_at_ps": dq.offset * 1e12,
            "at": {f: crossing(c.points(), c.nominal, f) * 1e12 for f in factors}}


def shape_table(cases: list[Case], run: str, factors=FACTORS_SHOWN) -> str:
    head = ("| data edge, CLK transition (ns) | lowest CLK->Q (x nominal, at ps) "
            "| lowest D->Q = offset + CLK->Q (ps, at ps) | "
            + " | ".join(f"setup at {f:.2f} x (ps)" for f in factors) + " | run |")
    lines = [head, "|" + "---|" * (4 + len(factors))]
    for c in cases:
        r = shape_row(c, factors)
        lines.append(
            f"| {c.table.split('_')[0]}, {c.related:g} | {r['min_ratio']:.3f} at "
            f"{r['min_at_ps']:.1f} | {r['dq_ps']:.1f} at {r['dq_at_ps']:.1f} | "
            + " | ".join(f"{r['at'][f]:.1f}" for f in factors) + f" | `{run}` |")
    return "\n".join(lines)


def table(cases: list[Case], run: str) -> str:
    """The report's Markdown table: one row a case, every number naming its run."""
    head = ("| data edge (table) | CLK transition (ns) | D transition (ns) | nominal CLK->Q (ps) "
            f"| {PUSHOUT_FACTOR:g} x nominal (ps) | {PUSHOUT_FACTOR:g} point: setup (ps) "
            "| bare boundary: failed / captured (ps) | margin (ps) | run |")
    lines = [head, "|" + "---|" * 9]
    for c in cases:
        r = case_row(c)
        edge = "rise (rise_constraint)" if c.table == "rise_constraint" else \
            "fall (fall_constraint)"
        lines.append(
            f"| {edge} | {c.related:g} | {c.constrained:g} | {r['nominal_ps']:.2f} "
            f"| {PUSHOUT_FACTOR * r['nominal_ps']:.2f} | {r['value_ps']:.2f} "
            f"| {r['bare_failed_ps']:.2f} / {r['bare_captured_ps']:.2f} "
            f"| {r['margin_ps']:.2f} | `{run}` |")
    return "\n".join(lines)


# ---------------------------------------------------------------- CSV

def write_csv(path: Path, cases: list[Case], run: str, about: str, ran: str) -> None:
    """Every point of every case; three comment lines first: the run, what was
    characterised, and what was run."""
    with open(path, "w", newline="") as f:
        f.write(f"# Generated by terse pushout (src/terse/report/pushout.py), run {run}\n")
        f.write(f"# {about}\n")
        f.write(f"# {ran}\n")
        w = csv.DictWriter(f, fieldnames=CSV_FIELDS)
        w.writeheader()
        for c in cases:
            base = {"netlist": c.flavour, "table": c.table,
                    "related_pin_transition_ns": f"{c.related:g}",
                    "constrained_pin_transition_ns": f"{c.constrained:g}"}
            rows = [(NOMINAL, Point(c.nominal_offset, CAPTURED, c.nominal))]
            rows += [(SEARCH, p) for p in c.search] + [(SWEEP, p) for p in c.sweep]
            for src, p in sorted(rows, key=lambda r: (r[0] != NOMINAL, r[1].offset)):
                w.writerow({**base, "source": src, "offset_ns": f"{p.offset * 1e9:.9f}",
                            "outcome": p.outcome,
                            "delay_ns": "" if p.delay is None else f"{p.delay * 1e9:.9f}"})


def read_csv(path: Path) -> tuple[str, str, str, list[Case]]:
    """(run id, about line, what-was-run line, cases) from a CSV written by write_csv.  The 1.05 point and
    the bare boundary are computed again from the search points by the product's
    Search (so a CSV re-renders to the same numbers)."""
    from terse.measure import search as S
    path = Path(path)
    if not path.is_file():
        raise PushoutError(f"{path}: no such sweep file (run `terse pushout` to make it)")
    text = path.read_text().splitlines()
    if len(text) < 4 or not text[0].startswith("# Generated by terse pushout") or \
            " run " not in text[0]:
        raise PushoutError(f"{path}: the first line names no run of terse pushout")
    run = text[0].rsplit(" run ", 1)[1].strip()
    about = text[1].removeprefix("# ").strip()
    ran = text[2].removeprefix("# ").strip()
    cases: dict[tuple, Case] = {}
    for n, row in enumerate(csv.DictReader(text[3:]), start=5):
        missing = [k for k in CSV_FIELDS if row.get(k) is None]
        if missing:
            raise PushoutError(f"{path}:{n}: missing {', '.join(missing)}")
        if row["netlist"] not in FLAVOURS:
            raise PushoutError(f"{path}:{n}: netlist {row['netlist']!r} is neither "
                               f"{' nor '.join(FLAVOURS)}")
        key = (row["netlist"], row["table"], float(row["related_pin_transition_ns"]),
               float(row["constrained_pin_transition_ns"]))
        off = float(row["offset_ns"]) * 1e-9
        delay = float(row["delay_ns"]) * 1e-9 if row["delay_ns"] else None
        if row["outcome"] not in (CAPTURED, FAILED) or \
                (row["outcome"] == CAPTURED) != (delay is not None):
            raise PushoutError(f"{path}:{n}: outcome {row['outcome']!r} with delay "
                               f"{row['delay_ns']!r}")
        p = Point(off, row["outcome"], delay)
        if row["source"] == NOMINAL:
            if key in cases:
                raise PushoutError(f"{path}:{n}: a second nominal row for {key}")
            cases[key] = Case(key[1], key[2], key[3], delay, off, key[0])
            continue
        if key not in cases:
            raise PushoutError(f"{path}:{n}: {row['source']} row before the nominal row "
                               f"of {key}")
        if row["source"] == SEARCH:
            cases[key].search.append(p)
        elif row["source"] == SWEEP:
            cases[key].sweep.append(p)
        else:
            raise PushoutError(f"{path}:{n}: unknown source {row['source']!r}")
    if not cases:
        raise PushoutError(f"{path}: no cases")
    for c in cases.values():
        if not c.search:
            raise PushoutError(f"{path}: {c.label}: no search points")
        s = S.Search(c.label, c.nominal, limit=math.inf, bare_boundary=True)
        s.points = [S.Point(p.offset, p.outcome, p.delay) for p in c.search]
        try:
            c.value, c.bare = s.value(), s.bare()
        except S.SearchError as e:
            raise PushoutError(f"{path}: {e}") from e
    return run, about, ran, list(cases.values())


# ---------------------------------------------------------------- plot

def plot(cases: list[Case], pairs: list[tuple[Case, Case]], path: Path, run: str,
         title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ncol = 2
    nrow = -(-len(cases) // ncol)
    fig = plt.figure(figsize=(10, 3.6 * nrow + 3.2 * len(pairs)))
    grid = fig.add_gridspec(nrow + len(pairs), ncol,
                            height_ratios=[3.6] * nrow + [3.2] * len(pairs))
    axes = [fig.add_subplot(grid[k // ncol, k % ncol]) for k in range(len(cases))]
    for ax, c in zip(axes, cases):
        r = case_row(c)
        nom, val = r["nominal_ps"], r["value_ps"]
        blo, bhi = r["bare_failed_ps"], r["bare_captured_ps"]
        w = max(val - bhi, 2.0)
        x0, x1 = blo - 0.6 * w - 2.0, val + 3 * w
        cap = [p for p in c.points() if p.outcome == CAPTURED]
        seen = [p.delay * 1e12 for p in cap if x0 <= p.offset * 1e12 <= x1]
        y0, y1 = min([0.97 * nom] + [0.99 * d for d in seen]), 1.30 * nom
        fail = [p for p in c.points() if p.outcome == FAILED]
        xs = [p.offset * 1e12 for p in cap]
        ys = [p.delay * 1e12 for p in cap]
        ax.axvspan(x0, (blo + bhi) / 2, color="0.90", lw=0)
        ax.plot(xs, [min(y, y1) for y in ys], "-", color="C0", lw=1)
        ins = [(x, y) for x, y in zip(xs, ys) if y <= y1]
        off = [(x, y) for x, y in zip(xs, ys) if y > y1]
        ax.plot([x for x, _ in ins], [y for _, y in ins], "o", ms=2.5, color="C0",
                label="captured: CLK->Q")
        if off:
            ax.plot([x for x, _ in off], [y1] * len(off), "^", ms=3.5, color="C0",
                    label="captured, CLK->Q off scale")
        fx = [p.offset * 1e12 for p in fail if p.offset * 1e12 >= x0]
        ax.plot(fx, [y0 + 0.01 * nom] * len(fx), "x", ms=3.5, color="C3",
                label="failed capture")
        ax.axhline(nom, color="0.4", lw=0.8, ls=":", label=f"nominal {nom:.1f} ps")
        ax.axhline(PUSHOUT_FACTOR * nom, color="C1", lw=0.8, ls="--",
                   label=f"{PUSHOUT_FACTOR:g} x nominal {PUSHOUT_FACTOR * nom:.1f} ps")
        ax.axvline(val, color="C1", lw=1)
        ax.axvline(bhi, color="C3", lw=1)
        ya = y0 + 0.6 * (y1 - y0)
        ax.annotate("", xy=(bhi, ya), xytext=(val, ya),
                    arrowprops=dict(arrowstyle="<->", color="k", lw=0.8))
        ax.text((bhi + val) / 2, ya + 0.01 * nom, f"margin {val - bhi:.1f} ps", ha="center",
                va="bottom", fontsize=7.5)
        ax.text(val, PUSHOUT_FACTOR * nom + 0.005 * nom, f" {PUSHOUT_FACTOR:g} point "
                f"{val:.1f} ps", color="C1", fontsize=7.5, va="bottom", ha="left")
        ax.text(bhi, y0 + 0.5 * (y1 - y0), f"bare boundary {bhi:.1f} ps ", color="C3",
                fontsize=7.5, ha="right", va="center", rotation=90)
        ax.set_xlim(x0, x1)
        ax.set_ylim(y0, y1)
        ax.set_title(c.label, fontsize=8.5)
        ax.set_xlabel("setup offset: D 50 % before CLK 50 % (ps)", fontsize=8)
        ax.set_ylabel("CLK->Q delay (ps)", fontsize=8)
        ax.tick_params(labelsize=7.5)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=6.5, loc="upper right")
    for k, pair in enumerate(pairs):
        _plot_pair(fig.add_subplot(grid[nrow + k, :]), pair, run)
    fig.suptitle(f"{title}\nrun {run} (terse pushout)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def _plot_pair(ax, pair: tuple[Case, Case], run: str) -> None:
    """Both flavours of one case on one axis, CLK->Q as a multiple of its own nominal."""
    values = [c.value * 1e12 for c in pair]
    bares = [c.bare for c in pair]
    span = max(max(values) - min(b[1] for b in bares) * 1e12, 20.0)
    x0 = min(b[0] for b in bares) * 1e12 - 0.3 * span
    x1 = max(values) + 0.6 * span
    y0, y1 = 0.97, 1.20
    for c, colour in zip(pair, ("C2", "C0")):
        cap = [p for p in c.points() if p.outcome == CAPTURED]
        xs = [p.offset * 1e12 for p in cap]
        ys = [p.delay / c.nominal for p in cap]
        ax.plot(xs, [min(y, y1) for y in ys], "-o", ms=2.5, lw=1, color=colour,
                label=f"{c.flavour}: CLK->Q / {c.nominal * 1e12:.1f} ps")
        fx = [p.offset * 1e12 for p in c.points() if p.outcome == FAILED
              and p.offset * 1e12 >= x0]
        ax.plot(fx, [y0 + (0.005 if c.flavour == PLAIN else 0.012)] * len(fx), "x", ms=3.5,
                color=colour, label=f"{c.flavour}: failed capture")
        ax.axvline(c.value * 1e12, color=colour, lw=1, ls="--")
        ax.text(c.value * 1e12, y1 - 0.01, f" {c.flavour} {PUSHOUT_FACTOR:g} point "
                f"{c.value * 1e12:.1f} ps", color=colour, fontsize=7.5, va="top", ha="left")
    for f in SPREAD:
        ax.axhline(f, color="0.6", lw=0.6, ls=":")
    ax.axhline(PUSHOUT_FACTOR, color="C1", lw=0.8, ls="--", label=f"{PUSHOUT_FACTOR:g} x "
               f"nominal ({SPREAD[0]:g} and {SPREAD[1]:g} x dotted)")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    plain = pair[0]
    edge = "rising" if plain.table == "rise_constraint" else "falling"
    ax.set_title(f"{plain.table} ({edge} D), CLK {plain.related:g} ns, D "
                 f"{plain.constrained:g} ns: plain against extracted netlist, run {run}",
                 fontsize=8.5)
    ax.set_xlabel("setup offset: D 50 % before CLK 50 % (ps)", fontsize=8)
    ax.set_ylabel("CLK->Q / own nominal", fontsize=8)
    ax.tick_params(labelsize=7.5)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6.5, loc="center right")


# ---------------------------------------------------------------- report

def report(cases: list[Case], pairs: list[tuple[Case, Case]], flavour: str, run: str,
           about: str, png: str, csv_name: str, ran: str) -> str:
    """The Markdown report (short)."""
    rows = {(c.table, c.related): case_row(c) for c in cases}
    lines = [
        f"Generated by `terse pushout` (src/terse/report/pushout.py), run `{run}`.",
        "",
        f"# Setup pushout of {about}, {flavour} netlist",
        "",
        "CLK->Q delay against the setup offset (the data edge's 50 % point this far "
        "before the CLK 50 % point; larger is safer), with the product's constraint deck "
        "(characterize.ConstraintRunner) and search (terse.measure.search).  The cell is "
        f"simulated on its {flavour} netlist, {NETLIST_TEXT[flavour]}.  The "
        f"**{PUSHOUT_FACTOR:g} point** is Search.value(), the offset where CLK->Q reaches "
        f"{PUSHOUT_FACTOR:g} x nominal: the setup the library uses.  The **bare boundary** "
        "is Search.bare(): the highest offset at which Q fails to capture and the lowest at "
        "which it captures (settled 1.5 ns after the later edge).  The **margin** is the "
        f"{PUSHOUT_FACTOR:g} point minus the lowest capturing offset.  The nominal delay "
        "has the data edge 1.5 ns beyond both ramps.",
        "",
        table(cases, run),
        "",
        f"![CLK->Q against setup offset, run {run}]({png})",
        "",
        f"Every point (nominal, search, sweep) is in [{csv_name}]({csv_name}) (run `{run}`), "
        "with the netlist it was run on.  "
        "The sweep points alone, linear between them, put the 1.05 crossing at "
        + ", ".join(f"{rows[(c.table, c.related)]['sweep_crossing_ps']:.2f} ps"
                    for c in cases)
        + " in the table's order (the search's PCHIP root is in the table).  The shape of "
        "each curve, from all its points (not used by the library; the factors other than "
        f"{PUSHOUT_FACTOR:g} are shown only for how far the setup moves with the factor):",
        "",
        shape_table(cases, run),
        "",
        "## The notes' example against these numbers",
        "",
        "Lecture 8 (Sequential logic basics, bistable latches and master-slave "
        "edge-triggered registers), section 1.3, gives a SPICE example of its own register: "
        "with D 0.21 ns ahead of CK the internal master node Q_M still flips; at 0.20 ns it "
        "falls back and capture fails.  That is a bare-boundary pass/fail statement at a "
        "10 ps resolution, and the notes say that taking the failure boundary as t_su is a "
        "black-and-white definition with no margin: before capture fails outright, t_c-q "
        "already grows as D nears CK, so standard-cell libraries take t_c-q = 1.05 x t_c-q0 "
        "instead.  The notes' numbers belong to the lecture's circuit, not to this cell, and "
        "are not compared with ours.  Stated the same way here (Q observed after 1.5 ns, not "
        "Q_M), at 10 ps steps:",
        "",
    ]
    same = 0
    for c in cases:
        r = rows[(c.table, c.related)]
        try:
            ok, bad = at_resolution(c.bare)
            said = f"{ok * 1e9:.2f} ns passes, {bad * 1e9:.2f} ns fails"
        except PushoutError:
            ok = grid_pass(c.bare[1])
            said = (f"the {NOTES_STEP * 1e12:g} ps grid point "
                    f"{round(c.bare[1] / NOTES_STEP) * NOTES_STEP * 1e9:.2f} ns lies inside "
                    "the bare bracket (its outcome was not simulated)")
        v10 = grid_pass(c.value)
        same += math.isclose(v10, ok)
        lines.append(
            f"- {c.label}: bare boundary {said}; the {PUSHOUT_FACTOR:g} point "
            f"{r['value_ps']:.2f} ps would read {v10 * 1e9:.2f} ns on the same steps; margin "
            f"{r['margin_ps']:.2f} ps (run `{run}`).")
    margins = {c.label: rows[(c.table, c.related)]["margin_ps"] for c in cases}
    lo_case = min(margins, key=margins.get)
    hi_case = max(margins, key=margins.get)
    under = sum(m < NOTES_STEP * 1e12 for m in margins.values())
    lines += [
        "",
        f"The margin between the bare boundary and the {PUSHOUT_FACTOR:g} point runs from "
        f"{margins[lo_case]:.2f} ps ({lo_case}) to {margins[hi_case]:.2f} ps ({hi_case}) "
        f"(run `{run}`).  In {under} of the {len(cases)} cases it is smaller than the notes' "
        f"10 ps step, and in {same} of them the two definitions give the same 10 ps reading; "
        "a pass/fail sweep at the notes' resolution separates them only where the margin "
        "spans a step.  "
        + _shape_sentences(cases, run),
        "",
        "The Setup/Hold Characterization and Transparency Windows notes (\"Characterization "
        "method and limits\") say the same from the other side: a cell may still capture "
        "while its clock-to-Q has already grown, so a characterisation must state the output "
        "delay it accepts rather than take the last offset without a logic error, and should "
        "weigh setup and clock-to-Q together (the D->Q column above); the book sets no single "
        "threshold for the whole industry, and the library and signoff must use the same "
        f"delay and failure criteria.  The {PUSHOUT_FACTOR:g} x nominal factor is this "
        "project's declared criterion (PUSHOUT_FACTOR in src/terse/measure/search.py).",
        "",
    ]
    for pair in pairs:
        lines += _pair_section(pair, [c for c in cases if c.key != pair[0].key], run)
    lines += [
        "## What was run and what was not",
        "",
        ran + "  A cache hit is an analysis of the same deck text, ngspice version and "
        "model files run before (the key is built in terse.spice.ngspice.Runner); its "
        "ngspice CPU is not in this figure.",
        "",
        "Not run here: hold_rising; the grid's other CLK and D transitions; other loads, "
        "corners and cells; the time-step halving check on these decks; "
        + (f"the {other_flavour(flavour)} netlist for any case but the one compared above."
           if pairs else f"the {other_flavour(flavour)} netlist."),
        "",
    ]
    return "\n".join(lines)


def _pair_section(pair: tuple[Case, Case], others: list[Case], run: str) -> list[str]:
    """Plain against extracted for one case: a table and a few generated sentences."""
    plain, extracted = pair
    rp, re_ = case_row(plain), case_row(extracted)
    fp, fe = shelf(plain), shelf(extracted)
    lo, hi = SPREAD
    spread = {c.flavour: shape_row(c)["at"][lo] - shape_row(c)["at"][hi] for c in pair}
    rest = max(shape_row(c)["at"][lo] - shape_row(c)["at"][hi] for c in others) \
        if others else None
    edge = "rising" if plain.table == "rise_constraint" else "falling"
    case = f"{edge} D at CLK transition {plain.related:g} ns (D {plain.constrained:g} ns)"
    text = [
        f"The nominal CLK->Q grows from {rp['nominal_ps']:.1f} ps to "
        f"{re_['nominal_ps']:.1f} ps ({re_['nominal_ps'] / rp['nominal_ps']:.2f} x) with "
        f"the layout's capacitance.  The bare boundary moves from "
        f"{rp['bare_captured_ps']:.1f} ps to {re_['bare_captured_ps']:.1f} ps and the "
        f"{PUSHOUT_FACTOR:g} point from {rp['value_ps']:.1f} ps to {re_['value_ps']:.1f} ps."]
    if re_["value_ps"] < 0 and re_["bare_captured_ps"] < rp["bare_captured_ps"]:
        text.append(
            "A negative setup means that D may change after the CLK 50 % point and still "
            f"be captured within {PUSHOUT_FACTOR:g} x nominal.  With a CLK ramp this slow, "
            "the master latch closes only when the cell's internal clock inverters have "
            "switched, well after the CLK 50 % point.  The layout adds wiring capacitance "
            "on those internal clock nodes, so they switch later still, the "
            "latch closes later against CLK, and D can arrive later.")
    stretch = (f"CLK->Q levels off at {fp['level']:.3f} x nominal ({fp['above_ps']:.1f} ps "
               f"above it) from {fp['from_ps']:.0f} to {fp['to_ps']:.0f} ps on the plain "
               f"netlist, and at {fe['level']:.3f} x ({fe['above_ps']:.1f} ps) from "
               f"{fe['from_ps']:.0f} to {fe['to_ps']:.0f} ps on the extracted one.")
    if fp["level"] > PUSHOUT_FACTOR > fe["level"]:
        text.append(
            stretch + f"  On the plain netlist that flat stretch lies above "
            f"{PUSHOUT_FACTOR:g} x, so the {PUSHOUT_FACTOR:g} point lies beyond its far end, "
            f"where CLK->Q falls only slowly, and moves by {spread[PLAIN]:.1f} ps between "
            f"{lo:g} and {hi:g} x.  The stretch is "
            f"not gone on the extracted netlist, but it drops below {PUSHOUT_FACTOR:g} x "
            f"because its extra delay ({fe['above_ps']:.1f} ps against "
            f"{fp['above_ps']:.1f} ps) is a smaller part of the larger nominal.  The "
            f"{PUSHOUT_FACTOR:g} point therefore falls on the steep knee, "
            f"{re_['margin_ps']:.1f} ps above the bare boundary, and moves by only "
            f"{spread[EXTRACTED]:.1f} ps between {lo:g} and {hi:g} x"
            + (f" (at most {rest:.1f} ps in the other cases above)." if rest is not None
               else ".")
            + f"  A pushout factor below about {fe['level']:.3f} x would meet the stretch "
            "again.")
    else:
        text.append(stretch + f"  Between {lo:g} and {hi:g} x the setup moves by "
                    f"{spread[PLAIN]:.1f} ps on the plain netlist and "
                    f"{spread[EXTRACTED]:.1f} ps on the extracted one.")
    return [
        "## Plain against extracted netlist",
        "",
        f"The plain netlist is {NETLIST_TEXT[PLAIN]}, kept as a study.  To show what the "
        f"parasitics change, the case with {case} was run on both netlists in run "
        f"`{run}`.  Its plain points are the CSV rows with netlist = plain, and the bottom "
        f"panel of the plot draws both curves as a multiple of their own nominal.  The "
        f"flat stretch is found by scanning the pushout factor in "
        f"{SHELF_FACTORS[2]:g} steps for the largest jump of the setup.",
        "",
        pair_table(pair, run),
        "",
        "  ".join(text) + f"  (All figures from run `{run}`.)",
        "",
    ]


# ---------------------------------------------------------------- simulation

def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def other_flavour(flavour: str) -> str:
    return PLAIN if flavour == EXTRACTED else EXTRACTED


def simulate(cell_name: str, corner_name: str, flavour: str, jobs: int, n: int,
             progress: bool):
    """Run the searches and the sweeps: (cases, run id, about line, what-was-run text)."""
    from terse import cells, kit
    from terse.runs import run_id
    from terse.spice.ngspice import Runner

    corner = kit.Corner.parse(corner_name)
    kit.check_range(corner)
    cell = cells.load(cell_name)
    con = next((c for c in cell.constraints if c.timing_type == TIMING_TYPE), None)
    if con is None:
        raise PushoutError(f"{cell_name} has no {TIMING_TYPE} constraint")
    if BESIDE_TABLE not in con.criteria:
        raise PushoutError(f"{cell_name} {TIMING_TYPE} has no {BESIDE_TABLE}")
    idx1, idx2 = cell.grid_index(con.template)
    header = kit.header(corner)
    load_lib = cell.grid_index(cell.arcs[0]["template"])[1][0]
    other = other_flavour(flavour)
    plan = [(flavour, t, sc, idx2[0]) for t in TABLES if t in con.criteria
            for sc in (idx1[0], idx1[-1])]
    plan.append((other, BESIDE_TABLE, idx1[-1], idx2[0]))
    job_list = [f"pushout {cell.name} {corner.name} {f} {TIMING_TYPE} {t} {con.related_pin} "
                f"{sc} {con.pin} {sd} load {load_lib} factor {PUSHOUT_FACTOR} points {n}"
                for f, t, sc, sd in plan]
    run = run_id(job_list)
    runner = Runner(jobs, progress=progress)
    t0, cpu0 = time.time(), _child_cpu()
    cases: list[Case] = []
    for f in (flavour, other):
        cases += _simulate_flavour(cell, corner, header, runner, f, con, load_lib,
                                   [(t, sc, sd) for g, t, sc, sd in plan if g == f], n,
                                   progress)
    st = runner.stats
    cpu, wall = _child_cpu() - cpu0, time.time() - t0
    about = (f"{cell.name} at {corner.name}, {TIMING_TYPE}, load {load_lib:g} pF on "
             f"{cell.output} (the delay grid's first), {con.pin} transition {idx2[0]:g} ns")
    n_main = sum(c.flavour == flavour for c in cases)
    ran = (f"Run `{run}`: {n_main} cases on the {flavour} netlist and "
           f"{len(cases) - n_main} on the {other} netlist; "
           f"{sum(len(c.search) for c in cases)} search points in at most "
           f"{max(c.rounds for c in cases)} rounds, {sum(len(c.sweep) for c in cases)} "
           f"sweep points and {len(cases)} nominal analyses: {st['analyses']} analyses, "
           f"{st['hits']} from the result cache, {st['simulated']} simulated by ngspice in "
           f"{st['decks']} decks ({st.get('retried', 0)} re-run with a smaller step) on "
           f"{jobs} workers; ngspice CPU {cpu:.1f} s, wall {wall:.0f} s.")
    return cases, run, about, ran


def _simulate_flavour(cell, corner, header, runner, flavour: str, con, load_lib: float,
                      points: list[tuple[str, float, float]], n: int,
                      progress: bool) -> list[Case]:
    import sys

    from terse import characterize as ch
    from terse.measure import search as S

    ctx = ch.Context(cell, corner, header, runner, flavour)
    constraint = ch.ConstraintRunner(ctx, load_lib * ctx.c_unit)
    deck = ch.deck_timing(ch.FLOP_TEMPLATE, corner.name, cell.name)
    cc = [ch.ConstraintCase(TIMING_TYPE, t, ctx.ramp(sc), ctx.ramp(sd), deck=deck)
          for t, sc, sd in points]
    names = [f"{cell.name} ({flavour}) {con.pin} {TIMING_TYPE} {t} at {corner.name}, "
             f"{con.related_pin} transition {sc}, {con.pin} transition {sd}"
             for t, sc, sd in points]
    nominals = constraint.nominal(cc, names)

    # searches
    searches, by_id = [], {}
    for case, name, nom in zip(cc, names, nominals, strict=True):
        s = S.Search(name, nom, case.sclk + case.sdat + 3 * nom, bare_boundary=True)
        searches.append(s)
        by_id[id(s)] = case
    S.run(searches, lambda asks: constraint.evaluate(asks, by_id),
          (lambda d, t: print(f"[terse] pushout ({flavour}): {d}/{t} searches ended",
                              file=sys.stderr, flush=True)) if progress else None)
    cases = []
    for (t, sc, sd), case, s in zip(points, cc, searches, strict=True):
        cases.append(Case(t, sc, sd, s.nominal, case.nominal_offset(), flavour,
                          search=[Point(p.offset, p.outcome, p.delay) for p in s.points],
                          value=s.value(), bare=s.bare(), rounds=s.rounds))

    # sweeps, one job for the flavour's cases
    asks, offs_all = [], []
    for c, s in zip(cases, searches, strict=True):
        seen = {p.offset for p in c.search}
        offs = [o for o in sweep_offsets(c.value, c.bare, c.nominal_offset, n) if o not in seen]
        asks.append((s, offs))
        offs_all.append(offs)
    results = constraint.evaluate(asks, by_id)
    for c, offs, res in zip(cases, offs_all, results, strict=True):
        c.sweep = [Point(o, oc, d) for o, (oc, d) in zip(offs, res, strict=True)]
        # The sweep must agree with the search on the bare boundary's side of each point.
        lo, hi = bare_bracket(c.points())
        if (lo, hi) != c.bare:
            raise PushoutError(f"{c.label}: the sweep moves the bare bracket from "
                               f"{c.bare} to {(lo, hi)}")
    return cases


def _shape_sentences(cases: list[Case], run: str) -> str:
    """Two generated remarks on the shape table: where the setup moves most with the
    factor, and where CLK->Q dips below its nominal."""
    shapes = {c.label: shape_row(c) for c in cases}
    lo_f, hi_f = SPREAD
    spread = {k: r["at"][lo_f] - r["at"][hi_f] for k, r in shapes.items()}
    k = max(spread, key=spread.get)
    out = (f"The setup moves most with the factor in {k}: {shapes[k]['at'][lo_f]:.1f} ps at "
           f"{lo_f:g} x and {shapes[k]['at'][hi_f]:.1f} ps at {hi_f:g} x nominal, "
           f"{spread[k]:.1f} ps apart, against {min(spread.values()):.1f} ps in "
           f"{min(spread, key=spread.get)} (run `{run}`).")
    dips = [(k, r) for k, r in shapes.items() if r["min_ratio"] < 0.99]
    if dips:
        out += ("  CLK->Q falls below its nominal between the knee and the nominal offset in "
                + "; ".join(f"{k} ({r['min_ratio']:.3f} x at {r['min_at_ps']:.1f} ps)"
                            for k, r in dips)
                + f" (run `{run}`): the nominal delay is the far-offset delay, not the "
                "lowest.")
    return out


def write_all(cases: list[Case], flavour: str, run: str, about: str, ran: str, out: Path,
              stem: str, write_sweep: bool = True) -> list[Path]:
    main, pairs = split(cases, flavour)
    out.mkdir(parents=True, exist_ok=True)
    md, png, cs = out / f"{stem}.md", out / f"{stem}.png", out / f"{stem}.csv"
    if write_sweep:
        write_csv(cs, cases, run, about, ran)
    plot(main, pairs, png, run, f"{about}, {flavour} netlist")
    md.write_text(report(main, pairs, flavour, run, about, png.name, cs.name, ran))
    return [md, png, cs]


# ---------------------------------------------------------------- command line

def cmd_pushout(a) -> int:
    out = Path(a.out)
    stem = f"pushout-{a.cell.removeprefix('sky130_fd_sc_hd__')}"
    if a.from_csv:
        run, about, ran, cases = read_csv(Path(a.from_csv))
        paths = write_all(cases, a.netlist, run, about, ran, out, stem, write_sweep=False)
    else:
        cases, run, about, ran = simulate(a.cell, a.corner, a.netlist, a.jobs, a.points,
                                          not a.quiet)
        paths = write_all(cases, a.netlist, run, about, ran, out, stem)
        print(ran)
    for c in cases:
        r = case_row(c)
        print(f"{c.label}: nominal {r['nominal_ps']:.2f} ps, {PUSHOUT_FACTOR:g} point "
              f"{r['value_ps']:.2f} ps, bare {r['bare_failed_ps']:.2f}/"
              f"{r['bare_captured_ps']:.2f} ps, margin {r['margin_ps']:.2f} ps")
    for p in paths:
        if not (a.from_csv and p.suffix == ".csv"):
            print(f"wrote {p}")
    return 0


def add_pushout_parser(sub) -> None:
    """Add `terse pushout` to the CLI's subparsers."""
    p = sub.add_parser(
        "pushout", help="plot CLK->Q against setup offset: the 1.05 point and bare boundary",
        description="For setup_rising, rise_constraint and fall_constraint, at the first and "
        "last CLK transition of the constraint grid and its first D transition: run the "
        "constraint search and a sweep of the data offset, and write OUT/pushout-CELL.md, "
        ".png and .csv.  The falling-D case at the last CLK transition is also run on the "
        "other netlist flavour.  With --from-csv, draw the plot and report again from a CSV.")
    p.add_argument("--cell", default=CELL, help=f"cell name (default {CELL})")
    p.add_argument("--corner", default=CORNER, help=f"corner (default {CORNER})")
    p.add_argument("--netlist", default=DEFAULT_NETLIST, choices=FLAVOURS,
                   help="netlist flavour of the four cases (default "
                   f"{DEFAULT_NETLIST}); with --from-csv, the flavour the CSV's main "
                   "table was run on")
    p.add_argument("--jobs", type=int, default=DEFAULT_JOBS,
                   help=f"ngspice workers (default {DEFAULT_JOBS})")
    p.add_argument("--points", type=int, default=SWEEP_POINTS,
                   help=f"sweep offsets a case (default {SWEEP_POINTS})")
    p.add_argument("--out", default="reports", help="output folder (default reports)")
    p.add_argument("--from-csv", default=None, metavar="CSV",
                   help="no simulation: re-render the plot and report from this CSV")
    p.add_argument("--quiet", action="store_true", help="no progress lines")
    p.set_defaults(fn=_guarded)


def _guarded(a) -> int:
    import sys
    try:
        return cmd_pushout(a)
    except PushoutError as e:
        print(f"terse pushout: {e}", file=sys.stderr)
        return 2

