"""Threshold crossings of sampled waveforms.

The waveform is taken as piecewise linear between samples (as ngspice
.meas does), and a crossing time is found by linear interpolation
between the two samples on either side of the level.

Samples exactly at the level: a crossing needs the waveform to be
strictly on one side before and strictly on the other side after.
Samples at the level in between are skipped, and the crossing time is
the first time the waveform reaches the level (the first such sample).
So a ramp through a sample at the level counts once, and a waveform
that only touches the level and turns back does not cross it.
"""

from __future__ import annotations

import numpy as np

__all__ = ["MissingCrossing", "crossings", "first_crossing", "last_crossing", "EDGES"]

EDGES = ("rise", "fall")


class MissingCrossing(Exception):
    """No crossing of the level with the requested edge in the window."""

    def __init__(
        self,
        level: float,
        edge: str,
        after: float | None = None,
        before: float | None = None,
        name: str | None = None,
    ) -> None:
        self.level = level
        self.edge = edge
        self.after = after
        self.before = before
        self.name = name
        lo = "start" if after is None else f"{after:.6g}"
        hi = "end" if before is None else f"{before:.6g}"
        what = f" of {name}" if name else ""
        super().__init__(
            f"no {edge} crossing{what} of level {level:.6g} in window [{lo}, {hi}]"
        )


def _check_edge(edge: str) -> None:
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")


def _as_waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v, dtype=np.float64)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"t and v must be 1-D of the same length, got {t.shape} and {v.shape}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("t and v must be finite")
    if t.size > 1 and np.any(np.diff(t) < 0):
        raise ValueError("t must be non-decreasing")
    return t, v


def crossings(t, v, level: float, edge: str) -> np.ndarray:
    """Times at which v crosses level with the given edge ('rise' or 'fall').

    Returns a float64 array in increasing time order (empty if none).
    """
    _check_edge(edge)
    t, v = _as_waveform(t, v)
    d = v - float(level)
    side = np.sign(d)
    # Indices of samples strictly off the level; a crossing is a change of
    # side between two consecutive such samples.
    off = np.flatnonzero(side)
    if off.size < 2:
        return np.empty(0)
    s = side[off]
    if edge == "rise":
        k = np.flatnonzero((s[:-1] < 0) & (s[1:] > 0))
    else:
        k = np.flatnonzero((s[:-1] > 0) & (s[1:] < 0))
    i = off[k]
    j = off[k + 1]
    tc = np.empty(i.size)
    adjacent = j == i + 1
    # Neighbouring samples on opposite sides: interpolate.
    ia = i[adjacent]
    ja = ia + 1
    frac = d[ia] / (d[ia] - d[ja])
    tc[adjacent] = t[ia] + frac * (t[ja] - t[ia])
    # Samples at the level in between: the first of them is the crossing.
    tc[~adjacent] = t[i[~adjacent] + 1]
    return tc


def _window(tc: np.ndarray, after: float | None, before: float | None) -> np.ndarray:
    keep = np.ones(tc.size, dtype=bool)
    if after is not None:
        keep &= tc >= after
    if before is not None:
        keep &= tc <= before
    return tc[keep]


def first_crossing(
    t, v, level: float, edge: str, after: float | None = None, *, name: str | None = None
) -> float:
    """Time of the first crossing at or after `after` (the whole waveform if None).

    Raises MissingCrossing if there is none; `name` only labels the message.
    """
    tc = _window(crossings(t, v, level, edge), after, None)
    if tc.size == 0:
        raise MissingCrossing(level, edge, after, None, name)
    return float(tc[0])


def last_crossing(
    t,
    v,
    level: float,
    edge: str,
    after: float | None = None,
    before: float | None = None,
    *,
    name: str | None = None,
) -> float:
    """Time of the last crossing in [after, before] (open ends if None).

    Raises MissingCrossing if there is none; `name` only labels the message.
    """
    tc = _window(crossings(t, v, level, edge), after, before)
    if tc.size == 0:
        raise MissingCrossing(level, edge, after, before, name)
    return float(tc[-1])
