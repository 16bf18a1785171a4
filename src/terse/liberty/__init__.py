"""Liberty syntax tree, parser, writer, NLDM tables and a thin typed view."""

from .ast import (
    Attribute,
    Comment,
    ComplexAttribute,
    Define,
    Group,
    LibertyError,
    numbers,
    quote,
    unquote,
)
from .parse import parse, parse_file
from .tables import Table, format_list, format_number
from .view import Timing, cell, cells, pin, pins, table, templates, timings
from .write import write, write_file

__all__ = [
    "Attribute",
    "Comment",
    "ComplexAttribute",
    "Define",
    "Group",
    "LibertyError",
    "numbers",
    "quote",
    "unquote",
    "parse",
    "parse_file",
    "write",
    "write_file",
    "Table",
    "format_number",
    "format_list",
    "Timing",
    "cells",
    "cell",
    "pins",
    "pin",
    "timings",
    "table",
    "templates",
]
