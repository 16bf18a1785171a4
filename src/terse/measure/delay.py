"""Propagation delay and transition time per Liberty thresholds.

Thresholds are in percent of the supply, as Liberty's
input_threshold_pct_rise, output_threshold_pct_fall,
slew_lower_threshold_pct_rise, slew_upper_threshold_pct_fall and
slew_derate_from_library. The low rail is taken as 0 V.

Liberty transition = (time between the slew thresholds) / slew_derate.
"""

from __future__ import annotations

from dataclasses import dataclass

from terse.measure.crossings import EDGES, first_crossing, last_crossing

__all__ = ["Thresholds", "propagation_delay", "transition", "ramp_full_time"]


@dataclass(frozen=True)
class Thresholds:
    """Liberty delay and slew thresholds, in percent of the supply."""

    input_rise: float = 50.0  # input_threshold_pct_rise
    input_fall: float = 50.0  # input_threshold_pct_fall
    output_rise: float = 50.0  # output_threshold_pct_rise
    output_fall: float = 50.0  # output_threshold_pct_fall
    slew_lower_rise: float = 20.0  # slew_lower_threshold_pct_rise
    slew_upper_rise: float = 80.0  # slew_upper_threshold_pct_rise
    slew_lower_fall: float = 20.0  # slew_lower_threshold_pct_fall
    slew_upper_fall: float = 80.0  # slew_upper_threshold_pct_fall
    slew_derate: float = 1.0  # slew_derate_from_library

    LIBERTY = {
        "input_rise": "input_threshold_pct_rise", "input_fall": "input_threshold_pct_fall",
        "output_rise": "output_threshold_pct_rise", "output_fall": "output_threshold_pct_fall",
        "slew_lower_rise": "slew_lower_threshold_pct_rise",
        "slew_upper_rise": "slew_upper_threshold_pct_rise",
        "slew_lower_fall": "slew_lower_threshold_pct_fall",
        "slew_upper_fall": "slew_upper_threshold_pct_fall",
        "slew_derate": "slew_derate_from_library",
    }

    @classmethod
    def from_liberty(cls, number) -> "Thresholds":
        """Thresholds from a library's attributes; number(liberty_name) -> float."""
        return cls(**{field: number(name) for field, name in cls.LIBERTY.items()})

    def __post_init__(self) -> None:
        for name in (
            "input_rise",
            "input_fall",
            "output_rise",
            "output_fall",
            "slew_lower_rise",
            "slew_upper_rise",
            "slew_lower_fall",
            "slew_upper_fall",
        ):
            pct = getattr(self, name)
            if not 0.0 < pct < 100.0:
                raise ValueError(f"Thresholds.{name} must be in (0, 100) percent, got {pct}")
        if not self.slew_lower_rise < self.slew_upper_rise:
            raise ValueError("slew_lower_rise must be below slew_upper_rise")
        if not self.slew_lower_fall < self.slew_upper_fall:
            raise ValueError("slew_lower_fall must be below slew_upper_fall")
        if not self.slew_derate > 0.0:
            raise ValueError(f"slew_derate must be positive, got {self.slew_derate}")

    def input_pct(self, edge: str) -> float:
        _check_edge(edge)
        return self.input_rise if edge == "rise" else self.input_fall

    def output_pct(self, edge: str) -> float:
        _check_edge(edge)
        return self.output_rise if edge == "rise" else self.output_fall

    def slew_pct(self, edge: str) -> tuple[float, float]:
        """(lower, upper) slew thresholds for the edge, in percent."""
        _check_edge(edge)
        if edge == "rise":
            return self.slew_lower_rise, self.slew_upper_rise
        return self.slew_lower_fall, self.slew_upper_fall


def _check_edge(edge: str) -> None:
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")


def _check_vdd(vdd: float) -> None:
    if not vdd > 0.0:
        raise ValueError(f"vdd must be positive, got {vdd}")


def propagation_delay(
    t,
    vin,
    vout,
    vdd: float,
    in_edge: str,
    out_edge: str,
    th: Thresholds,
    after: float | None = None,
    *,
    before: float | None = None,
) -> float:
    """Delay from the input crossing to the output crossing, in the units of t.

    The input time is the first in_edge crossing of vin at the input
    threshold at or after `after`. The output time is the last out_edge
    crossing of vout at the output threshold between the input time and
    `before` (end of the waveform if None), so a glitch before the final
    output transition is not taken. Raises MissingCrossing if either
    crossing is absent.
    """
    _check_vdd(vdd)
    t_in = first_crossing(t, vin, th.input_pct(in_edge) / 100.0 * vdd, in_edge, after, name="input")
    t_out = last_crossing(
        t, vout, th.output_pct(out_edge) / 100.0 * vdd, out_edge, t_in, before, name="output"
    )
    return t_out - t_in


def transition(
    t,
    v,
    vdd: float,
    edge: str,
    th: Thresholds,
    after: float | None = None,
    *,
    before: float | None = None,
) -> float:
    """Liberty transition of the last `edge` of v in [after, before].

    The edge ends at the last crossing of its far slew threshold (upper
    for rise, lower for fall); it starts at the last crossing of the near
    threshold before that. Returns (t_end - t_start) / slew_derate.
    Raises MissingCrossing if either crossing is absent.
    """
    _check_vdd(vdd)
    lower, upper = th.slew_pct(edge)
    v_lower = lower / 100.0 * vdd
    v_upper = upper / 100.0 * vdd
    if edge == "rise":
        t_end = last_crossing(t, v, v_upper, edge, after, before, name="slew upper")
        t_start = last_crossing(t, v, v_lower, edge, after, t_end, name="slew lower")
    else:
        t_end = last_crossing(t, v, v_lower, edge, after, before, name="slew lower")
        t_start = last_crossing(t, v, v_upper, edge, after, t_end, name="slew upper")
    return (t_end - t_start) / th.slew_derate


def ramp_full_time(transition: float, th: Thresholds, edge: str) -> float:
    """0-100 % time of a linear ramp whose Liberty transition is `transition`.

    The measured lower-upper time is transition * slew_derate, and it
    spans (upper - lower) percent of the full swing.
    """
    lower, upper = th.slew_pct(edge)
    return transition * th.slew_derate / ((upper - lower) / 100.0)
