"""Liberty parser: one master regex tokenizer and a descent parser.

Grammar (every statement ends with ``;`` except groups, as in the
sky130 kit files)::

    file       : comment* group comment*          (the group is 'library')
    group      : NAME '(' [value {',' value}] ')' '{' statement* '}'
    statement  : NAME ':' value ';'               simple attribute
               | NAME '(' [value {',' value}] ')' ';'   complex attribute / define
               | group
    value      : "quoted string" | bare word or number (0.01, top, din0[31:0])

The descent keeps the open groups on an explicit stack instead of recursing.
A backslash at the end of a line continues the line.  Comments ``/* */`` and
``//`` become :class:`Comment` items of the enclosing group, placed before the
statement they sit in or precede; comments before the library group go first
in it, comments after its closing brace go last.

The parser also checks what a table reader needs: every ``index_1`` ..
``index_4`` and ``values`` string is a list of numbers, and when a group holds
both ``index_1`` and ``values`` the rows match the indices (index_1 alone: one
row of len(index_1); else len(index_1) rows of len(index_2) * len(index_3) *
len(index_4), the missing ones counting 1).

Errors raise :class:`LibertyError` with ``file:line:col:``; the position is
found only then, by tokenizing again up to the failing token.  Unbalanced
braces are located by two rules: a group opened inside an open group of the
same name means a missing ``}`` before it; failing that, the first ``}`` whose
indentation differs from the line that opened its group.
"""

from __future__ import annotations

import gzip
import re
from bisect import bisect_right
from pathlib import Path

from .ast import (
    NUMBER_LIST,
    STRING,
    WORD,
    Attribute,
    Comment,
    ComplexAttribute,
    Define,
    Group,
    LibertyError,
)

__all__ = ["parse", "parse_file"]

_TOKEN = re.compile(
    rf"""
    \s*(?:\\[ \t]*\r?\n\s*)*     # blanks and line continuations
    (
      [{{}}():;,]                 # punctuation
    | {WORD}
    | {STRING}
    | /\*.*?\*/                 # block comment
    | //[^\r\n]*                # line comment
    | \S                        # anything else: an error
    )""",
    re.X | re.S,
)

# First characters that cannot start a name; a value may also start with '"'.
_BAD_NAME = frozenset('(){}:;,\\/"') | frozenset(map(chr, range(32)))
_BAD_VALUE = _BAD_NAME - {'"'}
_EOF = "\x00\x00"  # end sentinel; a real token of this text cannot occur
_TABLE_ATTRS = frozenset(("index_1", "index_2", "index_3", "index_4", "values"))
_PLAIN_LIST = re.compile(  # NUMBER_LIST without backslash-newline, for speed
    r"[ \t]*{0}[ \t]*(?:,[ \t]*{0}[ \t]*)*".format(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
)
_NUMBER = re.compile(r"\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\s*")


def parse(text: str, filename: str = "<string>") -> Group:
    """Parse Liberty text and return the top ``library`` group."""
    toks = _TOKEN.findall(text)
    ckeys: list[int] = []
    ctexts: list[str] = []
    if "/" in text:
        raw = [k for k, t in enumerate(toks) if t[0] == "/" and len(t) > 1]
        if raw:
            for j, k in enumerate(raw):
                ckeys.append(k - j)  # index of the next non-comment token
                ctexts.append(toks[k])
            if len(raw) < 64:
                for k in reversed(raw):
                    del toks[k]
            else:
                drop = set(raw)
                toks = [t for k, t in enumerate(toks) if k not in drop]
    return _Parser(text, filename, toks, ckeys, ctexts).run()


def parse_file(path) -> Group:
    """Parse a Liberty file; a name ending in ``.gz`` is read through gzip."""
    path = Path(path)
    data = path.read_bytes()
    if path.suffix == ".gz":
        data = gzip.decompress(data)
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as exc:
        line = data.count(b"\n", 0, exc.start) + 1
        col = exc.start - (data.rfind(b"\n", 0, exc.start) + 1) + 1
        raise LibertyError(f"{path}:{line}:{col}: not UTF-8 text") from None
    return parse(text, str(path))


class _Parser:
    def __init__(self, text, filename, toks, ckeys, ctexts):
        self.text = text
        self.filename = filename
        self.n = len(toks)
        toks.append(_EOF)
        toks.append(_EOF)
        toks.append(_EOF)
        self.toks = toks
        self.ckeys = ckeys
        self.ctexts = ctexts

    # -- positions, only computed for errors ---------------------------------

    def _offset(self, k: int, after: bool = False) -> int:
        """Character offset of the start (or end) of stream token ``k``."""
        if k >= self.n:
            return len(self.text.rstrip())
        raw = k + bisect_right(self.ckeys, k)
        for r, m in enumerate(_TOKEN.finditer(self.text)):
            if r == raw:
                return m.end(1) if after else m.start(1)
        raise AssertionError("token index out of range")

    def _where(self, pos: int) -> str:
        text = self.text
        line = text.count("\n", 0, pos) + 1
        col = pos - (text.rfind("\n", 0, pos) + 1) + 1
        return f"{self.filename}:{line}:{col}"

    def _line(self, k: int) -> int:
        return self.text.count("\n", 0, self._offset(k)) + 1

    def _is_bad(self, k: int) -> bool:
        """Token k is a character no token starts with (the `\\S` catch-all)."""
        if k >= self.n:
            return False
        tok = self.toks[k]
        return len(tok) == 1 and (tok in '"/\\' or tok < " ")

    def _fail(self, k: int, msg: str, after: bool = False, offset: int = 0):
        if after and self._is_bad(k + 1):
            k, after = k + 1, False  # the token that broke the statement says more
        pos = self._offset(k, after) + offset
        if not after and k < self.n:
            tok = self.toks[k]
            nxt = self.text[pos + 1 : pos + 2]
            if tok == '"':
                msg = "unterminated string (a string ends on its line unless continued by a backslash)"
            elif tok == "/" and nxt == "*":
                msg = "unterminated comment"
            elif tok == "\\":
                msg = "backslash not at the end of a line"
            elif self._is_bad(k):
                msg = f"unexpected character {tok!r}"
        elif k >= self.n and not msg.startswith("end of file"):
            msg = f"end of file: {msg}"
        raise LibertyError(f"{self._where(pos)}: {msg}")

    def _brace_hint(self):
        """First '}' whose indentation differs from the line that opened its group.

        Used only after the braces failed to balance, to point at the line
        where a '}' is missing or one too many.  Returns (token, message) or None.
        """
        text = self.text
        toks = self.toks
        ckeys = set(k + j for j, k in enumerate(self.ckeys))  # raw indices of comments
        starts = []
        for r, m in enumerate(_TOKEN.finditer(text)):
            if r not in ckeys:
                starts.append(m.start(1))

        def indent(pos):
            begin = text.rfind("\n", 0, pos) + 1
            line = text[begin:pos].expandtabs(8)
            return len(line) - len(line.lstrip(" ")), line.strip() == ""

        opened = []  # (indentation, token index of the group name)
        for k in range(self.n):
            t = toks[k]
            if t == "{":
                j = k - 2
                while j > 0 and toks[j] != "(":
                    j -= 1
                opened.append((indent(starts[k])[0], max(j - 1, 0)))
            elif t == "}":
                col, first = indent(starts[k])
                if not opened:
                    return k, "'}' with no open group"
                want, name_k = opened.pop()
                if first and col != want:
                    line = self._line(name_k)
                    return k, (
                        f"unbalanced braces: this '}}' (indent {col}) closes the "
                        f"'{toks[name_k]}' group opened at line {line} (indent {want})"
                    )
        return None

    # -- checks of table data ---------------------------------------------------

    def _table_attr(self, name, vals, i, tinfo):
        counts = []
        for k, v in enumerate(vals):
            tok = i + 2 + 2 * k
            if v[0] != '"':
                self._fail(tok, f"{name}: expected a quoted list of numbers")
            if not _PLAIN_LIST.fullmatch(v, 1, len(v) - 1) and not NUMBER_LIST.fullmatch(
                v, 1, len(v) - 1
            ):
                at = 1
                for item in v[1:-1].split(","):
                    if not _NUMBER.fullmatch(item):
                        lead = len(item) - len(item.lstrip())
                        self._fail(tok, f"bad number {item.strip()!r} in {name}", offset=at + lead)
                    at += len(item) + 1
                self._fail(tok, f"bad number list in {name}", offset=1)
            counts.append(v.count(",") + 1)
        if tinfo is None:
            tinfo = {}
        elif name in tinfo:
            self._fail(i, f"second {name} in this group")
        tinfo[name] = (counts, i)
        return tinfo

    def _check_table(self, tinfo):
        values = tinfo.get("values")
        if values is None or "index_1" not in tinfo:
            return
        sizes = []
        for name in ("index_1", "index_2", "index_3", "index_4"):
            if name in tinfo:
                counts, k = tinfo[name]
                if len(counts) != 1:
                    self._fail(k, f"{name} must be one quoted list of numbers")
                if len(sizes) != int(name[-1]) - 1:
                    self._fail(k, f"{name} without index_{len(sizes) + 1}")
                sizes.append(counts[0])
        rows, vk = values
        if len(sizes) == 1:
            if len(rows) != 1:
                self._fail(vk, f"values has {len(rows)} rows; a table on index_1 alone has one row")
            if rows[0] != sizes[0]:
                self._fail(vk + 2, f"values has {rows[0]} numbers; index_1 has {sizes[0]}")
            return
        if len(rows) != sizes[0]:
            self._fail(vk, f"values has {len(rows)} rows; index_1 has {sizes[0]}")
        width = 1
        for size in sizes[1:]:
            width *= size
        for r, count in enumerate(rows):
            if count != width:
                what = " and ".join(f"index_{d + 2} has {size}" for d, size in enumerate(sizes[1:]))
                self._fail(vk + 2 + 2 * r, f"values row {r + 1} has {count} numbers; {what}")

    # -- the parser ---------------------------------------------------------------

    def run(self) -> Group:
        toks = self.toks
        n = self.n
        fail = self._fail
        bad_name = _BAD_NAME
        bad_value = _BAD_VALUE
        table_attrs = _TABLE_ATTRS
        ckeys = self.ckeys
        ctexts = self.ctexts
        nc = len(ckeys)
        ci = 0

        top = None
        cur = None  # open group
        tinfo = None  # table attributes seen in the open group
        start = 0  # token index where the open group starts
        stack = []  # (group, tinfo, start) of enclosing groups
        names = []  # names of the open groups
        i = 0
        while True:
            t = toks[i]
            if t == "}":
                if cur is None:
                    fail(i, "'}' without an open group")
                while ci < nc and ckeys[ci] <= i:
                    cur.items.append(Comment(ctexts[ci]))
                    ci += 1
                if tinfo is not None:
                    self._check_table(tinfo)
                cur, tinfo, start = stack.pop()
                names.pop()
                i += 1
                if cur is None:
                    if i < n:
                        hint = self._brace_hint()
                        if hint:
                            fail(*hint)
                        fail(
                            i,
                            f"expected end of file after the '{top.name}' group, "
                            f"which closed at line {self._line(i - 1)}",
                        )
                    break
                continue
            if t == _EOF:
                if cur is None:
                    fail(i, "end of file: no library group")
                hint = self._brace_hint()
                if hint:
                    fail(*hint)
                fail(
                    i,
                    f"end of file inside the '{cur.name}' group opened at line "
                    f"{self._line(start)}: missing '}}'",
                )
            if t[0] in bad_name:
                fail(i, f"expected an attribute or group name, found {t!r}")
            t1 = toks[i + 1]
            if t1 == ":":
                v = toks[i + 2]
                c = v[0]
                if c in bad_value or (c == '"' and len(v) == 1):
                    fail(i + 2, f"expected a value after '{t} :'")
                if toks[i + 3] != ";":
                    fail(i + 2, f"expected ';' after '{t} : {v}'", after=True)
                node = Attribute(t, v)
                end = i + 4
            elif t1 == "(":
                j = i + 2
                v = toks[j]
                vals = []
                if v != ")":
                    while True:
                        c = v[0]
                        if c in bad_value or (c == '"' and len(v) == 1):
                            fail(j, f"expected a value in '{t}(...)'")
                        vals.append(v)
                        v = toks[j + 1]
                        if v == ",":
                            j += 2
                            v = toks[j]
                        elif v == ")":
                            j += 1
                            break
                        else:
                            fail(j, f"expected ',' or ')' in '{t}(...)'", after=True)
                v = toks[j + 1]
                if v == ";":
                    end = j + 2
                    if t in table_attrs:
                        tinfo = self._table_attr(t, vals, i, tinfo)
                    if t == "define":
                        if len(vals) != 3:
                            fail(i, f"define takes 3 arguments, found {len(vals)}")
                        node = Define(vals)
                    else:
                        node = ComplexAttribute(t, vals)
                elif v == "{":
                    end = j + 2
                    group = Group(t, vals, [])
                    if cur is None:
                        if t != "library":
                            fail(i, f"expected a 'library' group, found '{t}'")
                        top = group
                        while ci < nc and ckeys[ci] < end:
                            group.items.append(Comment(ctexts[ci]))
                            ci += 1
                    else:
                        if t in names:
                            k = len(names) - 1 - names[::-1].index(t)
                            opened = stack[k + 1][2] if k + 1 < len(stack) else start
                            fail(
                                i,
                                f"'{t}' group inside the '{t}' group opened at line "
                                f"{self._line(opened)}: missing '}}' before this line?",
                            )
                        while ci < nc and ckeys[ci] < end:
                            cur.items.append(Comment(ctexts[ci]))
                            ci += 1
                        cur.items.append(group)
                    stack.append((cur, tinfo, start))
                    names.append(t)
                    cur = group
                    tinfo = None
                    start = i
                    i = end
                    continue
                else:
                    fail(j, f"expected ';' or '{{' after '{t}(...)'", after=True)
            else:
                fail(i, f"expected ':' or '(' after '{t}'", after=True)
            if cur is None:
                fail(i, f"expected a 'library' group, found '{t}'")
            while ci < nc and ckeys[ci] < end:
                cur.items.append(Comment(ctexts[ci]))
                ci += 1
            cur.items.append(node)
            i = end

        while ci < nc:
            top.items.append(Comment(ctexts[ci]))
            ci += 1
        return top
