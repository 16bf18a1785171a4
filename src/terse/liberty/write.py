"""Liberty writer: canonical layout of a syntax tree.

Layout: 4-space indent per group level, ``name (args) {`` ... ``}``,
``name : value ;``, ``name(v1, v2);``, and a ``values`` with several rows as
one row per line joined by backslash-newline::

    values("0.1, 0.2", \\
        "0.3, 0.4");

Values are written as the text held in the tree, so
``parse(write(parse(x))) == parse(x)``.  A ``//`` comment is written as
``/* ... */``: OpenSTA's Liberty reader takes block comments only.
"""

from __future__ import annotations

from pathlib import Path

from .ast import Attribute, Comment, ComplexAttribute, Define, Group, LibertyError

__all__ = ["write", "write_file"]

_INDENT = "    "


def write(group: Group) -> str:
    """Liberty text of ``group`` and everything in it."""
    out: list[str] = []
    _write_group(group, "", out)
    out.append("")
    return "\n".join(out)


def write_file(group: Group, path) -> Path:
    """Write ``group`` to ``path``; return the path."""
    path = Path(path)
    path.write_text(write(group), encoding="utf-8")
    return path


def _write_group(group: Group, indent: str, out: list[str]) -> None:
    out.append(f"{indent}{group.name} ({', '.join(group.args)}) {{")
    inner = indent + _INDENT
    rows = ", \\\n" + inner + _INDENT
    for item in group.items:
        kind = type(item)
        if kind is Attribute:
            out.append(f"{inner}{item.name} : {item.value} ;")
        elif kind is ComplexAttribute or kind is Define:
            sep = rows if item.name == "values" else ", "
            out.append(f"{inner}{item.name}({sep.join(item.values)});")
        elif kind is Group:
            _write_group(item, inner, out)
        elif kind is Comment:
            out.append(inner + _block_comment(item.text))
        else:
            raise LibertyError(f"cannot write {item!r} in group {group.name}")
    out.append(f"{indent}}}")


def _block_comment(text: str) -> str:
    if text.startswith("//"):
        return "/* " + text[2:].strip().replace("*/", "* /") + " */"
    return text
