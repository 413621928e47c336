"""Tests of the critical-charge bisection (python/rhbd/qcrit.py)."""
import pytest

from rhbd import qcrit


def threshold(q0):
    calls = []

    def flips(q):
        calls.append(q)
        return q >= q0
    return flips, calls


def test_bracketed_known_answer():
    flips, calls = threshold(37.3)
    q, br = qcrit.bisect(flips, 0.0, 200.0, tol_fc=0.5)
    assert br == 1
    assert 37.3 <= q <= 37.8          # catches a factor of 2 and an off-by-one bracket
    assert len(calls) <= 20


def test_answer_is_the_flipping_side():
    # a swapped branch (lo = mid on a flip) would converge on the wrong side or diverge
    flips, _ = threshold(120.0)
    q, br = qcrit.bisect(flips, 10.0, 150.0, tol_fc=1.0)
    assert br == 1 and 120.0 <= q <= 121.0


def test_unbracketed_prints_the_bound():
    flips, calls = threshold(1e9)      # never flips, like Q and QN under positive pulses
    q, br = qcrit.bisect(flips, 0.0, 200.0)
    assert (q, br) == (200.0, 0)
    assert calls == [200.0]


def test_flip_at_lower_bound_fails():
    flips, _ = threshold(0.0)
    with pytest.raises(qcrit.QcritError):
        qcrit.bisect(flips, 1.0, 200.0)


def test_crashed_step_is_an_error():
    def flips(q):
        if q < 150:
            raise RuntimeError("timestep too small")
        return True
    with pytest.raises(qcrit.QcritError, match="failed"):
        qcrit.bisect(flips, 0.0, 200.0)


def test_non_boolean_step_is_an_error():
    with pytest.raises(qcrit.QcritError):
        qcrit.bisect(lambda q: None, 0.0, 200.0)


def test_step_count_is_bounded():
    flips, _ = threshold(33.3)
    with pytest.raises(qcrit.QcritError, match="steps"):
        qcrit.bisect(flips, 0.0, 200.0, tol_fc=1e-6, max_steps=10)


def test_bad_bounds_fail():
    flips, _ = threshold(50.0)
    with pytest.raises(qcrit.QcritError):
        qcrit.bisect(flips, 100.0, 50.0)
