"""Reader for ngspice binary raw files.

A binary raw file, as written by ``write file.raw v(a) v(b)`` after
``set filetype=binary`` in a ``.control`` block, is an ASCII header::

    Title: * rc test
    Date: ...
    Command: ngspice-45, ...
    Plotname: Transient Analysis
    Flags: real
    No. Variables: 3
    No. Points: 5014
    Variables:
    	0	time	time
    	1	v(in)	voltage
    	2	v(out)	voltage
    Binary:

followed by No. Points x No. Variables float64 values, point-major
(all variables of point 0, then all variables of point 1, ...), in the
byte order of the machine that wrote it (little-endian here).

Only one real plot a file is accepted; complex data (AC) is refused.
"""

from __future__ import annotations

import os
from pathlib import Path

import numpy as np

__all__ = ["RawError", "read_raw", "to_float32"]

# The header must end within this many bytes; it is a few hundred bytes
# for a handful of vectors, so this leaves room for thousands of names.
_MAX_HEADER = 1 << 20

_BINARY_MARK = b"Binary:\n"
_VALUES_MARK = b"Values:\n"


class RawError(Exception):
    """A raw file that is missing, truncated, garbled or holds unusable data."""


def _fail(path: Path, what: str) -> RawError:
    return RawError(f"{path}: {what}")


def _parse_header(path: Path, text: str) -> tuple[dict[str, str], list[str]]:
    """Split the ASCII header into its key/value fields and vector names."""
    fields: dict[str, str] = {}
    names: list[str] = []
    lines = text.split("\n")
    i = 0
    while i < len(lines):
        line = lines[i].rstrip("\r")
        i += 1
        if not line.strip():
            continue
        if line.startswith("Variables:"):
            # The variable table runs to the end of the header.
            for row in lines[i:]:
                row = row.strip()
                if not row:
                    continue
                parts = row.split()
                if len(parts) < 3:
                    raise _fail(path, f"garbled header: bad variable line {row!r}")
                try:
                    index = int(parts[0])
                except ValueError:
                    raise _fail(path, f"garbled header: bad variable index in {row!r}") from None
                if index != len(names):
                    raise _fail(
                        path,
                        f"garbled header: variable index {index}, expected {len(names)}",
                    )
                names.append(parts[1].lower())
            break
        key, sep, value = line.partition(":")
        if not sep:
            raise _fail(path, f"garbled header: line without a field name {line!r}")
        fields[key.strip()] = value.strip()
    return fields, names


def _count(path: Path, fields: dict[str, str], key: str) -> int:
    if key not in fields:
        raise _fail(path, f"garbled header: no '{key}' field")
    try:
        n = int(fields[key])
    except ValueError:
        raise _fail(path, f"garbled header: '{key}' is not an integer: {fields[key]!r}") from None
    if n < 0:
        raise _fail(path, f"garbled header: '{key}' is negative: {n}")
    return n


def read_raw(path: str | os.PathLike[str]) -> dict[str, np.ndarray]:
    """Read a one-plot ngspice binary raw file.

    Returns a dict from vector name (lowercase, as ngspice writes it:
    ``'time'``, ``'v(clk)'``, ...) to a float64 array of length
    No. Points, in file order.

    Raises RawError, with the path in the message, for a missing file,
    a garbled header, complex data, more than one plot, zero points,
    fewer or more data bytes than the header announces, and NaN/inf in
    the data.
    """
    path = Path(path)
    try:
        buf = path.read_bytes()
    except FileNotFoundError:
        raise _fail(path, "no such raw file") from None
    except OSError as exc:
        raise _fail(path, f"cannot read raw file: {exc}") from None

    head = buf[:_MAX_HEADER]
    mark = head.find(_BINARY_MARK)
    if mark < 0:
        if head.find(_VALUES_MARK) >= 0:
            raise _fail(path, "ASCII raw file; write it after 'set filetype=binary'")
        if not buf:
            raise _fail(path, "empty raw file")
        raise _fail(path, "garbled header: no 'Binary:' line")
    data_start = mark + len(_BINARY_MARK)
    # The header is ASCII; latin-1 also takes any byte a title may carry.
    text = head[:mark].decode("latin-1")

    fields, names = _parse_header(path, text)
    for key in ("Title", "Plotname", "Flags"):
        if key not in fields:
            raise _fail(path, f"garbled header: no '{key}' field")
    flags = fields["Flags"].lower().split()
    if "complex" in flags:
        raise _fail(path, "complex data (Flags: complex) is not supported")
    if "real" not in flags:
        raise _fail(path, f"garbled header: unknown Flags {fields['Flags']!r}")
    n_vars = _count(path, fields, "No. Variables")
    n_points = _count(path, fields, "No. Points")
    if n_vars == 0:
        raise _fail(path, "no variables in the plot")
    if len(names) != n_vars:
        raise _fail(
            path,
            f"garbled header: No. Variables is {n_vars} but {len(names)} are listed",
        )
    if len(set(names)) != len(names):
        raise _fail(path, "garbled header: repeated vector name")
    if n_points == 0:
        raise _fail(path, "zero points in the plot")

    n_bytes = n_points * n_vars * 8
    have = len(buf) - data_start
    if have < n_bytes:
        raise _fail(
            path,
            f"truncated: {have} data bytes, expected {n_bytes} "
            f"({n_points} points x {n_vars} variables x 8)",
        )
    if have > n_bytes:
        rest = buf[data_start + n_bytes :]
        if rest.lstrip(b"\r\n").startswith(b"Title:"):
            raise _fail(path, "more than one plot in the file")
        raise _fail(path, f"{have - n_bytes} bytes after the data of the plot")

    data = np.frombuffer(buf, dtype="<f8", count=n_points * n_vars, offset=data_start)
    data = data.reshape(n_points, n_vars)
    finite = np.isfinite(data)
    if not finite.all():
        point, var = np.argwhere(~finite)[0]
        raise _fail(
            path,
            f"non-finite value {data[point, var]!r} in {names[var]} at point {point}",
        )
    # Columns are copied out so that each vector is contiguous and owns its data.
    return {name: np.ascontiguousarray(data[:, k]) for k, name in enumerate(names)}


def to_float32(vectors: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """Return a copy of the vectors as float32 (for storage, not measurement).

    float32 keeps about 7 significant digits: time at 10 ns is held to
    about 1e-15 s, voltages at 1.8 V to about 1e-7 V.
    """
    return {name: np.asarray(v, dtype=np.float32) for name, v in vectors.items()}
