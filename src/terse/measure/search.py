"""Constraint searches: the signed data offset at which a criterion is just met.

We bracket the offset where CLK->Q reaches PUSHOUT_FACTOR x its nominal (pushout), or
where Q, which must stand, makes a peak excursion of GLITCH_SHARE of the supply
(glitch); a larger offset is always the safer side.  Each round asks every search for
a few offsets, which the caller simulates as one batch, and places them around a
log-linear or PCHIP estimate of the root until the bracket is BRACKET_END wide, where
brentq on the PCHIP interpolant gives the value.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from terse.measure.outcome import CAPTURED, FAILED, HELD

PUSHOUT_FACTOR = 1.05      # the specification's pushout factor
GLITCH_SHARE = 0.10        # the specification's glitch limit, a share of the supply
K = 6                      # offsets a round for the criterion's bracket
K_BARE = 4                 # offsets a round for the bare boundary's bracket
BRACKET_END = 0.25e-12     # a search ends on a criterion bracket this wide (seconds)
BARE_END = 1e-12           # and on a bare-boundary bracket this wide
ROUND0 = (-160e-12, -40e-12, -10e-12, 10e-12, 40e-12, 160e-12)  # round 0 around a cold start
ROUND0_NEAR = (-12e-12, -3e-12, 3e-12, 12e-12)   # round 0 around an interpolated start
# GUIDED and THIRDS_ABOVE come from replaying the 36 searches of run
# 20261220T093345Z-eba56a1b (dfxtp_1, tt, extracted) on curves through their points;
# the same replay kept ROUND0 against five other round-0 patterns.
GUIDED = (-0.12e-12, 0.12e-12)   # refining offsets around the estimated root
THIRDS_ABOVE = 10e-12      # a bracket wider than this also gets offsets at its thirds
WIDEN = (1.0, 4.0, 16.0)   # widening offsets beyond the last point, x its span
MAX_ROUNDS = 24


class SearchError(Exception):
    """A search that could not end: unbracketed, inconsistent or out of rounds."""

    def __init__(self, search: "Search", reason: str):
        super().__init__(f"{search.name}: {reason}")
        self.search = search
        self.reason = reason


@dataclass
class Point:
    offset: float
    outcome: str               # captured, held or failed
    delay: float | None        # CLK->Q delay when captured
    peak: float | None = None  # the output's peak excursion from its rail (glitch)


@dataclass(frozen=True)
class Pushout:
    """Q toggles: met while the capture's delay is at most factor x nominal."""

    nominal: float
    factor: float = PUSHOUT_FACTOR
    on_curve = CAPTURED
    quantity = "delay"

    @property
    def base(self) -> float:
        return self.nominal

    @property
    def target(self) -> float:
        return self.factor * self.nominal

    def level(self, p: Point) -> float | None:
        return p.delay

    def point(self, offset: float, outcome: str, measured: float | None) -> Point:
        return Point(offset, outcome, measured)

    def __str__(self) -> str:
        return f"{self.factor} x nominal"


@dataclass(frozen=True)
class Glitch:
    """Q must stand: met while the output returns to its rail with a peak excursion of
    at most limit (volts)."""

    limit: float
    on_curve = HELD
    quantity = "peak excursion"
    base = 0.0

    @property
    def target(self) -> float:
        return self.limit

    def level(self, p: Point) -> float | None:
        return p.peak

    def point(self, offset: float, outcome: str, measured: float | None) -> Point:
        return Point(offset, outcome, None, measured)

    def __str__(self) -> str:
        return f"a peak excursion of {self.limit:.4g} V"


@dataclass
class Search:
    """One constraint entry: a (cell, arc, edge, grid point) and its points so far."""

    name: str                  # names the cell, arc, edge and grid point in messages
    nominal: float             # delay with the data edge far from the reference edge
    limit: float               # the bracket may grow to +-limit
    guess: float = 0.0         # warm start
    factor: float = PUSHOUT_FACTOR
    bare_boundary: bool = False    # also bracket the bare boundary to BARE_END
    start: tuple[float, ...] = ROUND0   # round 0's offsets around the guess
    points: list[Point] = field(default_factory=list)
    rounds: int = 0
    criterion: Pushout | Glitch | None = None    # default: Pushout(nominal, factor)

    def __post_init__(self):
        if self.criterion is None:
            self.criterion = Pushout(self.nominal, self.factor)
        if self.bare_boundary and not isinstance(self.criterion, Pushout):
            raise ValueError(f"{self.name}: a bare boundary is searched with the pushout "
                             "criterion only")

    # ---- classification
    def on_curve(self, p: Point) -> bool:
        """A point whose measured quantity the criterion reads: a capture (pushout), an
        output back on its rail (glitch)."""
        return p.outcome == self.criterion.on_curve and self.criterion.level(p) is not None

    def passes(self, p: Point) -> bool:
        """The criterion: on the curve, and its quantity at most the target."""
        return self.on_curve(p) and self.criterion.level(p) <= self.criterion.target

    def _sorted(self) -> list[Point]:
        return sorted(self.points, key=lambda p: p.offset)

    def check(self) -> None:
        """Fail by name on a pass below a fail (the criterion crossed twice) or on a
        capture below a failed capture."""
        pts = self._sorted()
        seen_pass = None
        seen_curve = None
        for p in pts:
            ok = self.passes(p)
            if seen_pass is not None and not ok:
                raise SearchError(
                    self, f"offset {p.offset * 1e12:.3f} ps fails the criterion above "
                    f"a pass at {seen_pass * 1e12:.3f} ps (two crossings of "
                    f"{self.criterion})")
            if ok and seen_pass is None:
                seen_pass = p.offset
            if seen_curve is not None and p.outcome == FAILED:
                what = "capture fails" if isinstance(self.criterion, Pushout) else \
                    "the output flips"
                good = "a capture" if isinstance(self.criterion, Pushout) else "a hold"
                raise SearchError(
                    self, f"{what} at {p.offset * 1e12:.3f} ps above {good} "
                    f"at {seen_curve * 1e12:.3f} ps")
            if self.on_curve(p) and seen_curve is None:
                seen_curve = p.offset

    # ---- brackets
    def bracket(self) -> tuple[float, float] | None:
        """(highest failing offset, lowest passing offset) of the criterion, if both exist."""
        pts = self._sorted()
        fails = [p.offset for p in pts if not self.passes(p)]
        passes = [p.offset for p in pts if self.passes(p)]
        if not fails or not passes:
            return None
        return max(fails), min(passes)

    def bare_bracket(self) -> tuple[float, float] | None:
        """(highest failed capture, lowest capture) offsets, if both exist."""
        pts = self._sorted()
        failed = [p.offset for p in pts if p.outcome == FAILED]
        captured = [p.offset for p in pts if p.outcome == CAPTURED]
        if not failed or not captured:
            return None
        return max(failed), min(captured)

    @property
    def done(self) -> bool:
        b = self.bracket()
        if b is None or b[1] - b[0] > BRACKET_END:
            return False
        if not self.bare_boundary:
            return True
        bb = self.bare_bracket()
        return bb is not None and bb[1] - bb[0] <= BARE_END

    def next_offsets(self) -> list[float]:
        """The offsets to simulate in the next round (empty when done)."""
        self.check()
        if self.rounds >= MAX_ROUNDS:
            raise SearchError(self, f"no {BRACKET_END * 1e12} ps bracket after "
                                    f"{MAX_ROUNDS} rounds")
        if not self.points:
            return [self.guess + d for d in self.start]
        out: list[float] = []
        pts = self._sorted()
        lo, hi = pts[0].offset, pts[-1].offset
        span = max(hi - lo, 40e-12)
        b = self.bracket()
        if b is None:
            if all(self.passes(p) for p in pts):
                if lo <= -self.limit:
                    raise SearchError(self, f"unbracketed: every offset down to "
                                            f"{lo * 1e12:.1f} ps passes (limit "
                                            f"{self.limit * 1e12:.1f} ps)")
                out += [max(lo - span * k, -self.limit) for k in WIDEN]
            else:
                if hi >= self.limit:
                    raise SearchError(self, f"unbracketed: every offset up to "
                                            f"{hi * 1e12:.1f} ps fails (limit "
                                            f"{self.limit * 1e12:.1f} ps)")
                out += [min(hi + span * k, self.limit) for k in WIDEN]
        elif b[1] - b[0] > BRACKET_END:
            out += self._refine(*b)
        if not self.bare_boundary:
            seen = {p.offset for p in self.points}
            return sorted({o for o in out if o not in seen})
        bb = self.bare_bracket()
        if bb is None and b is not None:
            # Capture has not failed yet: look below the lowest point for it.
            if lo > -self.limit:
                out += [max(lo - span * k, -self.limit) for k in WIDEN]
            else:
                raise SearchError(self, f"capture never fails down to {lo * 1e12:.1f} ps "
                                        f"(limit {self.limit * 1e12:.1f} ps)")
        elif bb is not None and bb[1] - bb[0] > BARE_END:
            out += _inside(*bb, K_BARE)
        seen = {p.offset for p in self.points}
        return sorted({o for o in out if o not in seen})

    def add(self, offsets: list[float], results: list[tuple[str, float | None]]) -> None:
        """Each offset's (outcome, measured quantity): the delay of a capture (pushout),
        the peak excursion (glitch)."""
        allowed = (CAPTURED, FAILED) if isinstance(self.criterion, Pushout) else (HELD, FAILED)
        for o, (outcome, measured) in zip(offsets, results, strict=True):
            if outcome not in allowed:
                raise SearchError(self, f"unknown outcome {outcome!r} for the criterion "
                                        f"{self.criterion}")
            self.points.append(self.criterion.point(o, outcome, measured))
        self.rounds += 1

    def estimate(self, lo: float, hi: float) -> float | None:
        """The estimated root inside (lo, hi): log-linear in the excess over the base
        between the two ends where both lie on the curve above the base, else the root
        of the PCHIP interpolant of the points on the curve; None where the low end is
        off the curve (the curve is not known there)."""
        at = {p.offset: p for p in self.points}
        p_lo, p_hi = at[lo], at[hi]
        c = self.criterion
        if not self.on_curve(p_lo):
            return None
        if self.on_curve(p_hi) and c.level(p_hi) > c.base:
            y_lo = np.log(c.level(p_lo) - c.base)
            y_hi = np.log(c.level(p_hi) - c.base)
            y = np.log(c.target - c.base)
            if y_lo > y >= y_hi:
                return float(lo + (hi - lo) * (y_lo - y) / (y_lo - y_hi))
        cap = [p for p in self._sorted() if self.on_curve(p)]
        if len(cap) < 2:
            return None
        f = PchipInterpolator([p.offset for p in cap], [c.level(p) - c.target for p in cap])
        flo, fhi = float(f(lo)), float(f(hi))
        if not flo > 0 >= fhi:
            return None
        return float(brentq(f, lo, hi, xtol=1e-16)) if fhi < 0 else hi

    def _refine(self, lo: float, hi: float) -> list[float]:
        w = hi - lo
        if w <= (K + 1) * BRACKET_END:
            # the fewest evenly spaced offsets that end the search this round
            return _inside(lo, hi, math.ceil(w / BRACKET_END - 1e-9) - 1)
        est = self.estimate(lo, hi)
        if est is None:
            return _inside(lo, hi)
        out = [est + g for g in GUIDED]
        if w > THIRDS_ABOVE:
            out += [lo + w / 3, lo + 2 * w / 3]
        out = [o for o in out if lo < o < hi]
        return out or _inside(lo, hi)

    # ---- result
    def value(self) -> float:
        """The offset where the criterion's quantity reaches its target."""
        self.check()
        b = self.bracket()
        if b is None or b[1] - b[0] > BRACKET_END:
            raise SearchError(self, f"not ended (bracket {b})")
        lo, hi = b
        c = self.criterion
        target = c.target
        cap = [p for p in self._sorted() if self.on_curve(p)]
        x = np.array([p.offset for p in cap])
        y = np.array([c.level(p) for p in cap])
        lo_pt = next(p for p in self.points if p.offset == lo)
        if not self.on_curve(lo_pt):
            # The criterion and the capture (or flip) boundary share the final
            # bracket: the passing end is kept (at most BRACKET_END from the crossing).
            return hi
        f = PchipInterpolator(x, y - target)
        flo, fhi = float(f(lo)), float(f(hi))
        if not (flo > 0 >= fhi):
            raise SearchError(self, f"final bracket [{lo * 1e12:.3f}, {hi * 1e12:.3f}] ps "
                                    f"does not straddle the criterion ({flo:.3g}, {fhi:.3g})")
        if fhi == 0:
            return hi
        return float(brentq(f, lo, hi, xtol=1e-16))

    def bare(self) -> tuple[float, float]:
        """(highest failed capture, lowest capture), BARE_END apart at most; only for a
        search made with bare_boundary=True."""
        if not self.bare_boundary:
            raise SearchError(self, "the bare boundary was not asked for "
                                    "(Search(bare_boundary=True))")
        bb = self.bare_bracket()
        if bb is None:
            raise SearchError(self, "no bare boundary bracketed")
        return bb


def _inside(lo: float, hi: float, k: int = K) -> list[float]:
    return [lo + (hi - lo) * n / (k + 1) for n in range(1, k + 1)]


def run(searches: list[Search], evaluate, progress=None) -> None:
    """Run searches to their end.  evaluate(list of (search, offsets)) -> list of result
    lists, one (outcome, delay) a offset; it simulates a whole round together."""
    active = list(searches)
    while active:
        asks = []
        for s in active:
            offs = s.next_offsets()
            if offs:
                asks.append((s, offs))
            elif not s.done:
                raise SearchError(s, "no offsets left to try and not ended")
        if not asks:
            break
        results = evaluate(asks)
        for (s, offs), res in zip(asks, results, strict=True):
            s.add(offs, res)
        active = [s for s in active if not s.done]
        if progress:
            progress(len(searches) - len(active), len(searches))
