"""The pending list's reader and its accuracy rule."""

import pytest

from terse import pending


def write(tmp_path, text):
    p = tmp_path / "pending"
    p.write_text(text)
    return p


def test_rows_and_comments(tmp_path):
    p = write(tmp_path, "# head\n\nhd_seq:liberty:tt_100C_1v80/present  corner not built yet\n"
                        "terse:cell:sky130_fd_sc_hd__dlxtp_1  the latch is not built yet\n")
    rows = pending.read(p)
    assert [r.key for r in rows] == ["hd_seq:liberty:tt_100C_1v80/present",
                                     "terse:cell:sky130_fd_sc_hd__dlxtp_1"]
    assert rows[1].reason == "the latch is not built yet"
    assert pending.main([str(p)]) == 0


@pytest.mark.parametrize("key", ["hd_seq:reference", "hd_seq:reference:tt_025C_1v80",
                                 "hd_seq:arcs:sky130_fd_sc_hd__dfxtp_1/x", "terse:unseen",
                                 "terse:paths:dfxtp_1"])
def test_accuracy_rows_fail(tmp_path, key):
    p = write(tmp_path, f"{key}  missed by 3 %\n")
    assert [r.key for r in pending.accuracy_rows(pending.read(p))] == [key]
    assert pending.main([str(p)]) == 1


@pytest.mark.parametrize("key", ["hd_seq:liberty:sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80/present",
                                 "hd_seq:goals:kit_median_error_tt_100C_1v80_constraints_pct",
                                 "terse:fault:temperature_slope", "hd_seq:faults"])
def test_other_rows_pass(tmp_path, key):
    p = write(tmp_path, f"{key}  not built yet\n")
    assert pending.accuracy_rows(pending.read(p)) == []


@pytest.mark.parametrize("text", ["hd_seq:liberty\n", "no-colon-key  reason\n",
                                  "hd_seq:a:b:c:d  too deep\n"])
def test_garbled_rows_fail(tmp_path, text):
    p = write(tmp_path, text)
    with pytest.raises(pending.PendingError):
        pending.read(p)
    assert pending.main([str(p)]) == 1


def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "none")]) == 1


def test_find_row(tmp_path):
    p = write(tmp_path, "terse:miss:a_case  2 ps short\nterse:cell:x  not built yet\n")
    assert pending.find(p, "terse:miss:a_case").reason == "2 ps short"
    assert pending.find(p, "terse:miss:other") is None


def test_find_key_listed_twice_fails(tmp_path):
    p = write(tmp_path, "terse:miss:a_case  one\nterse:miss:a_case  two\n")
    with pytest.raises(pending.PendingError, match="listed 2 times"):
        pending.find(p, "terse:miss:a_case")


def test_find_in_missing_file_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.find(tmp_path / "none", "terse:miss:a_case")
