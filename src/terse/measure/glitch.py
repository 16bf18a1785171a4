"""The glitch criterion's measurement: the output's peak excursion from the rail it must hold.

Where a case leaves Q where it was (removal, and the hold and select cases where the
next state equals the present one), nothing toggles to push out.  We take the largest
|v - rail| of the output over the window that starts with the reference edge, so an
upward pulse and a dip below the rail count alike, and the constraint is the offset at
which that excursion reaches GLITCH_SHARE of the supply (terse.measure.search.Glitch).
"""

from __future__ import annotations

import numpy as np

from terse.measure.search import GLITCH_SHARE

__all__ = ["GLITCH_SHARE", "GlitchError", "peak_excursion", "limit"]


class GlitchError(Exception):
    """A window or waveform that gives no excursion: empty, outside the analysis, NaN."""


def limit(vdd: float) -> float:
    """The excursion, in volts, at which the glitch criterion is reached."""
    if not vdd > 0:
        raise GlitchError(f"supply {vdd!r} is not a positive voltage")
    return GLITCH_SHARE * vdd


def peak_excursion(t, v, rail: float, after: float, before: float) -> float:
    """Largest |v - rail| over [after, before], the window's ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise GlitchError("time and output vectors of unequal length or under two samples")
    slack = 1e-6 * abs(t[-1])          # float32 storage of the time vector
    if not after < before:
        raise GlitchError(f"empty window {after:.4g}..{before:.4g} s")
    if after < t[0] - slack or before > t[-1] + slack:
        raise GlitchError(f"window {after:.4g}..{before:.4g} s is outside the analysis "
                          f"({t[0]:.4g}..{t[-1]:.4g} s)")
    inside = (t > after) & (t < before)
    ends = np.interp([after, min(before, t[-1])], t, v)
    seen = np.concatenate((v[inside], ends))
    if not np.all(np.isfinite(seen)):
        raise GlitchError("the output holds values that are not numbers in the window")
    return float(np.max(np.abs(seen - rail)))
