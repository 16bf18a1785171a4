"""Liberty groups from measured tables: the cell group and the library around it.

The header (units, thresholds, slew derate, templates, driver waveform) is the kit's,
copied unchanged from kit.header(); operating conditions, nom_* and voltage_map come
from the corner; area from the kit LEF; every table value from TERSE's own runs.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from terse import __version__, kit, netlist
from terse.cells import Cell, constraint_key
from terse.liberty.ast import Attribute, Comment, ComplexAttribute, Group, quote
from terse.liberty.tables import Table, format_number
from terse.measure.limits import LoadLimit, max_capacitance
from terse.measure.search import GLITCH_SHARE, PUSHOUT_FACTOR

LIBRARY_PREFIX = "terse_sky130_fd_sc_hd_seq__"
PLAIN_PREFIX = "terse_sky130_fd_sc_hd_seq_plain__"


def library_name(corner: kit.Corner, flavour: str = netlist.DEFAULT) -> str:
    """Shipped (extracted) libraries keep the short name; a plain-netlist study library
    says so in its name, so the two never share a file."""
    prefix = PLAIN_PREFIX if netlist.check_flavour(flavour) == netlist.PLAIN else LIBRARY_PREFIX
    return prefix + corner.name


def library_dir(out: str, corner: kit.Corner, flavour: str = netlist.DEFAULT) -> str:
    """OUT/CORNER for extracted libraries, OUT/plain/CORNER for the plain study."""
    if netlist.check_flavour(flavour) == netlist.PLAIN:
        return f"{out}/plain/{corner.name}"
    return f"{out}/{corner.name}"


def ci_view_dir(out: str, corner: kit.Corner, flavour: str = netlist.DEFAULT) -> str:
    """OUT/ci/CORNER: a library of the CI sample's cells alone, written from the run of
    the whole library, outside every folder signoff judges as a corner."""
    return library_dir(f"{out}/ci", corner, flavour)


@dataclass
class CellResult:
    """What characterize measured for one cell at one corner (Liberty units)."""

    cell: Cell
    delays: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)   # arc key -> tables
    constraints: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)  # constraint_key -> tables
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)  # pin -> (rise, fall)
    # arc key -> {side state: its own tables}, for arcs whose tables keep the slowest state
    side_states: dict[str, dict[str, dict[str, np.ndarray]]] = field(default_factory=dict)


def _q(text: str) -> str:
    return quote(text)


def _pg_pins(g: Group) -> None:
    for name, pg_type, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
                                ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")):
        p = Group("pg_pin", [_q(name)])
        p.set_attr("pg_type", _q(pg_type))
        if bias:
            p.set_attr("related_bias_pin", _q(bias))
        else:
            p.set_attr("physical_connection", _q("device_layer"))
        p.set_attr("voltage_name", _q(name))
        g.append(p)


def output_limit(res: CellResult, pin: str) -> LoadLimit | None:
    """An output's max_capacitance from its own transition tables: the load at which the
    largest transition reaches its max_transition, the grid's last input transition.
    None where no arc to the pin was measured (a test's constraint-only library)."""
    c = res.cell
    tables = {}
    for arc in c.arcs:
        if arc["pin"] != pin or arc_key(arc) not in res.delays:
            continue
        i1, i2 = c.grid_index(arc["template"])
        for name in ("rise_transition", "fall_transition"):
            if name not in res.delays[arc_key(arc)]:
                continue
            tables[f"{arc['related_pin']}->{pin} {arc['timing_type']} {name}"] = Table(
                np.array(i1), np.array(i2), res.delays[arc_key(arc)][name])
    if not tables:
        return None
    slews = c.grid_index(c.arcs[0]["template"])[0]
    return max_capacitance(tables, slews[-1])


def arc_key(arc: dict) -> str:
    return f"{arc['related_pin']}->{arc['pin']}:{arc['timing_type']}"


def cell_group(res: CellResult, driver_waveform: str | None) -> Group:
    """The cell group; driver_waveform names the header's normalized_driver_waveform
    (driver_waveform_rise/fall), so that tools drive inputs as the decks did."""
    c = res.cell
    g = Group("cell", [_q(c.name)])
    g.set_attr("area", format_number(kit.area(c.name)))
    if driver_waveform:
        g.set_attr("driver_waveform_rise", _q(driver_waveform))
        g.set_attr("driver_waveform_fall", _q(driver_waveform))
    _pg_pins(g)
    st = Group("ff" if c.family == "flop" else "latch", [_q(n) for n in c.storage["names"]])
    for k, v in c.storage.items():
        if k != "names":
            st.set_attr(k, _q(v))
    g.append(st)
    del_t = c.arcs[0]["template"]
    slews = c.grid_index(del_t)[0]
    for pin, d in c.pins.items():
        p = Group("pin", [_q(pin)])
        p.set_attr("direction", _q(d["direction"]))
        if d["direction"] == "input":
            if d.get("clock"):
                p.set_attr("clock", _q("true"))
            rise, fall = res.capacitance[pin]
            p.set_attr("capacitance", format_number((rise + fall) / 2))
            p.set_attr("rise_capacitance", format_number(rise))
            p.set_attr("fall_capacitance", format_number(fall))
            p.set_attr("max_transition", format_number(slews[-1]))
        else:
            p.set_attr("function", _q(d["function"]))
            limit = output_limit(res, pin)
            if limit is not None:     # None: no arc to this pin was measured
                p.set_attr("max_capacitance", format_number(limit.load))
            p.set_attr("max_transition", format_number(slews[-1]))
        p.set_attr("related_power_pin", _q("VPWR"))
        p.set_attr("related_ground_pin", _q("VGND"))
        for con in c.constraints:
            key = constraint_key(con)
            if con.pin != pin or key not in res.constraints:
                continue
            t = Group("timing", [])
            t.set_attr("related_pin", _q(con.related_pin))
            t.set_attr("timing_type", _q(con.timing_type))
            for k in ("when", "sdf_cond"):
                if getattr(con, k):
                    t.set_attr(k, _q(getattr(con, k)))
            for table in ("rise_constraint", "fall_constraint"):
                if table in res.constraints[key]:
                    # the table's own axes, where its grid gives them, override the template
                    i1, i2 = c.table_index(con, table)
                    vals = res.constraints[key][table]
                    t.append(Table(np.array(i1), np.array(i2), vals).to_group(table, con.template))
            p.append(t)
        for arc in c.arcs:
            if arc["pin"] != pin or arc_key(arc) not in res.delays:
                continue
            tabs = res.delays[arc_key(arc)]
            t = Group("timing", [])
            t.set_attr("related_pin", _q(arc["related_pin"]))
            t.set_attr("timing_type", _q(arc["timing_type"]))
            t.set_attr("timing_sense", _q(arc["timing_sense"]))
            for k in ("when", "sdf_cond"):
                if arc.get(k):
                    t.set_attr(k, _q(arc[k]))
            i1, i2 = c.grid_index(arc["template"])
            for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if table in tabs:      # a clear arc has the falling tables only
                    t.append(Table(np.array(i1), np.array(i2), tabs[table]).to_group(
                        table, arc["template"]))
            p.append(t)
        g.append(p)
    return g


def deck_timing_line(corner: str, names: list[str] = ()) -> str:
    """The header's constraint-deck sentence, with the timing of each cell of `names`
    that has its own at the corner."""
    from terse.characterize import DECK_TIMING_CELL
    line = _template_timing_line(corner)
    for template, at, cell in sorted(DECK_TIMING_CELL):
        if at == corner and cell in names:
            t = DECK_TIMING_CELL[(template, at, cell)]
            line += (f" {cell} has its own {template} timing: lead {t.lead * 1e9:g}, "
                     f"margin {t.margin * 1e9:g} and settle {t.settle * 1e9:g} ns.")
    return line


def _template_timing_line(corner: str) -> str:
    from terse.characterize import DECK_TIMING, FLOP_TEMPLATE, deck_timing
    times = {k: deck_timing(k, corner) for k in DECK_TIMING}
    flop = times[FLOP_TEMPLATE]
    others = {t.lead for k, t in times.items() if k != FLOP_TEMPLATE}
    shared = {(t.margin, t.settle) for t in times.values()}
    from terse.characterize import DECK_TIMING_AT
    checked = any(at == corner for _, at in DECK_TIMING_AT)
    said = ("doubling any of these moved no checked value at this corner by more than "
            "the bracket (terse deck-timing)." if checked else
            "these are the times tried at tt_n40C_1v40, where doubling them still moved "
            "some values by more than the bracket (terse deck-timing).")
    if len(others) != 1 or len(shared) != 1:
        return ("Constraint decks (lead before the measured edge, margin of the nominal "
                "data edge beyond both ramps, settle time of Q): "
                + ", ".join(f"{k} {t.lead * 1e9:g}, {t.margin * 1e9:g} and "
                            f"{t.settle * 1e9:g} ns" for k, t in sorted(times.items()))
                + "; " + said)
    lead = others.pop()
    return (f"Constraint decks: a flop's levels are set {flop.lead * 1e9:g} ns before the "
            f"measured edge ({lead * 1e9:g} ns in the latch and asynchronous decks), the "
            f"nominal data edge lies {flop.margin * 1e9:g} ns beyond both ramps, and Q settles "
            f"for {flop.settle * 1e9:g} ns; " + said)


HISTORY_WORDS = {
    "clocked": "clocked (a CLK pulse stores the state before the measured edge)",
    "held": "held {age} (that state carried forward {age}, the age of the table's largest "
            "held value in this corner's scan)",
    "idle": "idle (from the DC point, the state held by a .nodeset of the slave's "
            "storage node)",
}


def flop_history_lines(names: list[str], corner: str) -> list[str]:
    """The header lines naming the flop setup and hold tables that keep more than the
    clocked history, one line a list of histories (and held age at the corner): a cell
    by its name where all its setup and hold tables keep that list, a table by the
    cell's name and its own otherwise; none where every table keeps the clocked history
    alone."""
    from terse import cells as descriptions
    from terse.characterize import held_name
    by_list: dict[tuple[str, ...], list[str]] = {}
    for name in names:
        c = descriptions.load(name)
        mine: dict[tuple[str, ...], list[str]] = {}
        tables = [(con, table) for con in c.constraints
                  if con.timing_type in descriptions.FLOP_EDGES for table in con.criteria]
        for con, table in tables:
            hs = con.histories_of(table)
            words = tuple(HISTORY_WORDS[h].format(
                age=held_name(con.held_age_at(table, corner))[len("held "):])
                if h == "held" else HISTORY_WORDS[h] for h in hs)
            mine.setdefault(words, []).append(descriptions.table_key(con, table))
        for words, keys in mine.items():
            if words == (HISTORY_WORDS["clocked"],):
                continue
            by_list.setdefault(words, []).append(
                name if len(keys) == len(tables) else f"{name} ({', '.join(keys)})")
    return [f"Setup and hold of {', '.join(cells)} keep, entry by entry, the largest value "
            f"of {len(words)} histories: " + ", ".join(words) + "."
            for words, cells in sorted(by_list.items())]


def header_comment(corner: kit.Corner, run_id: str, constraint_load: float,
                   cells: list[str], flavour: str = netlist.DEFAULT) -> list[str]:
    return [
        f"Generated by terse characterize (TERSE {__version__}), run {run_id}; do not edit.",
        f"Cells: {', '.join(cells)}. Corner {corner.name}: process {corner.process}, "
        f"{corner.vdd} V, {corner.temp:g} C; models {kit.KIT} libs.tech/combined, section "
        f"{corner.process}; netlist {netlist.DESCRIPTION[netlist.check_flavour(flavour)]}.",
        "Header attributes, templates and driver waveform are read from the kit's "
        f"{kit.LIBRARY} Liberty of this process; every table value is from TERSE's ngspice runs.",
        "Delays: 50 % of input to 50 % of output; transitions: 20-80 % divided by "
        "slew_derate_from_library; inputs are linear ramps as normalized_driver_waveform.",
        f"Constraints: the signed offset of the constrained pin's edge from the related "
        "pin's 50 % point (CLK rising; GATE falling, the closing edge, for a latch), "
        "positive on the safe side (before the edge for setup and recovery, after it for "
        "hold and removal). Where Q toggles (flop setup and hold, recovery) it is the "
        f"offset at which CLK->Q reaches {PUSHOUT_FACTOR} x its nominal value (pushout "
        f"factor {PUSHOUT_FACTOR}); for a latch's setup the delay is D->Q, which the "
        "transparent latch launches from D's edge. Where Q must stand (removal, latch "
        "hold) it is the offset at which Q's peak excursion from its rail reaches "
        f"{GLITCH_SHARE:g} of the supply (glitch criterion). Rising and falling data are "
        "searched apart; searches end on a 0.25 ps bracket.",
        deck_timing_line(corner.name, cells),
        "Recovery and removal keep, entry by entry, the larger value of the cell's two "
        "histories in reset: clocked (a CLK pulse while in reset) and idle (CLK low since "
        "the DC point).",
        *flop_history_lines(cells, corner.name),
        "Arcs without a when (clear) keep, entry by entry, the slowest of the side states "
        "the cell description lists, for delay and transition alike.",
        f"Constraint searches load Q with the grid's first load index, "
        f"{format_number(constraint_load)} pF.",
        "Capacitance: charge over swing with a ramp of the grid's first transition, "
        "other inputs held at 0; capacitance is the mean of rise and fall.",
        "Output max_capacitance: the load at which the largest of the pin's rise and fall "
        "transitions over the grid's input transitions reaches its max_transition, "
        "interpolated in these tables (the grid's last load where none reaches it).",
        "Constraint tables may carry index_1/index_2 of their own (points added where the "
        "between-point check of the grid needed them); they override the template there.",
    ]


def library_group(corner: kit.Corner, header: kit.Header, cell_groups: list[Group],
                  comment: list[str], flavour: str = netlist.DEFAULT) -> Group:
    lib = Group("library", [_q(library_name(corner, flavour))])
    for line in comment:
        lib.append(Comment(f"/* {line} */"))
    lib.append(ComplexAttribute("technology", [_q("cmos")]))
    lib.set_attr("delay_model", _q("table_lookup"))
    for k, v in header.simple.items():
        if k.endswith("_unit"):
            lib.set_attr(k, v)
    for k, v in header.complex.items():
        lib.append(ComplexAttribute(k, list(v)))
    for k, v in header.simple.items():
        if not k.endswith("_unit"):
            lib.set_attr(k, v)
    lib.set_attr("nom_process", format_number(1.0))
    lib.set_attr("nom_temperature", format_number(corner.temp))
    lib.set_attr("nom_voltage", format_number(corner.vdd))
    oc = Group("operating_conditions", [_q(corner.name)])
    oc.set_attr("process", format_number(1.0))
    oc.set_attr("temperature", format_number(corner.temp))
    oc.set_attr("voltage", format_number(corner.vdd))
    lib.append(oc)
    lib.set_attr("default_operating_conditions", _q(corner.name))
    for name, v in (("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)):
        lib.append(ComplexAttribute("voltage_map", [_q(name), format_number(v)]))
    for t in header.templates:
        lib.append(t)
    lib.append(header.driver_waveform)
    for g in cell_groups:
        lib.append(g)
    return lib


def first_line(run_id: str) -> str:
    return (f"/* Generated by terse characterize (TERSE {__version__}), run {run_id}; "
            "do not edit. */")


__all__ = ["CellResult", "cell_group", "library_group", "library_name", "header_comment",
           "first_line", "Attribute"]
