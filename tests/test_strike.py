"""Tests of the strike pulse helper and the flip judge (python/rhbd/strike.py)."""

from __future__ import annotations

import math
import re
import subprocess

import numpy as np
import pytest

from rhbd import strike

FC = 1e-15


def test_i0_for_70_fc():
    # 70 fC / (50 ps - 5 ps) = 1.5556 mA
    assert strike.peak_factor(70 * FC) == pytest.approx(1.5556e-3, rel=1e-4)
    assert strike.peak_factor(50 * FC) == pytest.approx(50e-15 / 45e-12, rel=1e-12)


def test_charge_by_integration_matches():
    assert strike.check_charge(70 * FC) == pytest.approx(70 * FC, rel=1e-4)
    # the formula itself, summed on a dense grid without the helper's integrator
    t = np.linspace(0, 2e-9, 400001)
    i = strike.current(t, 70 * FC)
    assert float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))) == pytest.approx(70 * FC, rel=1e-3)
    # peak of the double exponential: at t = ln(tau_f/tau_r) tau_r tau_f / (tau_f - tau_r)
    tp = math.log(10) * 5e-12 * 50e-12 / 45e-12
    assert float(strike.current(tp, 70 * FC)) == pytest.approx(1.5556e-3 * (10 ** -0.1111 - 10 ** -1.1111),
                                                               rel=1e-3)
    assert float(strike.current(-1e-12, 70 * FC)) == 0.0


def test_short_window_raises():
    # 100 ps holds only 85 % of the charge (the tail runs with 50 ps)
    with pytest.raises(strike.StrikeError, match="not 70 fC"):
        strike.check_charge(70 * FC, window=100e-12)


@pytest.mark.parametrize("tau_r, tau_f", [(50e-12, 5e-12), (20e-12, 20e-12), (-5e-12, 50e-12)])
def test_swapped_or_bad_tau_raises(tau_r, tau_f):
    with pytest.raises(strike.StrikeError):
        strike.peak_factor(70 * FC, tau_r, tau_f)
    with pytest.raises(strike.StrikeError):
        strike.source_line("Is", "xc.qn", 70 * FC, 1e-9, 1, tau_r, tau_f)


def parse(line: str):
    m = re.match(r"(\S+) (\S+) (\S+) EXP\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)", line)
    assert m, line
    name, npos, nneg, *vals = m.groups()
    return name, npos, nneg, [float(v) for v in vals]


def test_source_line_values_and_polarity():
    name, npos, nneg, (i0, td1, tr, td2, tf) = parse(
        strike.source_line("Iqn", "xc.qn", 70 * FC, 20e-9, +1))
    assert (name, npos, nneg) == ("Iqn", "0", "xc.qn")     # into the node: n- is the node
    assert i0 == pytest.approx(1.5556e-3, rel=1e-4)
    assert (td1, td2) == (20e-9, 20e-9)
    assert (tr, tf) == (5e-12, 50e-12)
    name, npos, nneg, _ = parse(strike.source_line("s1", "xc.s1", 70 * FC, 20e-9, -1))
    assert (name, npos, nneg) == ("Is1", "xc.s1", "0")     # out of the node: n+ is the node
    with pytest.raises(strike.StrikeError):
        strike.source_line("Ix", "n", 70 * FC, 1e-9, 0)


def test_polarity_and_charge_in_ngspice(tmp_path):
    """The generated lines on 1 pF: +70 fC raises the node by +70 mV, -70 fC lowers it by 70 mV."""
    deck = "\n".join([
        "* strike polarity",
        strike.source_line("Ia", "na", 70 * FC, 0.1e-9, +1),
        strike.source_line("Ib", "nb", 70 * FC, 0.1e-9, -1),
        "Ca na 0 1p", "Cb nb 0 1p", "Ra na 0 1e12", "Rb nb 0 1e12",
        ".tran 1p 2n",
        ".control", "run",
        "meas tran va find v(na) at=2n", "meas tran vb find v(nb) at=2n",
        ".endc", ".end", ""])
    (tmp_path / "pol.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "pol.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60).stdout
    got = dict(re.findall(r"^(v[ab])\s*=\s*(\S+)", out, re.M))
    assert float(got["va"]) == pytest.approx(+0.070, rel=0.01)
    assert float(got["vb"]) == pytest.approx(-0.070, rel=0.01)


@pytest.mark.parametrize("before, after, want", [
    ((+0.9, +1.0), (+0.7, +0.9), False),   # state 1 held, weak 0 crept up: not a flip (R3)
    ((-0.9, -1.0), (-0.2, -0.8), False),   # state 0 held
    ((+0.9, +1.0), (-0.9, -1.0), True),    # 1 -> 0, both pairs
    ((-0.9, -1.0), (+0.9, +1.0), True),    # 0 -> 1, both pairs
    ((+0.9, +1.0), (+0.9, -0.3), True),    # S1/S0 pair alone flipped
    ((-0.9, -1.0), (+0.1, -1.0), True),    # Q/QN pair alone flipped
    ((+0.9, +1.0), (0.0, +1.0), True),     # a difference left at 0 has no sign: counted flipped
])
def test_flip_judge_both_directions(before, after, want):
    assert strike.flipped(before, after) is want


def test_flip_judge_rejects_garbage():
    with pytest.raises(strike.StrikeError):
        strike.flipped((math.nan, 1.0), (1.0, 1.0))
    with pytest.raises(strike.StrikeError):
        strike.flipped((1.0,), (1.0, 1.0))


def test_cli_prints_line(capsys):
    assert strike.main(["Iqn", "xc.qn", "70", "20", "1"]) == 0
    assert capsys.readouterr().out.startswith("Iqn 0 xc.qn EXP(0 1.555556e-03 2.000000e-08")
    assert strike.main(["Iqn", "xc.qn", "70", "20", "2"]) == 1
