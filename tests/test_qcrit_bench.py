"""Tests of the critical-charge bench (python/rhbd/qcrit_bench.py): its deck, the parsing of
ngspice's answers, the flip decision, and the pipe protocol with the search against a stand-in
simulator (tests/cases/fake_ngspice.py) whose thresholds are the known answers."""
import math
import re
import sys
from pathlib import Path

import pytest

from rhbd import qcrit, qcrit_bench as qb

FAKE = Path(__file__).parent / "cases" / "fake_ngspice.py"
NODE = {n.name: n for n in qb.NODES}


# ---- the deck

def _eval_i0(line: str, q_fc: float) -> float:
    """I0 of a strike line, its {qfc*1e-15/T} expression evaluated at q_fc."""
    m = re.search(r"EXP\(0 \{qfc\*1e-15/([0-9.e+-]+)\}", line)
    assert m, line
    return q_fc * 1e-15 / float(m.group(1))


def test_strike_amplitude_is_q_over_tau_difference():
    d = qb.deck(NODE["s0"], "h.spice", "n.spice")
    line = next(ln for ln in d.splitlines() if ln.startswith("Is0 "))
    # 70 fC over tau_f - tau_r = 45 ps: 1.5556 mA (a factor of 2 or tau_f alone fails)
    assert _eval_i0(line, 70.0) == pytest.approx(1.5556e-3, rel=1e-4)
    assert "31.1n 5e-12 31.1n 5e-11" in line            # tau_r first, then tau_f


@pytest.mark.parametrize("node, lines", [
    ("qn", ["Is0 vnw xa.qn ", "Is1 vnw xb.q "]),
    ("s0", ["Is0 vnw xa.s0 ", "Is1 xb.s0 0 "]),
    ("s1", ["Is0 xa.s1 0 ", "Is1 vnw xb.s1 "]),
    ("s0s1", ["Is0 vnw xa.s0 ", "Is1 xa.s1 0 ", "Is2 xb.s0 0 ", "Is3 vnw xb.s1 "]),
    ("cell6t", ["Is0 0 xa.qn ", "Is1 0 xb.q "]),
])
def test_strike_polarity_follows_the_stored_value(node, lines):
    # cell a holds 1 (QN, S0 at 0: charge in, from the n-well; S1 at 1: charge out, to VSS),
    # cell b holds 0; the 6T cell's well is VDD, an ideal rail: ground serves
    d = qb.deck(NODE[node], "h.spice", "n.spice")
    strikes = [ln for ln in d.splitlines() if ln.startswith("Is")]
    assert len(strikes) == len(lines)
    for got, want in zip(strikes, lines):
        assert got.startswith(want)


def test_cells_start_in_the_inverse_of_what_is_written():
    d = qb.deck(NODE["s0"], "h.spice", "n.spice")
    ic = [ln for ln in d.splitlines() if ln.startswith(".ic")]
    assert "v(xa.q)=0 v(xa.qn)={vdd} v(xa.s0)={vdd} v(xa.s1)=0" in ic[0]   # a: 0, written 1
    assert "v(xb.q)={vdd} v(xb.qn)=0 v(xb.s0)=0 v(xb.s1)={vdd}" in ic[1]   # b: 1, written 0
    assert '.include "h.spice"' in d and '.include "n.spice"' in d
    assert "Xa bla blna wl vdd vnw 0 cell12t" in d and "Xwb vnw vdd 0 wellbias" in d


def test_wordline_polarity_of_each_cell():
    d12 = qb.deck(NODE["s0"], "h", "n")
    d6 = qb.deck(NODE["cell6t"], "h", "n")
    wl12 = next(ln for ln in d12.splitlines() if ln.startswith("Vwl_in"))
    wl6 = next(ln for ln in d6.splitlines() if ln.startswith("Vwl_in"))
    assert wl12.startswith("Vwl_in wl_in 0 pwl(0n {vdrv} 1n {vdrv} 1.1n 0 11n 0 11.1n {vdrv})")
    assert wl6.startswith("Vwl_in wl_in 0 pwl(0n 0 1n 0 1.1n {vdrv} 11n {vdrv} 11.1n 0)")


def test_write_assist_on_the_12t_wordline_only():
    d12 = qb.deck(NODE["s0"], "h", "n")
    d6 = qb.deck(NODE["cell6t"], "h", "n")
    neg12 = next(ln for ln in d12.splitlines() if ln.startswith("Vwlneg"))
    # below VSS (negative), 0.12 x VDD, after the wordline has fallen, back before it rises
    assert neg12 == "Vwlneg wlneg 0 pwl(0n 0 1.6n 0 1.7n {-0.12*vdd} 11n {-0.12*vdd} 11.1n 0)"
    assert "Vwlneg wlneg 0 0" in d6
    assert "Xbwl wl wl_in vdrv wlneg sg13g2_buf_2" in d12


def test_strike_grid_and_timing():
    g = qb.strike_grid()
    assert g[0] == 0.0 and g[1] == 2.0 and g[-1] == 990.0
    assert all(b > a for a, b in zip(g, g[1:]))
    assert qb.T_STRIKE == pytest.approx(qb.T_WL_OFF + qb.EDGE + 20.0)
    assert qb.T_AFTER - qb.T_STRIKE == pytest.approx(5.0)


def test_negative_charge_fails():
    with pytest.raises(qb.BenchError):
        qb.step_commands(NODE["s0"], -1.0)
    with pytest.raises(qb.BenchError):
        qb.step_commands(NODE["s0"], math.nan)


# ---- parsing ngspice's answer

def _lines(vals: dict) -> list[str]:
    out = ["ngspice 7 -> meas tran x find y at=1n"]
    out += [f"{k}              =  {v:e}" for k, v in vals.items()]
    return out


def _meas6t(a=(0.8, 0.8, 0.8), b=(-0.8, -0.8, -0.8), chk=0.05):
    return {"dqa_pre": a[0], "dqa_aft": a[1], "dqa_end": a[2],
            "dqb_pre": b[0], "dqb_aft": b[1], "dqb_end": b[2], "chk_v": chk}


def test_parse_known_values():
    names = qb.measure_names(NODE["cell6t"])
    got = qb.parse_step(_lines(_meas6t()), names)
    assert got["dqa_pre"] == 0.8 and got["dqb_end"] == -0.8 and got["chk_v"] == 0.05


def test_parse_missing_measure_fails():
    vals = _meas6t()
    del vals["dqb_end"]
    with pytest.raises(qb.BenchError, match="dqb_end"):
        qb.parse_step(_lines(vals), qb.measure_names(NODE["cell6t"]))


@pytest.mark.parametrize("bad", ["dqa_pre = 0.8x", "dqa_pre = nan", "dqa_pre = inf"])
def test_parse_garbled_number_fails(bad):
    lines = _lines(_meas6t())
    lines[1] = bad
    with pytest.raises(qb.BenchError):
        qb.parse_step(lines, qb.measure_names(NODE["cell6t"]))


@pytest.mark.parametrize("msg", ["doAnalyses: TRAN:  Timestep too small",
                                 "Error: no such vector dqa",
                                 " meas tran dqa_pre find dqa at=31.05n failed!",
                                 "Warning : IC on non-existent node - xa.q, ignored"])
def test_parse_error_line_fails(msg):
    lines = _lines(_meas6t()) + [msg]
    with pytest.raises(qb.BenchError):
        qb.parse_step(lines, qb.measure_names(NODE["cell6t"]))


def test_parse_repeated_measure_fails():
    lines = _lines(_meas6t()) + ["dqa_pre = 0.8"]
    with pytest.raises(qb.BenchError, match="twice"):
        qb.parse_step(lines, qb.measure_names(NODE["cell6t"]))


# ---- the flip decision

def test_judge_neither_flips():
    assert qb.judge("cell6t", _meas6t(chk=0.05), 50.0) == (False, False)


def test_judge_each_cell_in_both_orders():
    # a flips at +5 ns, b holds; and the other way round
    assert qb.judge("cell6t", _meas6t(a=(0.8, -0.3, 0.8)), 50.0) == (True, False)
    assert qb.judge("cell6t", _meas6t(b=(-0.8, -0.8, 0.2)), 50.0) == (False, True)


def test_judge_flip_seen_only_at_the_end_counts():
    assert qb.judge("cell6t", _meas6t(a=(0.8, 0.8, -0.1)), 50.0) == (True, False)


def test_judge_zero_difference_counts_as_flipped():
    assert qb.judge("cell6t", _meas6t(a=(0.8, 0.0, 0.8)), 50.0) == (True, False)


def test_judge_s_pair_flip_alone_counts():
    # 12T: Q-QN holds, S1-S0 changes sign (the S-pair race of a strike on S0)
    m = {"dqa_pre": 0.8, "dqa_aft": 0.8, "dqa_end": 0.8,
         "dsa_pre": 1.0, "dsa_aft": -0.9, "dsa_end": -0.9,
         "dqb_pre": -0.8, "dqb_aft": -0.8, "dqb_end": -0.8,
         "dsb_pre": -1.0, "dsb_aft": -1.0, "dsb_end": -1.0, "chk_v": 0.07}
    assert qb.judge("cell12t", m, 70.0) == (True, False)


def test_end_flipped_detail():
    # a flips at +5 ns and is back at the end; b is still flipped at the end
    m = _meas6t(a=(0.8, -0.3, 0.8), b=(-0.8, 0.5, 0.5))
    assert qb.judge("cell6t", m, 50.0) == (True, True)
    assert qb.end_flipped("cell6t", m) == (False, True)
    m = _meas6t(a=(0.8, 0.3, -0.8), b=(-0.8, 0.5, -0.5))
    assert qb.end_flipped("cell6t", m) == (True, False)


def test_judge_unwritten_cell_fails():
    with pytest.raises(qb.BenchError, match="write"):
        qb.judge("cell6t", _meas6t(a=(-0.8, -0.8, -0.8)), 50.0)
    with pytest.raises(qb.BenchError, match="write"):
        qb.judge("cell6t", _meas6t(b=(0.8, 0.8, 0.8)), 50.0)


@pytest.mark.parametrize("chk", [0.1, 0.025, -0.05, 0.0])
def test_judge_wrong_charge_fails(chk):
    # twice, half, the wrong sign, or none of the 50 fC asked for
    with pytest.raises(qb.BenchError, match="probe"):
        qb.judge("cell6t", _meas6t(chk=chk), 50.0)


def test_judge_charge_within_one_percent_passes():
    assert qb.judge("cell6t", _meas6t(chk=0.0504), 50.0) == (False, False)
    assert qb.judge("cell6t", _meas6t(chk=0.0), 0.0) == (False, False)


# ---- the session and the search, against the stand-in simulator

def _session(tmp_path, monkeypatch, **env):
    for k, v in env.items():
        monkeypatch.setenv(k, str(v))
    deck = tmp_path / "d.sp"
    deck.write_text("* unused by the stand-in\n")
    return qb.Session(deck, ngspice=str(FAKE), cwd=tmp_path)


@pytest.fixture(autouse=True)
def _python_first(monkeypatch):
    # the stand-in is a Python script run through its #! line
    monkeypatch.setenv("PATH", str(Path(sys.executable).parent) + ":" + __import__("os").environ["PATH"])


def test_search_known_answer_state0_lower(tmp_path, monkeypatch):
    s = _session(tmp_path, monkeypatch, FAKE_QA=120.0, FAKE_QB=42.3)
    try:
        figs = qb.search(NODE["s0"], s)
    finally:
        s.close()
    assert 42.3 <= figs["s0_fc"] <= 42.3 + qb.TOL_FC
    assert figs["s0_bracketed"] == 1
    assert (figs["s0_flips_state1"], figs["s0_flips_state0"]) == (0, 1)
    assert (figs["s0_end_flipped_state1"], figs["s0_end_flipped_state0"]) == (0, 1)
    assert figs["s0_steps"] <= qb.MAX_STEPS


def test_search_known_answer_state1_lower(tmp_path, monkeypatch):
    s = _session(tmp_path, monkeypatch, FAKE_QA=42.3, FAKE_QB=120.0)
    try:
        figs = qb.search(NODE["s1"], s)
    finally:
        s.close()
    assert 42.3 <= figs["s1_fc"] <= 42.3 + qb.TOL_FC
    assert (figs["s1_flips_state1"], figs["s1_flips_state0"]) == (1, 0)


def test_search_unbracketed_prints_the_bound(tmp_path, monkeypatch):
    s = _session(tmp_path, monkeypatch)
    try:
        figs = qb.search(NODE["qn"], s)
    finally:
        s.close()
    assert (figs["qn_fc"], figs["qn_bracketed"], figs["qn_steps"]) == (qb.HI_FC, 0, 1)


@pytest.mark.parametrize("fault, says", [
    ({"FAKE_CRASH_BELOW": 100.0}, "stopped"),       # the simulator crashes mid-search
    ({"FAKE_ERROR_AT": qb.HI_FC}, "Error"),          # ngspice prints an error line
    ({"FAKE_PROBE": 2.0}, "probe"),                  # the pulse's charge is off
    ({"FAKE_WRONG_STATE": 1}, "write"),              # a cell was not written
])
def test_search_failed_step_fails(tmp_path, monkeypatch, fault, says):
    s = _session(tmp_path, monkeypatch, FAKE_QA=50.0, **fault)
    try:
        with pytest.raises(qcrit.QcritError, match=says):
            qb.search(NODE["s0"], s)
    finally:
        s.close()


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(qb.BenchError):
        qb.Session(tmp_path / "d.sp", ngspice=str(tmp_path / "no_such_ngspice"))


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert qb.main([]) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_main_fails_when_a_node_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FAKE_CRASH_BELOW", "1e9")
    monkeypatch.setattr(qb, "NGSPICE", str(FAKE))
    assert qb.main([]) == 1
    err = capsys.readouterr().err
    assert "error: qn" in err and "error: cell6t" in err
