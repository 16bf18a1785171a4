"""Result cache in $TERSE_CACHE (default $HOME/.cache/terse).

Key: sha256 of the analysis text (the deck, which inlines the subcircuit, with this
analysis's control lines), the ngspice version line, the model file's path, the model
section and the sha256 of the model files.  Value: the probed vectors as float32 .npz.
Entries are written under a temporary name and renamed, so an interrupted run leaves
no partial entry.  A hit skips ngspice; measurements are recomputed from the vectors.
"""

from __future__ import annotations

import hashlib
import os
import tempfile
import zipfile
from pathlib import Path

import numpy as np


def cache_dir() -> Path:
    d = os.environ.get("TERSE_CACHE")
    if d:
        return Path(d)
    home = os.environ.get("HOME") or "/tmp"
    return Path(home) / ".cache" / "terse"


def key(analysis_text: str, ngspice_version: str, model_path: str, section: str,
        model_sha256: str) -> str:
    h = hashlib.sha256()
    for part in (analysis_text, ngspice_version, model_path, section, model_sha256):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def _path(k: str) -> Path:
    return cache_dir() / k[:2] / f"{k}.npz"


def get(k: str) -> dict[str, np.ndarray] | None:
    p = _path(k)
    if not p.is_file():
        return None
    try:
        with np.load(p) as z:
            return {name: z[name].astype(np.float64) for name in z.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile):
        # A damaged entry is dropped and the analysis re-run; it is never used.
        p.unlink(missing_ok=True)
        return None


def put(k: str, vectors: dict[str, np.ndarray]) -> None:
    p = _path(k)
    p.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=p.parent, prefix=".tmp-", suffix=".npz")
    try:
        with os.fdopen(fd, "wb") as f:
            np.savez(f, **{n: np.asarray(v, dtype=np.float32) for n, v in vectors.items()})
        os.replace(tmp, p)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def size_bytes() -> int:
    return sum(p.stat().st_size for p in cache_dir().glob("*/*.npz"))


def evict(max_gb: float) -> tuple[int, int]:
    """Remove the oldest entries until the cache holds at most max_gb. Returns (removed, kept bytes)."""
    entries = sorted(cache_dir().glob("*/*.npz"), key=lambda p: p.stat().st_mtime)
    total = sum(p.stat().st_size for p in entries)
    limit = max_gb * 1e9
    removed = 0
    for p in entries:
        if total <= limit:
            break
        total -= p.stat().st_size
        p.unlink(missing_ok=True)
        removed += 1
    return removed, total
