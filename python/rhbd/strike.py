"""Strike pulses and the flip judge.

A particle strike is a double-exponential current into the struck drain (the cell's source paper,
"Novel Radiation-Hardened-by-Design (RHBD) 12T Memory Cell for Aerospace Applications in Nanoscale
CMOS Technology", Section III-A; the specification: 5 ps rise, 50 ps fall):

    i(t) = I0 (exp(-t/tau_f) - exp(-t/tau_r)),   t >= 0
    Q    = integral of i = I0 (tau_f - tau_r),   so I0 = Q / (tau_f - tau_r)

70 fC with tau_r = 5 ps, tau_f = 50 ps gives I0 = 70 fC / 45 ps = 1.5556 mA.

ngspice's EXP(V1 V2 TD1 TAU1 TD2 TAU2) with V1 = 0, V2 = I0, TD1 = TD2 = TD, TAU1 = tau_r and
TAU2 = tau_f is, for t > TD, I0 (1 - exp(-(t-TD)/tau_r)) - I0 (1 - exp(-(t-TD)/tau_f)), which is
exactly i(t - TD). An ngspice current source `I n+ n- value` carries its positive current from
n+ through itself to n-, so it delivers that current into node n-: `I 0 NODE ...` pushes charge
INTO NODE (a positive, 0 -> 1 pulse, what a pMOS drain collects) and `I NODE 0 ...` pulls it out
(a negative, 1 -> 0 pulse, an nMOS drain). The tests check this on a capacitor in ngspice.

Flip judge (design review, finding R3): a cell has flipped when the sign of Q - QN or the sign of
S1 - S0 differs from before the strike. Recovery is judged by signs, never by levels, because a
recovered weak 0 can creep back for hundreds of ns.
"""

from __future__ import annotations

import math
import sys

import numpy as np
from scipy import integrate

TAU_R = 5e-12    # s, rise time constant (the specification)
TAU_F = 50e-12   # s, fall time constant (the specification)
CHARGE_TOL = 0.01  # the integrated charge must match Q within 1 %


class StrikeError(ValueError):
    """A pulse that would not deliver the charge it names."""


def _check_taus(tau_r: float, tau_f: float) -> None:
    if not (math.isfinite(tau_r) and math.isfinite(tau_f) and tau_r > 0 and tau_f > 0):
        raise StrikeError(f"time constants must be positive and finite: tau_r={tau_r}, tau_f={tau_f}")
    if not tau_r < tau_f:
        raise StrikeError(f"tau_r ({tau_r:g} s) must be shorter than tau_f ({tau_f:g} s): "
                          "swapped time constants give a negative or infinite I0")


def peak_factor(q: float, tau_r: float = TAU_R, tau_f: float = TAU_F) -> float:
    """I0 = Q / (tau_f - tau_r), in A for Q in C."""
    _check_taus(tau_r, tau_f)
    if not (math.isfinite(q) and q > 0):
        raise StrikeError(f"charge must be positive and finite: {q}")
    return q / (tau_f - tau_r)


def current(t: np.ndarray | float, q: float, tau_r: float = TAU_R, tau_f: float = TAU_F):
    """i(t) in A, zero before t = 0."""
    i0 = peak_factor(q, tau_r, tau_f)
    t = np.asarray(t, dtype=float)
    tp = np.maximum(t, 0.0)
    return np.where(t > 0, i0 * (np.exp(-tp / tau_f) - np.exp(-tp / tau_r)), 0.0)


def check_charge(q: float, tau_r: float = TAU_R, tau_f: float = TAU_F,
                 window: float | None = None) -> float:
    """Integrate i(t) numerically over [0, window] and return the charge; raise if it is not Q
    within 1 % (a window too short for the tail, or a wrong I0). Default window: 20 tau_f."""
    if window is None:
        window = 20.0 * tau_f
    if not (math.isfinite(window) and window > 0):
        raise StrikeError(f"window must be positive: {window}")
    i0 = peak_factor(q, tau_r, tau_f)
    pts = [x for x in (tau_r, 5 * tau_r, tau_f, 5 * tau_f) if x < window]
    got, _ = integrate.quad(lambda t: i0 * (math.exp(-t / tau_f) - math.exp(-t / tau_r)),
                            0.0, window, points=pts or None, limit=200)
    if abs(got - q) > CHARGE_TOL * q:
        raise StrikeError(f"pulse delivers {got * 1e15:.4g} fC in {window * 1e12:.4g} ps, "
                          f"not {q * 1e15:.4g} fC within 1 %")
    return got


def source_line(name: str, node: str, q: float, td: float, polarity: int,
                tau_r: float = TAU_R, tau_f: float = TAU_F, ref: str = "0") -> str:
    """ngspice line of a strike on NODE: polarity +1 pushes charge into NODE (0 -> 1 pulse),
    -1 pulls it out (1 -> 0). Q in C, TD in s. The charge is checked by integration first."""
    if polarity not in (1, -1):
        raise StrikeError(f"polarity must be +1 (into the node) or -1 (out of it): {polarity!r}")
    if not (math.isfinite(td) and td >= 0):
        raise StrikeError(f"delay must be >= 0: {td}")
    if not name.lower().startswith("i"):
        name = "I" + name
    i0 = peak_factor(q, tau_r, tau_f)
    check_charge(q, tau_r, tau_f)
    # positive current flows n+ -> (source) -> n-: into n-
    npos, nneg = (ref, node) if polarity == 1 else (node, ref)
    return (f"{name} {npos} {nneg} EXP(0 {i0:.6e} {td:.6e} {tau_r:.6e} {td:.6e} {tau_f:.6e})"
            f" ; {q * 1e15:.4g} fC {'into' if polarity == 1 else 'out of'} {node}")


def _sign(v: float) -> int:
    if not math.isfinite(v):
        raise StrikeError(f"difference is not a finite number: {v}")
    return (v > 0) - (v < 0)


def flipped(before: tuple[float, float], after: tuple[float, float]) -> bool:
    """before, after = (V(Q) - V(QN), V(S1) - V(S0)). Flipped when either sign differs (a
    difference exactly at 0 has no sign, and counts as flipped against a signed one)."""
    if len(before) != 2 or len(after) != 2:
        raise StrikeError("before and after are (Q - QN, S1 - S0) pairs")
    return any(_sign(b) != _sign(a) for b, a in zip(before, after))


def main(argv: list[str] | None = None) -> int:
    """python3 -m rhbd.strike NAME NODE Q_FC TD_NS {+1|-1}: print the source line."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 5:
        print(main.__doc__, file=sys.stderr)
        return 2
    name, node, q_fc, td_ns, pol = argv
    try:
        print(source_line(name, node, float(q_fc) * 1e-15, float(td_ns) * 1e-9, int(pol)))
    except (StrikeError, ValueError) as e:
        print(f"rhbd.strike: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
