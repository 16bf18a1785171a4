"""Liberty's Boolean expressions (function, next_state, when) evaluated at given levels.

A constraint's case follows from the cell's logic: the level the state-setting edge
stores, the level the measured edge stores, and whether the case's `when` holds while it
is measured.  The syntax is Liberty's: ! and postfix ' for not, & * and a space for and,
| and + for or, ^ for exclusive or, parentheses, the constants 0 and 1.
"""

from __future__ import annotations

import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(Exception):
    """An expression that does not parse, or names a pin without a level."""


def _tokens(expr: str) -> list[str]:
    out = []
    for m in _TOKEN.finditer(expr.rstrip()):
        name, const, op = m.groups()
        tok = name or const or op
        if op is not None and op not in "!'&*|+^()":
            raise LogicError(f"{expr!r}: unknown character {op!r}")
        out.append(tok)
    return out


def evaluate(expr: str, levels: dict[str, int]) -> int:
    """The level (0 or 1) of expr with each named pin or state at its level in levels."""
    toks = _tokens(expr)
    if not toks:
        raise LogicError("an empty expression")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def operand() -> bool:
        return peek() is not None and (peek() in "!(01" or peek()[0].isalpha()
                                       or peek()[0] == "_")

    def atom() -> int:
        tok = take() if peek() is not None else None
        if tok is None:
            raise LogicError(f"{expr!r}: ends where an operand is due")
        if tok == "!":
            v = 1 - atom()
        elif tok == "(":
            v = either()
            closing = take() if peek() is not None else None
            if closing != ")":
                raise LogicError(f"{expr!r}: a parenthesis is not closed")
        elif tok in ("0", "1"):
            v = int(tok)
        elif tok[0].isalpha() or tok[0] == "_":
            if tok not in levels:
                raise LogicError(f"{expr!r}: no level for {tok}")
            v = int(levels[tok])
            if v not in (0, 1):
                raise LogicError(f"{expr!r}: {tok} is at {levels[tok]!r}, not 0 or 1")
        else:
            raise LogicError(f"{expr!r}: {tok!r} where an operand is due")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def both() -> int:
        v = atom()
        while peek() in ("&", "*") or operand():
            if peek() in ("&", "*"):
                take()
            v &= atom()
        return v

    def exclusive() -> int:
        v = both()
        while peek() == "^":
            take()
            v ^= both()
        return v

    def either() -> int:
        v = exclusive()
        while peek() in ("|", "+"):
            take()
            v |= exclusive()
        return v

    v = either()
    if pos != len(toks):
        raise LogicError(f"{expr!r}: {toks[pos]!r} is left over")
    return v


def names(expr: str) -> set[str]:
    """The pin and state names an expression reads."""
    return {t for t in _tokens(expr) if t[0].isalpha() or t[0] == "_"}
