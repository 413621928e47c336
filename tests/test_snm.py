"""Tests of the butterfly hold-SNM extractor (python/rhbd/snm.py).

Every case is written at test time, as ngspice's wrdata writes the bench's sweeps, into a fresh
temporary folder (pytest's tmp_path). Known answers come from curves whose largest square is known
in closed form (ideal step inverters, linear inverters) or from an independent solver (tanh
inverters: corner on one curve, root-find the square's side against the other curve's formula).
"""

from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from rhbd import snm

V = 1.2          # supply of the synthetic cases, volts
N = 1201         # points a sweep: 1 mV steps
H = V / (N - 1)  # sweep step


# ---- writing cases ------------------------------------------------------------------------------

def write_table(path: Path, q, qn, s0=None, s1=None, sweep=None) -> None:
    """One sweep file as the bench writes it (wr_singlescale, wr_vecnames). S0 follows QN and S1
    follows Q unless given, which puts them in the state that Q and QN name."""
    q, qn = np.asarray(q, float), np.asarray(qn, float)
    s0 = qn if s0 is None else np.asarray(s0, float)
    s1 = q if s1 is None else np.asarray(s1, float)
    sweep = np.linspace(0, 1, len(q)) if sweep is None else sweep
    lines = [" v-sweep           v(xc.q)           v(xc.qn)          v(xc.s0)          v(xc.s1)"]
    for row in zip(sweep, q, qn, s0, s1):
        lines.append(" " + "  ".join(f"{v: .10e}" for v in row))
    path.write_text("\n".join(lines) + "\n")


def write_case(folder: Path, f_q_up, f_q_down, f_qn_up, f_qn_down, n: int = N) -> Path:
    """Four sweeps: f_q_* give QN from forced Q, f_qn_* give Q from forced QN."""
    folder.mkdir(parents=True, exist_ok=True)
    up, down = np.linspace(0, V, n), np.linspace(V, 0, n)
    write_table(folder / "q_up.dat", up, f_q_up(up))
    write_table(folder / "q_down.dat", down, f_q_down(down))
    write_table(folder / "qn_up.dat", f_qn_up(up), up)
    write_table(folder / "qn_down.dat", f_qn_down(down), down)
    return folder


def step(m):
    """Ideal inverter switching at m: V below, 0 above."""
    return lambda x: np.where(x < m, V, 0.0)


def tanh_inv(g):
    """Smooth inverter, midpoint gain -g/2, switching at V/2."""
    return lambda x: V / 2 * (1 - np.tanh(g * (np.asarray(x) / V - 0.5)))


def ideal_case(folder: Path, m1: float, m2: float) -> Path:
    """No hysteresis: Q-forced curves switch at Q = m1, QN-forced curves at QN = m2."""
    return write_case(folder, step(m1), step(m1), step(m2), step(m2))


def read_all(folder: Path) -> dict:
    return {s.name: snm.read_sweep(folder / f"{s.name}.dat") for s in snm.SWEEPS}


# ---- known answers ------------------------------------------------------------------------------

def test_ideal_symmetric_square_is_half_vdd(tmp_path):
    r = snm.extract(ideal_case(tmp_path, 0.6, 0.6))
    assert r.vdd == pytest.approx(V)
    assert r.snm1 == pytest.approx(V / 2, abs=2 * H)
    assert r.snm0 == pytest.approx(V / 2, abs=2 * H)


@pytest.mark.parametrize("m1, m2, want1, want0", [
    # lobe 1 (Q high) spans Q in [m1, V], QN in [0, m2]; lobe 0 spans Q in [0, m1], QN in [m2, V]
    (0.50, 0.55, 0.55, 0.50),   # lobe 0 smaller
    (0.55, 0.50, 0.50, 0.55),   # the mirror cell: lobe 1 smaller
])
def test_ideal_asymmetric_picks_the_smaller_lobe(tmp_path, m1, m2, want1, want0):
    r = snm.extract(ideal_case(tmp_path, m1, m2))
    assert r.snm1 == pytest.approx(want1, abs=2 * H)
    assert r.snm0 == pytest.approx(want0, abs=2 * H)
    assert r.snm == pytest.approx(min(want1, want0), abs=2 * H)


def square_reference(f_lower, g_upper, lo: float, hi: float) -> float:
    """Independent solver for a lobe below the diagonal: the square's lower-left corner is
    (x, f_lower(x)); its upper-right corner (x + s, f_lower(x) + s) lies on the curve
    x = g_upper(y). Root-find s for each x, maximise over x."""
    def side(x):
        y = float(f_lower(x))
        h = lambda s: float(g_upper(y + s)) - (x + s)
        return optimize.brentq(h, 0.0, V) if h(0.0) > 0 else 0.0
    res = optimize.minimize_scalar(lambda x: -side(x), bounds=(lo, hi), method="bounded",
                                   options={"xatol": 1e-9})
    return -res.fun


@pytest.mark.parametrize("g1, g0", [(12.0, 4.0), (4.0, 12.0)])
def test_tanh_lobes_with_different_gains_both_orders(tmp_path, g1, g0):
    """Lobe 1 from gain g1 inverters, lobe 0 from gain g0: both orders, so min is really picked."""
    f1, f0 = tanh_inv(g1), tanh_inv(g0)
    r = snm.extract(write_case(tmp_path, f0, f1, f1, f0))
    ref1 = square_reference(f1, f1, V / 2, V)
    ref0 = square_reference(f0, f0, V / 2, V)   # by the mirror symmetry of identical inverters
    assert abs(ref1 - ref0) > 0.1               # the case really separates the lobes
    assert r.snm1 == pytest.approx(ref1, abs=1e-3)
    assert r.snm0 == pytest.approx(ref0, abs=1e-3)
    assert r.snm == pytest.approx(min(ref1, ref0), abs=1e-3)


def test_linear_monostable_lobe_is_negative(tmp_path):
    """Lobe 1 from gain-0.8 linear curves offset by 0.1 V: the curves cross above the diagonal,
    state 1 is not held, and along x - y = c the gap is s(c) = -(0.1 + 0.1 c)/0.9 V, largest at
    the diagonal: -111.1 mV."""
    a1 = lambda x: V / 2 + 0.1 - 0.8 * (x - V / 2)      # QN(Q), q_down
    b1 = lambda y: V / 2 - 0.1 - 0.8 * (y - V / 2)      # Q(QN), qn_up
    r = snm.extract(write_case(tmp_path, step(0.6), a1, b1, step(0.6)))
    assert r.snm1 == pytest.approx(-0.1 / 0.9, abs=1e-4)
    assert r.snm == r.snm1 < 0
    assert r.snm0 == pytest.approx(0.6, abs=2 * H)


def test_hysteretic_pair_uses_its_own_states_branches(tmp_path):
    """Each forced node has two branches. State 1's branches: Q held high down to Q = 0.45 V
    (q_down), QN held low up to QN = 0.70 V (qn_up): lobe 1 = min(V - 0.45, 0.70) = 0.70 V.
    State 0's: q_up switches at 0.80 V, qn_down at 0.45 V: lobe 0 = min(0.80, V - 0.45) = 0.75 V.
    Built from the wrong state's sweeps the lobes would be min(V - 0.80, 0.45) = 0.40 V and
    min(0.45, V - 0.70) = 0.45 V."""
    r = snm.extract(write_case(tmp_path / "right", step(0.80), step(0.45), step(0.70), step(0.45)))
    assert r.snm1 == pytest.approx(0.70, abs=2 * H)
    assert r.snm0 == pytest.approx(0.75, abs=2 * H)
    assert r.snm == pytest.approx(0.70, abs=2 * H)
    # the same cell with the two Q branches swapped (what a wrong-branch sweep would hand over):
    # the answer moves, so the test above would catch an extractor that mixed branches
    w = snm.extract(write_case(tmp_path / "swapped", step(0.45), step(0.80), step(0.70),
                               step(0.45)))
    assert w.snm1 == pytest.approx(0.40, abs=2 * H)
    assert abs(w.snm - r.snm) > 0.25


def test_cli_prints_figures(tmp_path, capsys):
    ideal_case(tmp_path, 0.50, 0.55)
    assert snm.main([str(tmp_path)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["snm_mv"]) == pytest.approx(500, abs=3)
    assert float(out["snm1_mv"]) == pytest.approx(550, abs=3)
    assert float(out["snm0_mv"]) == pytest.approx(500, abs=3)


def test_cli_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    ideal_case(tmp_path, 0.6, 0.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main([]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["snm_mv"]) == pytest.approx(600, abs=3)


# ---- wrong starts -------------------------------------------------------------------------------

@pytest.mark.parametrize("name, col, value", [
    ("q_down", "qn", 0.9 * V),   # Q = VDD but QN high: a leakage-held branch, not state 1
    ("q_down", "s0", V),         # Q, QN right but S0/S1 in state 0
    ("qn_up", "q", 0.1),         # QN = 0 but Q low
    ("q_up", "s1", V),
    ("qn_down", "q", V),
])
def test_wrong_state_start_fails(tmp_path, name, col, value):
    folder = ideal_case(tmp_path, 0.6, 0.6)
    cols = snm.read_sweep(folder / f"{name}.dat")
    cols[col] = cols[col].copy()
    cols[col][0] = value
    write_table(folder / f"{name}.dat", cols["q"], cols["qn"], cols["s0"], cols["s1"])
    with pytest.raises(snm.SnmError, match=f"{name}: first point is not in state"):
        snm.extract(folder)
    assert snm.main([str(folder)]) != 0


# ---- bad input ----------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [s.name for s in snm.SWEEPS])
def test_missing_file_fails(tmp_path, name):
    folder = ideal_case(tmp_path, 0.6, 0.6)
    (folder / f"{name}.dat").unlink()
    with pytest.raises(snm.SnmError, match="missing"):
        snm.extract(folder)
    assert snm.main([str(folder)]) == 1


def test_missing_folder_and_no_signoff_dir_fail(tmp_path, monkeypatch):
    assert snm.main([str(tmp_path / "nothing")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) == 2


def garble(path: Path, how: str) -> None:
    lines = path.read_text().splitlines()
    if how == "empty":
        path.write_text("")
    elif how == "text":
        lines[300] = lines[300].replace("e-", "x-", 1).replace("e+", "x+", 1)
        path.write_text("\n".join(lines))
    elif how == "nan":
        tok = lines[300].split()
        tok[2] = "nan"
        lines[300] = " ".join(tok)
        path.write_text("\n".join(lines))
    elif how == "short_row":
        lines[300] = " ".join(lines[300].split()[:4])
        path.write_text("\n".join(lines))
    elif how == "no_header":
        path.write_text("\n".join(lines[1:]))
    elif how == "no_s1":
        lines[0] = lines[0].replace("v(xc.s1)", "v(xc.s2)")
        path.write_text("\n".join(lines))
    elif how == "truncated":
        path.write_text("\n".join(lines[:12]))
    else:
        raise AssertionError(how)


@pytest.mark.parametrize("how, message", [
    ("empty", "empty"), ("text", "not numeric"), ("nan", "non-finite"),
    ("short_row", "columns"), ("no_header", "no header"), ("no_s1", "'s1'"),
    ("truncated", "points"),
])
def test_garbled_file_fails(tmp_path, how, message):
    folder = ideal_case(tmp_path, 0.6, 0.6)
    garble(folder / "qn_up.dat", how)
    with pytest.raises(snm.SnmError, match=message):
        snm.extract(folder)
    assert snm.main([str(folder)]) == 1


def test_sweep_in_wrong_direction_fails(tmp_path):
    folder = ideal_case(tmp_path, 0.6, 0.6)
    up = np.linspace(0, V, N)
    write_table(folder / "q_down.dat", up, step(0.6)(up))   # a rising sweep under q_down's name
    with pytest.raises(snm.SnmError, match="q_down: q is not monotonically falling"):
        snm.extract(folder)


def test_sweep_short_of_the_rail_fails(tmp_path):
    folder = ideal_case(tmp_path, 0.6, 0.6)
    up = np.linspace(0, 0.8 * V, N)
    write_table(folder / "q_up.dat", up, step(0.6)(up))
    with pytest.raises(snm.SnmError, match="q_up: q runs"):
        snm.extract(folder)


def test_coarse_sweep_fails(tmp_path):
    folder = write_case(tmp_path, step(0.6), step(0.6), step(0.6), step(0.6), n=20)
    with pytest.raises(snm.SnmError, match="points"):
        snm.extract(folder)


def test_open_lobe_has_no_crossing_and_fails(tmp_path):
    """qn_up's Q stays above the supply where QN is low, so it never meets q_down's curve at the
    stable point of state 1: the lobe is not closed."""
    folder = write_case(tmp_path, step(0.6), step(0.6), lambda y: np.where(y < 0.6, 1.25 * V, 0.0),
                        step(0.6))
    with pytest.raises(snm.SnmError, match="do not cross at the stable end"):
        snm.extract(folder)


def test_curve_not_crossing_the_diagonal_fails():
    """A lower curve that lies wholly below the diagonal (x - y > 0 everywhere)."""
    x = np.linspace(0, V, N)
    lower = (x, np.full(N, -0.1))
    upper = (tanh_inv(8)(x), x)
    with pytest.raises(snm.SnmError, match="does not cross the diagonal"):
        snm.lobe_below(lower, upper, V)


def test_curve_folding_back_fails():
    x = np.linspace(0, V, N)
    lower = (x, V / 2 + 0.3 * np.sin(8 * x))   # rises steeper than 45 degrees in places
    upper = (tanh_inv(8)(x), x)
    with pytest.raises(snm.SnmError, match="folds back"):
        snm.lobe_below(lower, upper, V)
