"""Threshold crossings, propagation delay and transition on synthetic waveforms."""

import numpy as np
import pytest

from terse.measure.crossings import MissingCrossing, crossings, first_crossing, last_crossing
from terse.measure.delay import Thresholds, propagation_delay, ramp_full_time, transition


def test_rise_off_grid_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 0.7, 1.0])
    # 0.5 lies between 0.2 (t=1) and 0.7 (t=2): 1 + (0.5-0.2)/(0.7-0.2) = 1.6
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1.6], abs=1e-15)
    assert crossings(t, v, 0.5, "fall").size == 0


def test_fall_off_grid_interpolated():
    t = np.array([0.0, 1e-9, 3e-9, 4e-9])
    v = np.array([1.8, 1.5, 0.3, 0.0])
    # 0.9 between 1.5 (1 ns) and 0.3 (3 ns): 1 + 2*(1.5-0.9)/(1.5-0.3) = 2 ns
    assert first_crossing(t, v, 0.9, "fall") == pytest.approx(2e-9, rel=1e-12)
    assert crossings(t, v, 0.9, "rise").size == 0


def test_sample_exactly_at_level_counts_once():
    t = np.arange(5.0)
    assert crossings(t, [0, 0.5, 1, 1, 1], 0.5, "rise") == pytest.approx([1.0])
    # A flat stretch at the level: the crossing is where it arrives.
    assert crossings(t, [1, 0.5, 0.5, 0, 0], 0.5, "fall") == pytest.approx([1.0])
    # Touching the level and turning back is no crossing.
    assert crossings(t, [0, 0.5, 0, 0, 0], 0.5, "rise").size == 0
    assert crossings(t, [0, 0.5, 0, 0, 0], 0.5, "fall").size == 0


def test_missing_crossing_raises():
    t = np.linspace(0, 1, 11)
    v = 0.3 * t
    with pytest.raises(MissingCrossing) as err:
        first_crossing(t, v, 0.5, "rise", after=0.2)
    msg = str(err.value)
    assert "rise" in msg and "0.5" in msg and "0.2" in msg
    with pytest.raises(MissingCrossing):
        last_crossing(t, v, 0.1, "fall")
    with pytest.raises(ValueError):
        crossings(t, v, 0.1, "up")


def _glitchy():
    # Rises through 0.5 at t=1.5, glitches back down through it at 2.5,
    # rises again at 3.5, then falls at 6.5.
    t = np.arange(8.0)
    v = np.array([0, 0, 1, 0, 1, 1, 1, 0], dtype=float)
    return t, v


def test_first_vs_last_with_glitch():
    t, v = _glitchy()
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1.5, 3.5])
    assert first_crossing(t, v, 0.5, "rise") == pytest.approx(1.5)
    assert last_crossing(t, v, 0.5, "rise") == pytest.approx(3.5)
    assert first_crossing(t, v, 0.5, "rise", after=2.0) == pytest.approx(3.5)
    assert last_crossing(t, v, 0.5, "fall", before=5.0) == pytest.approx(2.5)
    assert last_crossing(t, v, 0.5, "rise", after=1.0, before=3.0) == pytest.approx(1.5)


def _pwl(t, points):
    tp, vp = zip(*points)
    return np.interp(t, tp, vp)


# An irregular grid so that ramp ends and thresholds fall between samples.
_T = np.cumsum(np.r_[0.0, 0.7e-12 + 0.6e-12 * np.abs(np.sin(np.arange(4000)))])
VDD = 1.8


def test_propagation_delay_rise_to_fall_with_glitch():
    vin = _pwl(_T, [(0, 0), (1.0e-9, 0), (1.1e-9, VDD)])  # 50 % at 1.05 ns
    # Output dips to 0.6 V (through 50 %) and recovers, then falls for good:
    # 50 % of the final fall at 1.3 ns.
    vout = _pwl(
        _T,
        [(0, VDD), (1.10e-9, VDD), (1.13e-9, 0.6), (1.16e-9, VDD), (1.2e-9, VDD), (1.4e-9, 0)],
    )
    d = propagation_delay(_T, vin, vout, VDD, "rise", "fall", Thresholds())
    assert d == pytest.approx(0.25e-9, rel=1e-9)


def test_propagation_delay_fall_to_rise_other_thresholds():
    th = Thresholds(input_fall=40.0, output_rise=60.0)
    # Input falls 1.8 -> 0 over 2.0..2.2 ns: 40 % (0.72 V) at 2.0 + 0.6*0.2 = 2.12 ns.
    vin = _pwl(_T, [(0, VDD), (2.0e-9, VDD), (2.2e-9, 0)])
    # Output rises 0 -> 1.8 over 2.3..2.5 ns: 60 % at 2.42 ns.
    vout = _pwl(_T, [(0, 0), (2.3e-9, 0), (2.5e-9, VDD)])
    d = propagation_delay(_T, vin, vout, VDD, "fall", "rise", th)
    assert d == pytest.approx(0.30e-9, rel=1e-9)
    # An input edge selected by `after` that has no output edge after it.
    vin2 = _pwl(_T, [(0, VDD), (2.0e-9, VDD), (2.2e-9, 0), (2.6e-9, 0), (2.6e-9 + 1e-12, VDD),
                     (3.0e-9, VDD), (3.2e-9, 0)])
    with pytest.raises(MissingCrossing):
        propagation_delay(_T, vin2, vout, VDD, "fall", "rise", th, after=2.7e-9)


def test_transition_last_edge_and_derate():
    # Two rising edges: 200 ps, then 100 ps (0-100 %); the last one counts.
    v = _pwl(_T, [(0, 0), (0.5e-9, 0), (0.7e-9, VDD), (1.0e-9, VDD), (1.1e-9, 0),
                  (1.5e-9, 0), (1.6e-9, VDD)])
    assert transition(_T, v, VDD, "rise", Thresholds()) == pytest.approx(60e-12, rel=1e-9)
    th = Thresholds(slew_derate=0.6)
    tr = transition(_T, v, VDD, "rise", th)
    assert tr == pytest.approx(100e-12, rel=1e-9)  # 60 ps / 0.6
    assert ramp_full_time(tr, th, "rise") == pytest.approx(100e-12, rel=1e-9)
    # The falling edge, 100 ps, with 10/90 thresholds and derate 0.5: 80 ps / 0.5.
    th2 = Thresholds(slew_lower_fall=10.0, slew_upper_fall=90.0, slew_derate=0.5)
    tf = transition(_T, v, VDD, "fall", th2)
    assert tf == pytest.approx(160e-12, rel=1e-9)
    assert ramp_full_time(tf, th2, "fall") == pytest.approx(100e-12, rel=1e-9)


def test_ramp_full_time_example():
    assert ramp_full_time(0.01, Thresholds(), "rise") == pytest.approx(0.0166667, rel=1e-5)
    assert ramp_full_time(0.01, Thresholds(), "fall") == pytest.approx(0.01 / 0.6)


def test_thresholds_checked():
    with pytest.raises(ValueError):
        Thresholds(slew_lower_rise=80.0, slew_upper_rise=20.0)
    with pytest.raises(ValueError):
        Thresholds(slew_derate=0.0)
