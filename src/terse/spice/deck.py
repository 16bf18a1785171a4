"""SPICE decks: a template from spice/templates/ rendered with named fields, and a
.control block that runs a batch of transient analyses, one binary raw file each.

Text is deterministic: fields are rendered by the caller as strings, parameters are
sorted by name and numbers are written with `num()`, so equal work gives an equal
deck and an equal cache key.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from importlib import resources


def num(x: float) -> str:
    """A number as SPICE text: 10 significant digits, no trailing noise."""
    if x == 0:
        return "0"
    return f"{x:.10g}"


def template_text(name: str) -> str:
    return resources.files("terse.spice").joinpath("templates", name).read_text()


@dataclass(frozen=True)
class Analysis:
    """One transient analysis of a deck: parameter values, stop time, max step, probes."""

    params: tuple[tuple[str, float], ...]
    tstop: float
    tmax: float
    probes: tuple[str, ...]

    @classmethod
    def make(cls, params: dict[str, float], tstop: float, tmax: float, probes) -> "Analysis":
        return cls(tuple(sorted(params.items())), float(tstop), float(tmax), tuple(probes))

    def control_lines(self, raw_name: str) -> list[str]:
        lines = [f"alterparam {k}={num(v)}" for k, v in self.params]
        lines.append("reset")
        lines.append(f"tran {num(self.tmax / 10)} {num(self.tstop)} 0 {num(self.tmax)}")
        lines.append(f"write {raw_name} {' '.join(self.probes)}")
        return lines


@dataclass
class Circuit:
    """A rendered deck without its analyses: the template with every field but {analyses}."""

    template: str
    text: str
    fields: dict[str, str] = field(default_factory=dict)

    @classmethod
    def render(cls, template: str, fields: dict[str, str]) -> "Circuit":
        body = template_text(template)
        try:
            text = body.format(analyses="{analyses}", **fields)
        except KeyError as e:
            raise KeyError(f"template {template}: no value for field {e}") from None
        return cls(template, text, dict(fields))

    def deck(self, analyses: list[Analysis], raw_names: list[str]) -> str:
        block = []
        for a, name in zip(analyses, raw_names, strict=True):
            block.extend(a.control_lines(name))
        return self.text.replace("{analyses}", "\n".join(block))

    def analysis_key_text(self, a: Analysis) -> str:
        """The text that identifies one analysis: the circuit and its control lines."""
        return self.deck([a], ["a.raw"])
