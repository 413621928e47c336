"""Tests of scripts/sim_report.py (the plain figures that end `make sim`): a known log gives its
figures and corner; a missing, repeated or garbled figure, a missing log or a garbled corner
name fails."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import sim_report as sr  # noqa: E402

LOG = """ngspice noise
t_access_ns = 1.274
i_w_ua = 79.5
i_r_ua = 47.25
i_avg_ua = 63.375
errors = 0
"""


def test_known_log():
    out = sr.report(LOG, "tt_1v20_27c")
    assert out.splitlines()[0] == "make sim: benches/sim.sp at tt_1v20_27c (tt, 1.20 V, 27 C)"
    assert "read access, WLN15 (50 %) to Q15 (50 %), row 15 column 15: 1.274 ns" in out
    assert "write cycle (VDDA + VDD): 79.500 uA" in out
    assert "read cycle (VDDA + VDD): 47.250 uA" in out
    assert "mean of the write and read cycles: 63.375 uA" in out
    assert out.endswith("errors (16 outputs and 16 cells of word 15): 0")


def test_cold_corner_name():
    assert sr.corner_words("ss_1v08_m40c") == "ss_1v08_m40c (ss, 1.08 V, -40 C)"


@pytest.mark.parametrize("log, message", [
    (LOG.replace("i_r_ua = 47.25\n", ""), "i_r_ua: 0 lines"),
    (LOG + "errors = 3\n", "errors: 2 lines"),
    (LOG.replace("1.274", "nan"), "not finite"),
    (LOG.replace("= 0\n", "= x\n"), "not a number"),
    ("", "t_access_ns: 0 lines"),
])
def test_garbled_log_fails(log, message):
    with pytest.raises(sr.ReportError, match=message):
        sr.report(log, "tt_1v20_27c")


def test_garbled_corner_fails():
    with pytest.raises(sr.ReportError, match="corner name"):
        sr.report(LOG, "nokit")


def test_missing_log_exits_1(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sim_report.py"),
                        str(tmp_path / "none.log"), "tt_1v20_27c"], capture_output=True, text=True)
    assert r.returncode == 1 and "sim_report:" in r.stderr and r.stdout == ""
