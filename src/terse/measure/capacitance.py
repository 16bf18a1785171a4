"""Pin capacitance by charge over swing.

The pin's source ramps it across the full supply; the charge that source delivers
from the start of the ramp to the end of the window, divided by the swing, is the
capacitance the pin shows for that edge (rise: 0 -> vdd, fall: vdd -> 0).
"""

from __future__ import annotations

import numpy as np


class CapacitanceError(Exception):
    pass


def charge(t: np.ndarray, i_source: np.ndarray, t_from: float, t_to: float) -> float:
    """Charge delivered by a voltage source between two times (coulombs).

    ngspice's source current is positive flowing into the + terminal, so the charge
    the source pushes into the circuit is minus its integral."""
    if not (t[0] <= t_from < t_to <= t[-1] * (1 + 1e-6)):
        raise CapacitanceError(f"window {t_from:.4g}..{t_to:.4g} s is outside the analysis "
                               f"({t[0]:.4g}..{t[-1]:.4g} s)")
    m = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[m], [t_to]))
    ii = np.interp(tt, t, i_source)
    return -float(np.trapezoid(ii, tt))


def capacitance(t, i_source, t_from: float, t_to: float, v_from: float, v_to: float) -> float:
    swing = v_to - v_from
    if swing == 0:
        raise CapacitanceError("zero swing")
    c = charge(t, i_source, t_from, t_to) / swing
    if not np.isfinite(c) or c <= 0:
        raise CapacitanceError(f"charge over swing gives {c:.4g} F, not a capacitance")
    return c
