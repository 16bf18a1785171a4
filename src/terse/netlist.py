"""Cell subcircuits by netlist flavour: extracted from the kit's layouts, or the kit's plain SPICE.

The extracted subcircuits are the ones `signoff extract` writes (Magic, C only, the
schematic's port order); `make netlists` copies them into src/terse/netlists/ with a
first line that names the command.  The plain ones are read from the kit.
"""

from __future__ import annotations

import re
from importlib import resources
from pathlib import Path

from terse import kit

EXTRACTED = "extracted"
PLAIN = "plain"
FLAVOURS = (EXTRACTED, PLAIN)
DEFAULT = EXTRACTED

DESCRIPTION = {
    EXTRACTED: "extracted (the kit's layouts, Magic, C only: src/terse/netlists/, "
               "made by `make netlists` with signoff extract)",
    PLAIN: "plain (the kit's SPICE subcircuits, no parasitics)",
}


class NetlistError(Exception):
    """An unknown flavour, or an extracted netlist that is missing or not understood."""


def check_flavour(flavour: str) -> str:
    if flavour not in FLAVOURS:
        raise NetlistError(f"unknown netlist flavour {flavour!r}: expected "
                           f"{' or '.join(FLAVOURS)}")
    return flavour


def extracted_path(cell: str) -> Path:
    return Path(str(resources.files("terse.netlists").joinpath(f"{cell}.spice")))


def _extracted(cell: str) -> str:
    path = extracted_path(cell)
    if not path.is_file():
        raise NetlistError(f"unknown cell {cell!r}: no extracted netlist {path}; "
                           "run `make netlists`")
    text = path.read_text()
    found = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if found != [cell]:
        raise NetlistError(f"{path}: expected one subcircuit {cell}, found {found or 'none'}")
    m = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s.*?^\.ends\b.*?$", text,
                  re.M | re.S | re.I)
    if not m:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    return m.group(0)


def subckt(cell: str, flavour: str = DEFAULT) -> str:
    """The subcircuit of `cell` in the given flavour, from .subckt to .ends."""
    if check_flavour(flavour) == PLAIN:
        return kit.subckt(cell)
    return _extracted(cell)


def ports(cell: str, flavour: str = DEFAULT) -> list[str]:
    """Port order of the subcircuit.  An extracted netlist must keep the kit's order."""
    own = subckt(cell, flavour).splitlines()[0].split()[2:]
    if flavour == EXTRACTED and own != kit.subckt_ports(cell):
        raise NetlistError(f"{extracted_path(cell)}: ports {' '.join(own)} are not the "
                           f"kit's order {' '.join(kit.subckt_ports(cell))}")
    return own
