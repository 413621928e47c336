"""Tests of the drain spacing measure (python/rhbd/spacing.py) on layouts with known answers,
written by tests/cases/spacing_cases.py."""

from __future__ import annotations

import os
import subprocess
import sys

import pytest

from rhbd import spacing

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases"))
import spacing_cases  # noqa: E402


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("spacing")
    spacing_cases.main(str(out))
    return lambda name: str(out / name)


def test_known_answer(gds):
    qn, qn_cell, q, q_cell = spacing.measure(gds("known.gds"))
    assert qn == pytest.approx(1.234, abs=1e-4)   # half or twice of it fails
    assert q == pytest.approx(0.5, abs=1e-4)      # the diagonal (0.3, 0.4), not 0.3 or 0.7
    assert (qn_cell, q_cell) == ("XA", "XA")


@pytest.mark.parametrize("name", ["s0_nearer.gds", "s1_nearer.gds"])
def test_least_of_s0_and_s1_in_both_orders(gds, name):
    qn, _, q, _ = spacing.measure(gds(name))
    assert qn == pytest.approx(0.8, abs=1e-4)
    assert q == pytest.approx(1.7, abs=1e-4)


@pytest.mark.parametrize("name", ["near_first.gds", "near_last.gds"])
def test_least_over_cells_in_both_orders(gds, name):
    qn, qn_cell, q, q_cell = spacing.measure(gds(name), cells=2)
    assert qn == pytest.approx(0.7, abs=1e-4) and qn_cell == "XN"
    assert q == pytest.approx(0.9, abs=1e-4) and q_cell == "XF"


def test_diffusion_split_by_a_gate(gds):
    qn, _, _, _ = spacing.measure(gds("gate.gds"))
    assert qn == pytest.approx(0.13, abs=1e-4)    # the gate length, not 0 (one strip)


@pytest.mark.parametrize("name", ["no_gatpoly.gds", "no_activ.gds", "no_s1_label.gds",
                                  "shorted.gds", "garbled.gds", "absent.gds"])
def test_bad_inputs_fail(gds, name):
    with pytest.raises(spacing.SpacingError):
        spacing.measure(gds(name))


def test_wrong_cell_count_fails(gds):
    with pytest.raises(spacing.SpacingError):
        spacing.measure(gds("known.gds"), cells=8)


def test_command_prints_figures_and_fails_without_one(gds):
    env = dict(os.environ, PYTHONPATH=os.path.join(os.path.dirname(HERE), "python"))
    ok = subprocess.run([sys.executable, "-m", "rhbd.spacing", gds("known.gds"), "--cells", "1"],
                        capture_output=True, text=True, env=env)
    assert ok.returncode == 0
    assert "qn_min_um = 1.2340" in ok.stdout and "q_min_um = 0.5000" in ok.stdout
    bad = subprocess.run([sys.executable, "-m", "rhbd.spacing", gds("no_activ.gds")],
                         capture_output=True, text=True, env=env)
    assert bad.returncode != 0 and "qn_min_um" not in bad.stdout
