"""Tests of the logic bench (python/rhbd/logic_bench.py): its case file, the sense-enable setting,
the result line and the judge, and whole runs in Icarus against a test double of the model
(tests/logic/standin_sram16x16_rn.sv): the fault-free and faulty cases as expected, a controller
that compares nothing, and the planted fault (M4 counting up)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rhbd import logic_bench as lb

STANDIN = Path(__file__).parent / "logic" / "standin_sram16x16_rn.sv"
STANDIN_ARGS = ["+t_access_ns=6"]


# ---- the case file

def test_case_file_reads():
    cases = lb.read_cases(lb.CASES.read_text())
    kinds = {c.fault for c in cases}
    assert {"none", "sa0", "sa1", "tfup", "tfdown", "cfup", "cfdown"} <= kinds
    c = next(c for c in cases if c.name == "coupling_down_hi")
    assert (c.word, c.bit, c.agg, c.expect_addr) == (6, 11, 14, 6)
    assert c.plusargs() == ["+fault=cfdown", "+fault_word=6", "+fault_bit=11", "+fault_agg=14",
                            "+expect_fail=1", "+expect_addr=6"]
    free = next(c for c in cases if c.fault == "none")
    assert free.plusargs() == ["+fault=none", "+expect_fail=0"]


GOOD = "ok none - - - -\nsa sa0 5 3 - 5\n"


@pytest.mark.parametrize("bad", [
    GOOD + "x sa1 5 3 5\n",              # five fields
    GOOD + "x stuck 5 3 - 5\n",          # unknown fault
    GOOD + "x sa1 16 3 - 16\n",          # word out of range
    GOOD + "x sa1 5 three - 5\n",        # garbled number
    GOOD + "x sa1 5 3 - -\n",            # a fault with no expected word
    GOOD + "x cfup 5 3 - 5\n",           # coupling without aggressor
    GOOD + "x cfup 5 3 5 5\n",           # aggressor is the victim
    GOOD + "x sa1 5 3 7 5\n",            # aggressor of a stuck-at
    GOOD + "sa sa1 6 3 - 6\n",           # a name twice
    "ok none 1 - - -\nsa sa0 5 3 - 5\n",  # fault-free with a word
    "sa sa0 5 3 - 5\n",                  # no fault-free case
    "ok none - - - -\n",                 # no fault
    "",                                  # empty
])
def test_garbled_case_file_fails(bad):
    with pytest.raises(lb.BenchError):
        lb.read_cases(bad)


# ---- the sense-enable setting

def _ses(ties):
    return "\n".join(f"X{i} SES{i} VDD VSS sg13g2_{t}" for i, t in ties) + "\n"


def test_ses_setting_known_answers():
    text = lb.SES.read_text()
    stated = int(re.search(r"^\* SES = (\d+)", text, re.M).group(1))
    assert lb.ses_setting(text) == stated                # the product's setting, as its header states it
    assert lb.ses_setting(_ses([(0, "tiehi"), (1, "tielo"), (2, "tielo"), (3, "tielo")])) == 1
    assert lb.ses_setting(_ses([(0, "tielo"), (1, "tiehi"), (2, "tielo"), (3, "tielo")])) == 2
    assert lb.ses_setting(_ses([(0, "tielo"), (1, "tielo"), (2, "tielo"), (3, "tiehi")])) == 8


@pytest.mark.parametrize("bad", [
    _ses([(0, "tiehi"), (1, "tiehi"), (3, "tielo")]),                       # SES2 missing
    _ses([(0, "tiehi"), (1, "tiehi"), (2, "tielo"), (3, "tielo"), (1, "tielo")]),  # SES1 twice
    "",
])
def test_ses_setting_garbled_fails(bad):
    with pytest.raises(lb.BenchError):
        lb.ses_setting(bad)


# ---- the result line and the judge

LINE = "RESULT done=1 fail=1 fail_addr=6 ops=480 seq_errors=0 cycles=483 verdict=PASS"


def test_result_parses():
    r = lb.parse_result("noise\n" + LINE + "\n$finish called\n")
    assert r == lb.Result(1, 1, 6, 480, 0, 483, "PASS")


@pytest.mark.parametrize("bad", ["", "noise\n", LINE + "\n" + LINE,
                                 LINE.replace("fail_addr=6", "fail_addr=x"),
                                 LINE.replace("verdict=PASS", "verdict=MAYBE")])
def test_result_missing_or_garbled_fails(bad):
    with pytest.raises(lb.BenchError):
        lb.parse_result(bad)


FAULT = lb.Case("c", "cfdown", 6, 11, 14, 6)
FREE = lb.Case("f", "none", None, None, None, None)


def test_judge():
    assert lb.judge(FAULT, lb.Result(1, 1, 6, 480, 0, 483, "PASS"))
    assert not lb.judge(FAULT, lb.Result(1, 1, 14, 480, 0, 483, "FAIL"))   # aggressor reported
    assert not lb.judge(FAULT, lb.Result(1, 0, 0, 480, 0, 483, "FAIL"))    # missed
    assert not lb.judge(FAULT, lb.Result(0, 1, 6, 480, 0, 2000, "FAIL"))   # never done
    assert not lb.judge(FAULT, lb.Result(1, 1, 6, 480, 96, 483, "FAIL"))   # out of March C-
    assert not lb.judge(FAULT, lb.Result(1, 1, 6, 240, 0, 483, "FAIL"))    # half the operations
    assert lb.judge(FREE, lb.Result(1, 0, 0, 480, 0, 483, "PASS"))
    assert not lb.judge(FREE, lb.Result(1, 1, 0, 480, 0, 483, "FAIL"))     # a false fail


def test_judge_contradicting_verdict_fails():
    with pytest.raises(lb.BenchError):
        lb.judge(FAULT, lb.Result(1, 1, 5, 480, 0, 483, "PASS"))
    with pytest.raises(lb.BenchError):
        lb.judge(FREE, lb.Result(1, 0, 0, 480, 0, 483, "FAIL"))


# ---- whole runs in Icarus

def _cases():
    return lb.read_cases(lb.CASES.read_text())


def test_controller_passes_every_case(tmp_path):
    assert lb.run(STANDIN, STANDIN_ARGS, _cases(), 3, tmp_path) == 0


def test_controller_that_never_fails_misses_every_fault(tmp_path):
    rtl = tmp_path / "blind.sv"
    text = lb.RTL.read_text()
    assert "if (rd0 && (Q !== exp0) && !fail) begin" in text
    rtl.write_text(text.replace("if (rd0 && (Q !== exp0) && !fail) begin",
                                "if (1'b0) begin"))
    cases = _cases()
    n_faults = sum(c.fault != "none" for c in cases)
    assert lb.run(STANDIN, STANDIN_ARGS, cases, 3, tmp_path, rtl=rtl) == n_faults


def test_planted_fault_fails_every_case(tmp_path):
    root = tmp_path / "copy"
    (root / "rtl").mkdir(parents=True)
    shutil.copy(lb.RTL, root / "rtl")
    patch = lb.ROOT / "tests" / "faults" / "march_m4_up.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=root, check=True)
    cases = _cases()
    assert lb.run(STANDIN, STANDIN_ARGS, cases, 3, tmp_path,
                  rtl=root / "rtl" / "march_cminus.sv") == len(cases)


def test_missing_model_parameter_fails(tmp_path):
    with pytest.raises(lb.BenchError):
        lb.run(STANDIN, [], _cases(), 3, tmp_path)


def test_missing_model_fails(tmp_path):
    with pytest.raises(lb.BenchError):
        lb.run(tmp_path / "none.sv", STANDIN_ARGS, _cases(), 3, tmp_path)
