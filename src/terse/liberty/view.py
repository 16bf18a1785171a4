"""Typed access to a parsed library by Liberty names.

    lib = parse_file(path)
    dff = cell(lib, "sky130_fd_sc_hd__dfxtp_1")
    q = pin(dff, "Q")
    arc = timings(q, related_pin="CLK", timing_type="rising_edge")[0]
    table(arc, "cell_rise").lookup(0.1, 0.01)

Names are given and returned without quotes.
"""

from __future__ import annotations

from dataclasses import dataclass

from .ast import Group, LibertyError, unquote
from .tables import Table

__all__ = ["cells", "cell", "pins", "pin", "Timing", "timings", "table", "templates"]


def _name(group: Group) -> str:
    return unquote(group.args[0]) if group.args else ""


def cells(lib: Group) -> list[Group]:
    """The ``cell`` groups of a library."""
    return lib.groups("cell")


def cell(lib: Group, name: str) -> Group:
    """The ``cell`` group called ``name``; LibertyError if absent."""
    found = lib.group("cell", name)
    if found is None:
        raise LibertyError(f"no cell {name!r} in library {_name(lib)!r}")
    return found


def pins(cell_group: Group) -> list[Group]:
    """The ``pin`` groups of a cell, including those inside ``bus`` and ``bundle``."""
    found = []
    for item in cell_group.groups():
        if item.name == "pin":
            found.append(item)
        elif item.name in ("bus", "bundle"):
            found.extend(item.groups("pin"))
    return found


def pin(cell_group: Group, name: str) -> Group:
    """The ``pin`` group called ``name``; LibertyError if absent."""
    for item in pins(cell_group):
        if name in (unquote(a) for a in item.args):
            return item
    raise LibertyError(f"no pin {name!r} in cell {_name(cell_group)!r}")


@dataclass(frozen=True, eq=False)
class Timing:
    """A ``timing ()`` group with its arc attributes, unquoted."""

    group: Group

    @property
    def related_pin(self) -> str | None:
        return unquote(self.group.attr("related_pin"))

    @property
    def timing_type(self) -> str:
        """``timing_type``; Liberty's default ``combinational`` when absent."""
        return unquote(self.group.attr("timing_type")) or "combinational"

    @property
    def timing_sense(self) -> str | None:
        return unquote(self.group.attr("timing_sense"))

    @property
    def when(self) -> str | None:
        return unquote(self.group.attr("when"))

    def __repr__(self):
        return (
            f"Timing(related_pin={self.related_pin!r}, timing_type={self.timing_type!r}, "
            f"timing_sense={self.timing_sense!r})"
        )


def timings(pin_group: Group, related_pin: str | None = None, timing_type: str | None = None):
    """``timing`` groups of a pin as :class:`Timing`, optionally filtered."""
    found = [Timing(g) for g in pin_group.groups("timing")]
    if related_pin is not None:
        found = [t for t in found if t.related_pin == related_pin]
    if timing_type is not None:
        found = [t for t in found if t.timing_type == timing_type]
    return found


def templates(lib: Group) -> dict[str, Group]:
    """``lu_table_template`` and ``power_lut_template`` groups by name."""
    return {
        _name(g): g
        for g in lib.groups()
        if g.name in ("lu_table_template", "power_lut_template")
    }


def table(timing: Timing | Group, name: str, lib: Group | None = None) -> Table:
    """Table ``name`` (``cell_rise``, ``rise_constraint`` ...) of a timing group.

    With ``lib``, an index the table leaves out is taken from its template.
    """
    group = timing.group if isinstance(timing, Timing) else timing
    found = group.group(name)
    if found is None:
        raise LibertyError(f"no {name} table in this {group.name} group")
    template = None
    if lib is not None and found.args:
        template = templates(lib).get(_name(found))
    return Table.from_group(found, template)
