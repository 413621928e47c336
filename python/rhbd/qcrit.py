"""Critical charge by bracketed bisection (design-review R6).

The search asks a judge, flips(q_fc) -> bool, whether a strike of q_fc flips the cell; in the
bench the judge is one step of a single ngspice session (alterparam, reset), so every step keeps
the sample's mismatch draw. The search is bounded by a step count, never by time.

Result: (qcrit_fc, bracketed). bracketed = 1 when the upper bound flips and the lower does not:
qcrit_fc is then the least charge seen to flip, within tol_fc of the true threshold. When even
the upper bound does not flip, the answer is (upper bound, 0): the datasheet says "> bound".
A step that fails (an exception, or anything but True or False) is an error, never a flip or a
recovery.
"""
from __future__ import annotations

from typing import Callable


class QcritError(RuntimeError):
    """A search that cannot give an answer."""


def _ask(flips: Callable[[float], bool], q: float) -> bool:
    try:
        ans = flips(q)
    except Exception as exc:  # a crashed simulation step
        raise QcritError(f"step at {q:g} fC failed: {exc}") from exc
    if ans is not True and ans is not False:
        raise QcritError(f"step at {q:g} fC gave {ans!r}, not a flip or a recovery")
    return ans


def bisect(flips: Callable[[float], bool], lo_fc: float, hi_fc: float, tol_fc: float = 1.0,
           max_steps: int = 20) -> tuple[float, int]:
    """Least charge in [lo_fc, hi_fc] that flips, to within tol_fc; see the module's text."""
    if not (0 <= lo_fc < hi_fc) or tol_fc <= 0 or max_steps < 2:
        raise QcritError(f"bad bounds: lo {lo_fc}, hi {hi_fc}, tol {tol_fc}, steps {max_steps}")
    steps = 1
    if not _ask(flips, hi_fc):
        return hi_fc, 0
    steps += 1
    if _ask(flips, lo_fc):
        raise QcritError(f"the cell flips at the lower bound {lo_fc:g} fC: lower it")
    lo, hi = lo_fc, hi_fc
    while hi - lo > tol_fc:
        if steps >= max_steps:
            raise QcritError(f"no answer within {max_steps} steps: bracket {lo:g}..{hi:g} fC")
        mid = 0.5 * (lo + hi)
        steps += 1
        if _ask(flips, mid):
            hi = mid
        else:
            lo = mid
    return hi, 1
