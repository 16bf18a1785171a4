"""Result cache (terse.spice.cache) in a temporary $TERSE_CACHE."""

import os

import numpy as np
import pytest

from terse.spice import cache

PARTS = ("* deck\ntran 1p 10n\n", "ngspice-44.2 : Circuit level simulation program",
         "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice", "tt", "ab" * 32)


@pytest.fixture(autouse=True)
def cache_dir(monkeypatch, tmp_path):
    d = tmp_path / "cache"
    monkeypatch.setenv("TERSE_CACHE", str(d))
    return d


def vectors(n=1000, seed=0):
    rng = np.random.default_rng(seed)
    return {"time": np.linspace(0.0, 10e-9, n), "v(q)": rng.uniform(0.0, 1.8, n),
            "i(vd)": rng.normal(0.0, 1e-5, n)}


def files(d):
    return sorted(p.relative_to(d).as_posix() for p in d.rglob("*") if p.is_file())


def test_cache_dir_from_environment(cache_dir):
    assert cache.cache_dir() == cache_dir


def test_put_get_round_trip_float32(cache_dir):
    k = cache.key(*PARTS)
    vec = vectors()
    assert cache.get(k) is None
    cache.put(k, vec)
    got = cache.get(k)
    assert set(got) == set(vec)
    for name, v in vec.items():
        assert got[name].dtype == np.float64
        np.testing.assert_array_equal(got[name], v.astype(np.float32).astype(np.float64))
    assert files(cache_dir) == [f"{k[:2]}/{k}.npz"]


def test_key_is_stable():
    assert cache.key(*PARTS) == cache.key(*PARTS)
    assert len(cache.key(*PARTS)) == 64


@pytest.mark.parametrize("i", range(5))
def test_key_changes_with_each_part(i):
    changed = list(PARTS)
    changed[i] = changed[i] + " "
    assert cache.key(*changed) != cache.key(*PARTS)


def test_key_parts_do_not_run_together():
    a = cache.key("deck", "ngspice", "/m", "tt", "x")
    b = cache.key("deckngspice", "", "/m", "tt", "x")
    assert a != b


def test_damaged_entry_is_dropped(cache_dir):
    k = cache.key(*PARTS)
    cache.put(k, vectors())
    p = cache_dir / k[:2] / f"{k}.npz"
    p.write_bytes(b"not an npz file\n" * 8)
    assert cache.get(k) is None
    assert not p.exists()


def test_truncated_entry_is_dropped(cache_dir):
    k = cache.key(*PARTS)
    cache.put(k, vectors())
    p = cache_dir / k[:2] / f"{k}.npz"
    data = p.read_bytes()
    p.write_bytes(data[: len(data) // 2])
    assert cache.get(k) is None
    assert not p.exists()


def test_entry_with_flipped_byte_is_dropped(cache_dir):
    k = cache.key(*PARTS)
    cache.put(k, vectors())
    p = cache_dir / k[:2] / f"{k}.npz"
    data = bytearray(p.read_bytes())
    data[len(data) // 3] ^= 0xFF       # inside the first vector's data
    p.write_bytes(bytes(data))
    assert cache.get(k) is None
    assert not p.exists()


def test_empty_entry_is_dropped(cache_dir):
    k = cache.key(*PARTS)
    cache.put(k, vectors())
    p = cache_dir / k[:2] / f"{k}.npz"
    p.write_bytes(b"")
    assert cache.get(k) is None
    assert not p.exists()


@pytest.mark.parametrize("error", [OSError("disk full"), KeyboardInterrupt()])
def test_interrupted_write_leaves_no_entry(cache_dir, monkeypatch, error):
    k = cache.key(*PARTS)

    def savez(*args, **kwargs):
        raise error

    monkeypatch.setattr(cache.np, "savez", savez)
    with pytest.raises(type(error)):
        cache.put(k, vectors())
    assert cache.get(k) is None
    assert not list(cache_dir.rglob("*.npz"))
    assert not [p for p in cache_dir.rglob("*") if p.is_file()]


def _entries(cache_dir, n):
    """n entries of equal size; returns their paths in creation order."""
    paths = []
    for j in range(n):
        k = cache.key(*PARTS[:4], f"model {j}")
        cache.put(k, vectors(seed=j))
        paths.append(cache_dir / k[:2] / f"{k}.npz")
    return paths


@pytest.mark.parametrize("order", ["created oldest first", "created newest first"])
def test_evict_removes_oldest_first(cache_dir, order):
    paths = _entries(cache_dir, 4)
    if order == "created newest first":
        paths = paths[::-1]
    # paths[0] is the oldest by mtime, paths[-1] the newest.
    for age, p in enumerate(paths):
        t = 1_700_000_000 + 100 * age
        os.utime(p, (t, t))
    size = paths[0].stat().st_size
    assert all(p.stat().st_size == size for p in paths)
    total = 4 * size
    assert cache.size_bytes() == total

    # at the cap: nothing goes
    assert cache.evict(total / 1e9) == (0, total)
    assert all(p.exists() for p in paths)
    # one byte under the cap: the oldest goes
    assert cache.evict((total - 1) / 1e9) == (1, 3 * size)
    assert [p.exists() for p in paths] == [False, True, True, True]
    # room for one and a half entries: the next two oldest go
    assert cache.evict(1.5 * size / 1e9) == (2, size)
    assert [p.exists() for p in paths] == [False, False, False, True]
    assert cache.size_bytes() == size
    # zero cap: empty
    assert cache.evict(0.0) == (1, 0)
    assert cache.size_bytes() == 0
