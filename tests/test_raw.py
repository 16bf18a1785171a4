"""ngspice binary raw reader: one file written by ngspice, plus synthetic ones."""

import shutil
import subprocess

import numpy as np
import pytest

from terse.spice.raw import RawError, read_raw, to_float32

RC_DECK = """\
* rc test
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
tran 1p 5n
write out.raw v(in) v(out)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """Run the RC deck with ngspice -b and return the path of its raw file."""
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    run = tmp_path_factory.mktemp("rc")
    (run / ".spiceinit").write_text("set num_threads=1\n")
    (run / "rc.sp").write_text(RC_DECK)
    proc = subprocess.run(
        [ngspice, "-b", "rc.sp"], cwd=run, capture_output=True, text=True, timeout=120
    )
    assert proc.returncode == 0, proc.stdout + proc.stderr
    raw = run / "out.raw"
    assert raw.is_file(), proc.stdout + proc.stderr
    return raw


def write_raw(path, names, data, *, flags="real", points=None, header_extra=""):
    """Write a binary raw file in ngspice's layout (data: points x variables)."""
    data = np.asarray(data, dtype="<f8")
    n_points = data.shape[0] if points is None else points
    lines = [
        "Title: * synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {n_points}",
    ]
    lines += [header_extra] if header_extra else []
    lines.append("Variables:")
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    lines += [f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(zip(names, kinds))]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + data.tobytes())
    return path


def test_ngspice_rc_file(rc_raw):
    vec = read_raw(rc_raw)
    assert list(vec) == ["time", "v(in)", "v(out)"]
    t, vin, vout = vec["time"], vec["v(in)"], vec["v(out)"]
    assert t.dtype == np.float64 and t.shape == vin.shape == vout.shape
    assert t.size > 100
    assert t[0] == 0.0 and t[-1] == pytest.approx(5e-9)
    assert np.all(np.diff(t) > 0)
    assert np.interp(0.5e-9, t, vin) == pytest.approx(0.0, abs=1e-9)
    assert vin[-1] == pytest.approx(1.0)
    # RC = 1 ns; the 0.1 ns input ramp acts as a step at 1.05 ns to within 1e-3.
    expected = 1.0 - np.exp(-(5e-9 - 1.05e-9) / 1e-9)
    assert vout[-1] == pytest.approx(expected, abs=2e-3)
    f32 = to_float32(vec)
    assert f32["v(out)"].dtype == np.float32
    assert np.allclose(f32["v(out)"], vout, atol=1e-6)


def test_truncated_copy(rc_raw, tmp_path):
    bad = tmp_path / "truncated.raw"
    bad.write_bytes(rc_raw.read_bytes()[:-8])
    with pytest.raises(RawError, match="truncated") as err:
        read_raw(bad)
    assert str(bad) in str(err.value)


def test_garbled_header_copy(rc_raw, tmp_path):
    buf = rc_raw.read_bytes()
    start = buf.index(b"No. Points:")
    end = buf.index(b"\n", start)
    bad = tmp_path / "garbled.raw"
    bad.write_bytes(buf[:start] + b"No. Points: many" + buf[end:])
    with pytest.raises(RawError, match="No. Points") as err:
        read_raw(bad)
    assert str(bad) in str(err.value)
    # A header with a field missing.
    bad2 = tmp_path / "nofields.raw"
    bad2.write_bytes(buf.replace(b"Flags: real\n", b""))
    with pytest.raises(RawError, match="Flags") as err:
        read_raw(bad2)
    assert str(bad2) in str(err.value)


def test_missing_file(tmp_path):
    path = tmp_path / "none.raw"
    with pytest.raises(RawError) as err:
        read_raw(path)
    assert str(path) in str(err.value)


def test_synthetic_round_trip(tmp_path):
    data = np.array([[0.0, 0.0, 1.8], [1e-12, 0.9, 1.7], [2e-12, 1.8, 0.1]])
    path = write_raw(tmp_path / "ok.raw", ["time", "V(CLK)", "v(q)"], data)
    vec = read_raw(path)
    assert list(vec) == ["time", "v(clk)", "v(q)"]
    np.testing.assert_array_equal(vec["v(clk)"], data[:, 1])
    np.testing.assert_array_equal(vec["v(q)"], data[:, 2])


@pytest.mark.parametrize(
    "case, kwargs, match",
    [
        ("zero", dict(data=np.empty((0, 2))), "zero points"),
        ("nan", dict(data=[[0.0, 0.0], [1.0, np.nan]]), "non-finite"),
        ("inf", dict(data=[[0.0, 0.0], [1.0, np.inf]]), "non-finite"),
        ("complex", dict(data=[[0.0, 0.0]], flags="complex"), "complex"),
        ("count", dict(data=[[0.0, 0.0]], points="2x"), "No. Points"),
        ("short", dict(data=[[0.0, 0.0]], points=3), "truncated"),
        ("long", dict(data=[[0.0, 0.0], [1.0, 1.0]], points=1), "after the data"),
    ],
)
def test_synthetic_bad(tmp_path, case, kwargs, match):
    path = write_raw(tmp_path / f"{case}.raw", ["time", "v(a)"], **kwargs)
    with pytest.raises(RawError, match=match) as err:
        read_raw(path)
    assert str(path) in str(err.value)


def test_two_plots_refused(tmp_path):
    one = write_raw(tmp_path / "one.raw", ["time", "v(a)"], [[0.0, 0.0], [1.0, 1.0]])
    two = tmp_path / "two.raw"
    two.write_bytes(one.read_bytes() * 2)
    with pytest.raises(RawError, match="more than one plot") as err:
        read_raw(two)
    assert str(two) in str(err.value)
