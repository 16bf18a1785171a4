"""Output outcomes (terse.measure.outcome) and charge-over-swing capacitance
(terse.measure.capacitance) on synthetic waveforms."""

import numpy as np
import pytest

from terse.measure.capacitance import CapacitanceError, capacitance, charge
from terse.measure.outcome import (
    CAPTURED,
    FAILED,
    MID_RAIL_BAND,
    SettleError,
    capture_outcome,
    settled_level,
)

VDD = 1.8
T = np.linspace(0.0, 10e-9, 101)
AT = 9e-9
BAND = MID_RAIL_BAND * VDD          # 0.18 V either side of 0.9 V


def flat(level: float) -> np.ndarray:
    return np.full_like(T, level)


# ---- settled_level

@pytest.mark.parametrize("level", [VDD / 2, VDD / 2 + BAND - 1e-4, VDD / 2 - BAND + 1e-4])
def test_mid_rail_band_raises(level):
    with pytest.raises(SettleError, match="dfxtp_1 Q.*within 10 % of mid-rail"):
        settled_level(T, flat(level), VDD, AT, "dfxtp_1 Q")


@pytest.mark.parametrize("level, expected", [
    (VDD / 2 + BAND + 1e-4, 1),
    (VDD / 2 - BAND - 1e-4, 0),
    (VDD, 1),
    (0.0, 0),
    (VDD + 0.05, 1),                # overshoot above the rail
    (-0.05, 0),                     # undershoot below ground
])
def test_level_outside_band(level, expected):
    assert settled_level(T, flat(level), VDD, AT, "Q") == expected


def test_level_read_at_the_given_time():
    v = np.where(T < 5e-9, 0.0, VDD)
    assert settled_level(T, v, VDD, 4e-9, "Q") == 0
    assert settled_level(T, v, VDD, 6e-9, "Q") == 1


@pytest.mark.parametrize("at", [10e-9 * (1 + 1e-5), 11e-9, -1e-12, -1e-9])
def test_time_outside_analysis_raises(at):
    with pytest.raises(SettleError, match="Q: time .* is outside the analysis"):
        settled_level(T, flat(VDD), VDD, at, "Q")


def test_time_at_the_ends_is_inside():
    assert settled_level(T, flat(VDD), VDD, T[-1], "Q") == 1
    assert settled_level(T, flat(VDD), VDD, T[0], "Q") == 1


def test_nan_output_raises():
    with pytest.raises(SettleError):
        settled_level(T, flat(np.nan), VDD, AT, "Q")


@pytest.mark.parametrize("level, expected, outcome", [
    (VDD, 1, CAPTURED),
    (VDD, 0, FAILED),
    (0.0, 0, CAPTURED),
    (0.0, 1, FAILED),
])
def test_capture_outcome(level, expected, outcome):
    assert capture_outcome(T, flat(level), VDD, AT, expected, "Q") == outcome


def test_capture_outcome_mid_rail_raises():
    with pytest.raises(SettleError):
        capture_outcome(T, flat(VDD / 2), VDD, AT, 1, "Q")


# ---- capacitance

C = 1.7e-15            # a 1.7 fF pin
T0, TRAMP = 1e-9, 0.5e-9


def ramp_current(c: float, rise: bool, n: int = 2001):
    """Time and source current of a capacitor driven by a 0-100 % ramp from T0.

    The source current is positive into the + terminal: i = -c dV/dt.  The current
    steps at the ramp's corners within 1 fs, as at a simulator's breakpoints."""
    t = np.linspace(0.0, 3e-9, n)
    t = np.union1d(t, [T0 - 1e-15, T0, T0 + TRAMP, T0 + TRAMP + 1e-15])
    slope = (VDD if rise else -VDD) / TRAMP
    i = np.where((t >= T0) & (t <= T0 + TRAMP), -c * slope, 0.0)
    return t, i


@pytest.mark.parametrize("rise", [True, False])
def test_capacitance_of_known_capacitor(rise):
    t, i = ramp_current(C, rise)
    v_from, v_to = (0.0, VDD) if rise else (VDD, 0.0)
    for t_from in (T0, 0.5e-9):
        got = capacitance(t, i, t_from, T0 + TRAMP + 1e-9, v_from, v_to)
        assert got == pytest.approx(C, rel=1e-3, abs=0)


@pytest.mark.parametrize("rise", [True, False])
def test_charge_sign_follows_edge(rise):
    t, i = ramp_current(C, rise)
    q = charge(t, i, T0, 3e-9)
    assert q == pytest.approx((C if rise else -C) * VDD, rel=1e-3, abs=0)


def test_window_cut_short_gives_part_of_the_charge():
    t, i = ramp_current(C, True)
    half = capacitance(t, i, T0, T0 + TRAMP / 2, 0.0, VDD)
    assert half == pytest.approx(C / 2, rel=1e-3, abs=0)


@pytest.mark.parametrize("window", [(-1e-12, 2e-9), (1e-9, 3.1e-9), (2e-9, 2e-9), (2e-9, 1e-9)])
def test_window_outside_data_raises(window):
    t, i = ramp_current(C, True)
    with pytest.raises(CapacitanceError, match="outside the analysis"):
        capacitance(t, i, *window, 0.0, VDD)


def test_negative_capacitance_raises():
    t, i = ramp_current(C, False)           # a fall current read as a rise
    with pytest.raises(CapacitanceError, match="not a capacitance"):
        capacitance(t, i, T0, 3e-9, 0.0, VDD)


def test_zero_capacitance_raises():
    t, _ = ramp_current(C, True)
    with pytest.raises(CapacitanceError, match="not a capacitance"):
        capacitance(t, np.zeros_like(t), T0, 3e-9, 0.0, VDD)


def test_zero_swing_raises():
    t, i = ramp_current(C, True)
    with pytest.raises(CapacitanceError, match="zero swing"):
        capacitance(t, i, T0, 3e-9, VDD, VDD)


def test_nan_current_raises():
    t, i = ramp_current(C, True)
    i[len(i) // 2] = np.nan
    with pytest.raises(CapacitanceError, match="not a capacitance"):
        capacitance(t, i, T0, 3e-9, 0.0, VDD)
