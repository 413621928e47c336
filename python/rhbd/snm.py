"""Butterfly hold static noise margin of one 12T cell, from four forced sweeps.

The butterfly is taken across Q and QN with S0 and S1 free. Forcing one storage node and reading the
other gives a transfer curve, but with S0 and S1 free each forced curve has two branches
(hysteresis): which one a sweep follows depends on the state the cell starts in. So each lobe is
built from the two sweeps that start in its own state (design review, finding R5):

    lobe of state 1 (Q high, QN low):  "q_down"  Q forced from VDD down to 0, QN read
                                        "qn_up"   QN forced from 0 up to VDD, Q read
    lobe of state 0 (Q low, QN high):  "q_up"    Q forced from 0 up to VDD, QN read
                                        "qn_down" QN forced from VDD down to 0, Q read

Input: one whitespace table a sweep, DIR/<name>.dat, as ngspice's `wrdata` writes it with
`wr_singlescale` and `wr_vecnames`: a header line naming the columns, then one row a sweep point in
sweep order. Columns are found by name: `v(xc.q)` and `q` both name Q; the columns q, qn, s0 and
s1 must be there, others (the sweep scale) are ignored. Every value must be a finite number.

SNM of a lobe: the side of the largest square that fits between its two curves. In the plane
x = V(Q), y = V(QN), a square's diagonal lies on a line x - y = c; for the lobe below the diagonal
(state 1) the square's lower-left corner sits on the Q-forced curve and its upper-right corner on
the QN-forced curve, so along that line the largest square has side

    s(c) = x_upper(c) - x_lower(c)

and the lobe's SNM is the largest s(c) over the lobe. This is the 45-degree rotation of the
butterfly (Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS SRAM cells", where the
SNM is defined graphically), done exactly on the piecewise-linear curves: s is linear in c between
the curves' breakpoints, so its largest value is at one of them. The lobe runs from the diagonal (c = 0) to the stable point where the curves cross,
and on past the diagonal while s stays positive (a hysteretic lobe may reach across it). The result
is signed: when the curves cross so that the lobe vanishes, s is negative everywhere on the lobe's
side and its largest value is negative (no bistability for that state). The lobe of state 0 is the
same computation on the mirror image (x and y swapped). The cell's SNM is the smaller lobe.

Checks (each raises SnmError, and the command line exits non-zero): a file missing, empty, without
its header or a named column, with a non-numeric, NaN or short row; fewer than MIN_POINTS points or
a step over VDD/20; a sweep that does not run monotonically from its starting rail to the other; a
first point not in the state the sweep must start in (Q, QN, S0 and S1 each on the right side of
VDD/2); a curve that folds back on a 45-degree line, does not cross the diagonal, or a lobe whose
curves do not cross again at its stable end.

Command line: python3 -m rhbd.snm [DIR]   (DIR defaults to $SIGNOFF_DIR); prints
`snm_mv = ...` (the smaller lobe), `snm1_mv = ...` and `snm0_mv = ...`.
"""

from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REQUIRED = ("q", "qn", "s0", "s1")
MIN_POINTS = 21           # a 5 % step at most, so at least 21 points from rail to rail
MAX_STEP = 1.0 / 20.0     # largest forced step, as a fraction of VDD
RAIL_TOL = 0.02           # a sweep's ends within 2 % of VDD of their rails
CLOSE_TOL = 1e-3          # the lobe's curves must cross again at its stable end (fraction of VDD)
SUFFIX = ".dat"


class SnmError(Exception):
    """Input that cannot give an honest SNM."""


@dataclass(frozen=True)
class Sweep:
    name: str     # file stem in the run folder
    forced: str   # forced node, "q" or "qn"
    free: str     # node read
    rising: bool  # forced from 0 up to VDD (else from VDD down to 0)
    state: int    # state the cell must start in: 1 = Q high, 0 = Q low


SWEEPS = (
    Sweep("q_up", "q", "qn", True, 0),
    Sweep("q_down", "q", "qn", False, 1),
    Sweep("qn_up", "qn", "q", True, 1),
    Sweep("qn_down", "qn", "q", False, 0),
)
BY_NAME = {s.name: s for s in SWEEPS}


@dataclass(frozen=True)
class SnmResult:
    snm1: float   # lobe of state 1 (Q high), volts, signed
    snm0: float   # lobe of state 0 (Q low), volts, signed
    vdd: float    # supply seen in the sweeps, volts

    @property
    def snm(self) -> float:
        return min(self.snm1, self.snm0)


def _column_name(token: str) -> str:
    """'v(xc.qn)' -> 'qn', 'QN' -> 'qn', 'v-sweep' -> 'v-sweep'."""
    t = token.strip().lower()
    m = re.fullmatch(r"v\((.+)\)", t)
    if m:
        t = m.group(1)
    return t.rsplit(".", 1)[-1]


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_sweep(path: Path) -> dict[str, np.ndarray]:
    """Read one sweep table; return its required columns by name."""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"{path}: missing")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise SnmError(f"{path}: empty")
    header = lines[0].split()
    if all(_is_number(t) for t in header):
        raise SnmError(f"{path}: no header line naming the columns (set wr_vecnames)")
    names = [_column_name(t) for t in header]
    for req in REQUIRED:
        if names.count(req) != 1:
            raise SnmError(f"{path}: needs exactly one column {req!r}, header has {header}")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        tok = ln.split()
        if len(tok) != len(header):
            raise SnmError(f"{path}: line {k} has {len(tok)} columns, header has {len(header)}")
        try:
            vals = [float(t) for t in tok]
        except ValueError:
            raise SnmError(f"{path}: line {k} is not numeric: {ln.strip()!r}") from None
        if not all(np.isfinite(vals)):
            raise SnmError(f"{path}: line {k} holds a non-finite value: {ln.strip()!r}")
        rows.append(vals)
    if len(rows) < MIN_POINTS:
        raise SnmError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    return {req: data[:, names.index(req)] for req in REQUIRED}


def check_sweep(sweep: Sweep, cols: dict[str, np.ndarray], vdd: float) -> None:
    """The sweep runs rail to rail in its direction, finely, and starts in its state."""
    f = cols[sweep.forced]
    step = np.diff(f)
    if not (np.all(step > 0) if sweep.rising else np.all(step < 0)):
        raise SnmError(f"{sweep.name}: {sweep.forced} is not monotonically "
                       f"{'rising' if sweep.rising else 'falling'} in sweep order")
    start, end = (0.0, vdd) if sweep.rising else (vdd, 0.0)
    tol = RAIL_TOL * vdd
    if abs(f[0] - start) > tol or abs(f[-1] - end) > tol:
        raise SnmError(f"{sweep.name}: {sweep.forced} runs {f[0]:.4g} -> {f[-1]:.4g} V, "
                       f"must run {start:.4g} -> {end:.4g} V (VDD {vdd:.4g} V, the highest forced value)")
    if np.max(np.abs(step)) > MAX_STEP * vdd:
        raise SnmError(f"{sweep.name}: largest step {np.max(np.abs(step)):.4g} V exceeds VDD/20")
    high = {"q": sweep.state == 1, "qn": sweep.state == 0, "s0": sweep.state == 0,
            "s1": sweep.state == 1}
    wrong = [n for n in REQUIRED if (cols[n][0] > vdd / 2) != high[n]]
    if wrong:
        want = ", ".join(f"{n.upper()} {'high' if high[n] else 'low'}" for n in REQUIRED)
        got = ", ".join(f"{n.upper()}={cols[n][0]:.4g}" for n in REQUIRED)
        raise SnmError(f"{sweep.name}: first point is not in state {sweep.state} "
                       f"(wants {want}; has {got} V)")


def _along_c(x: np.ndarray, y: np.ndarray, what: str) -> tuple[np.ndarray, np.ndarray]:
    """Parametrise a curve by c = x - y, increasing; return (c, x)."""
    c = x - y
    if c[-1] < c[0]:
        c, x = c[::-1], x[::-1]
    if not np.all(np.diff(c) > 0):
        raise SnmError(f"{what}: the curve folds back on a 45-degree line (not an inverting curve)")
    return c, x


def lobe_below(lower: tuple[np.ndarray, np.ndarray], upper: tuple[np.ndarray, np.ndarray],
               vdd: float, what: str = "lobe") -> float:
    """Signed side of the largest square in the lobe below the diagonal (x > y).

    lower = (x, y) of the curve that carries the square's lower-left corner, upper = (x, y) of the
    curve that carries its upper-right corner.
    """
    cl, xl = _along_c(*lower, f"{what}, lower curve")
    cu, xu = _along_c(*upper, f"{what}, upper curve")
    for c, side in ((cl, "lower"), (cu, "upper")):
        if not c[0] <= 0.0 <= c[-1]:
            raise SnmError(f"{what}: the {side} curve does not cross the diagonal Q = QN")
    lo, hi = max(cl[0], cu[0]), min(cl[-1], cu[-1])
    grid = np.unique(np.concatenate([cl, cu, [0.0, lo, hi]]))
    grid = grid[(grid >= lo) & (grid <= hi)]
    s = np.interp(grid, cu, xu) - np.interp(grid, cl, xl)
    if s[-1] > CLOSE_TOL * vdd:
        raise SnmError(f"{what}: the curves do not cross at the stable end (open by "
                       f"{s[-1] * 1e3:.3g} mV): no crossing with the mirrored curve")
    i0 = int(np.searchsorted(grid, 0.0))
    best = float(np.max(s[i0:]))
    k = i0 - 1                      # a lobe that reaches across the diagonal
    while k >= 0 and s[k] > 0 and s[k + 1] > 0:
        best = max(best, float(s[k]))
        k -= 1
    return best


def snm_from_sweeps(sw: dict[str, dict[str, np.ndarray]]) -> SnmResult:
    """SNM of both lobes from the four sweeps' columns (keys: the names in SWEEPS)."""
    missing = [s.name for s in SWEEPS if s.name not in sw]
    if missing:
        raise SnmError(f"sweeps missing: {missing}")
    vdd = max(float(np.max(sw[s.name][s.forced])) for s in SWEEPS)
    if not vdd > 0:
        raise SnmError(f"no forced value above 0 V ({vdd:.4g} V): no supply to sweep")
    for s in SWEEPS:
        check_sweep(s, sw[s.name], vdd)

    def xy(name: str) -> tuple[np.ndarray, np.ndarray]:
        return sw[name]["q"], sw[name]["qn"]

    def mirror(name: str) -> tuple[np.ndarray, np.ndarray]:
        return sw[name]["qn"], sw[name]["q"]

    # State 1, below the diagonal: lower-left corner on QN(Q) of q_down, upper-right on Q(QN) of
    # qn_up. State 0, above it: lower-left on Q(QN) of qn_down, upper-right on QN(Q) of q_up;
    # mirrored (x <-> y) it becomes a lobe below the diagonal, corners kept.
    snm1 = lobe_below(xy("q_down"), xy("qn_up"), vdd, "lobe of state 1 (q_down, qn_up)")
    snm0 = lobe_below(mirror("qn_down"), mirror("q_up"), vdd, "lobe of state 0 (q_up, qn_down)")
    return SnmResult(snm1=snm1, snm0=snm0, vdd=vdd)


def extract(folder: Path) -> SnmResult:
    """Read DIR/q_up.dat, q_down.dat, qn_up.dat, qn_down.dat and return both lobes."""
    folder = Path(folder)
    return snm_from_sweeps({s.name: read_sweep(folder / (s.name + SUFFIX)) for s in SWEEPS})


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m rhbd.snm", description=__doc__.split("\n")[0])
    ap.add_argument("dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                    help="folder holding the four sweeps (default: $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    if not args.dir:
        print("rhbd.snm: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        r = extract(Path(args.dir))
    except SnmError as e:
        print(f"rhbd.snm: error: {e}", file=sys.stderr)
        return 1
    print(f"snm_mv = {r.snm * 1e3:.2f}")
    print(f"snm1_mv = {r.snm1 * 1e3:.2f}")
    print(f"snm0_mv = {r.snm0 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
