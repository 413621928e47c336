"""Tests of the reset test (python/rhbd/reset_bench.py): its result line, and whole runs in Icarus
on the RTL (no unknown output) and on a copy whose fail_addr register has no reset value (its
four bits unknown)."""
import pytest

from rhbd import reset_bench as rb


def test_result_parses():
    out = "UNKNOWN fail_addr[1] at 30000\nUNKNOWN WE at 30000\nRESULT unknown_outputs=2 checks=10\n"
    assert rb.parse_result(out) == (2, ["fail_addr[1]", "WE"])
    assert rb.parse_result("RESULT unknown_outputs=0 checks=10\n") == (0, [])


@pytest.mark.parametrize("bad", [
    "",                                                              # no result
    "RESULT unknown_outputs=0 checks=9\n",                           # a check short
    "UNKNOWN WE at 30000\nRESULT unknown_outputs=0 checks=10\n",     # listed but not counted
    "RESULT unknown_outputs=1 checks=10\n",                          # counted but not listed
    "RESULT unknown_outputs=x checks=10\n",                          # garbled
    "RESULT unknown_outputs=0 checks=10\n" * 2,                      # twice
])
def test_result_missing_or_garbled_fails(bad):
    with pytest.raises(rb.ResetError):
        rb.parse_result(bad)


def test_rtl_has_no_unknown_output(tmp_path):
    assert rb.run_bench([rb.RTL, rb.BENCH], tmp_path, "rtl") == (0, [])


def test_register_without_reset_is_counted(tmp_path):
    text = rb.RTL.read_text()
    line = "busy <= 1'b0; done <= 1'b0; fail <= 1'b0; fail_addr <= '0;"
    assert line in text
    rtl = tmp_path / "noreset.sv"
    rtl.write_text(text.replace(line, "busy <= 1'b0; done <= 1'b0; fail <= 1'b0;"))
    n, names = rb.run_bench([rtl, rb.BENCH], tmp_path, "rtl")
    assert n == 4
    assert sorted(names) == [f"fail_addr[{i}]" for i in range(4)]


def test_missing_source_fails(tmp_path):
    with pytest.raises(rb.ResetError):
        rb.run_bench([tmp_path / "none.v", rb.BENCH], tmp_path, "netlist")
