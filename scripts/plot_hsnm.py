#!/usr/bin/env python3
"""Writes docs/img/hsnm_butterfly.png: the hold-SNM butterfly of cell12t at tt and at its worst corner.

Runs the hsnm bench (four forced sweeps of one cell in one ngspice session, S0 and S1 free) with
`signoff sim signoff/sram.toml hsnm --samples 0`: nominal at tt_1v20_27c, and nominal at the four
conditions of the hold_snm row (ss and ff, 1.08 V, -40 and 125 C); the lowest of those is the
worst corner plotted beside tt. Each lobe is drawn from the two sweeps that start in its state,
with its largest square; the sides come from rhbd.snm (the bench's own extractor).

usage: scripts/plot_hsnm.py
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
from matplotlib.patches import Rectangle

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import plot_common as pc  # noqa: E402
from rhbd import snm  # noqa: E402

TT = ("tt_1v20_27c", {"temp": 27, "vdd": 1.2})
# the hold_snm row's conditions (signoff/sram.limits.toml): ss and ff, 1.08 V, both temperature ends
HOLD_CASES = [(c, {"temp": t, "vdd": 1.08}) for c in ("ss_1v08_125c", "ff_1v32_m40c")
              for t in (-40, 125)]


def largest_square(lower, upper):
    """(side, x0, y0) of the largest square in the lobe below the diagonal, lower-left corner
    (x0, y0) on LOWER, upper-right on UPPER; the same search as rhbd.snm.lobe_below."""
    cl, xl = snm._along_c(*lower, "lower")
    cu, xu = snm._along_c(*upper, "upper")
    lo, hi = max(cl[0], cu[0]), min(cl[-1], cu[-1])
    grid = np.unique(np.concatenate([cl, cu, [0.0, lo, hi]]))
    grid = grid[(grid >= lo) & (grid <= hi)]
    s = np.interp(grid, cu, xu) - np.interp(grid, cl, xl)
    i = int(np.argmax(np.where(grid >= 0.0, s, -np.inf)))
    x0 = float(np.interp(grid[i], cl, xl))
    return float(s[i]), x0, x0 - float(grid[i])


def worst_case(results: dict) -> str:
    """Key of the lowest SNM among RESULTS (key -> SnmResult)."""
    if not results:
        raise pc.PlotError("no hsnm result to choose the worst from")
    return min(results, key=lambda k: results[k].snm)


def run_case(corner: str, at: dict) -> tuple[Path, snm.SnmResult]:
    tag = f"{corner}_t{at['temp']}_v{at['vdd']}"
    out = pc.BUILD / f"hsnm_{tag}"
    pc.signoff_sim("hsnm", corner, out, at=at)
    (folder,) = pc.run_folders(out, "hsnm")
    return folder, snm.extract(folder)


def draw(ax, folder: Path, res: snm.SnmResult, title: str) -> None:
    sw = {s.name: snm.read_sweep(folder / (s.name + snm.SUFFIX)) for s in snm.SWEEPS}
    ax.plot(sw["q_down"]["q"], sw["q_down"]["qn"], "C0-", lw=1.4, label="state 1: Q forced down")
    ax.plot(sw["qn_up"]["q"], sw["qn_up"]["qn"], "C0--", lw=1.4, label="state 1: QN forced up")
    ax.plot(sw["q_up"]["q"], sw["q_up"]["qn"], "C3-", lw=1.4, label="state 0: Q forced up")
    ax.plot(sw["qn_down"]["q"], sw["qn_down"]["qn"], "C3--", lw=1.4, label="state 0: QN forced down")
    s1, x1, y1 = largest_square((sw["q_down"]["q"], sw["q_down"]["qn"]),
                                (sw["qn_up"]["q"], sw["qn_up"]["qn"]))
    s0, y0, x0 = largest_square((sw["qn_down"]["qn"], sw["qn_down"]["q"]),
                                (sw["q_up"]["qn"], sw["q_up"]["q"]))
    for side, ref in ((s1, res.snm1), (s0, res.snm0)):
        if abs(side - ref) > 1e-9:
            raise pc.PlotError(f"square {side} V against rhbd.snm's {ref} V")
    ax.add_patch(Rectangle((x1, y1), s1, s1, fill=False, ec="C0", lw=1))
    ax.add_patch(Rectangle((x0, y0), s0, s0, fill=False, ec="C3", lw=1))
    v = res.vdd
    ax.plot([0, v], [0, v], color="0.7", lw=0.6)
    ax.set_xlim(0, v)
    ax.set_ylim(0, v)
    ax.set_aspect("equal")
    ax.set_xlabel("V(Q) / V")
    ax.set_ylabel("V(QN) / V")
    ax.set_title(f"{title}\nSNM {res.snm1 * 1e3:.1f} mV (state 1), {res.snm0 * 1e3:.1f} mV (state 0)",
                 fontsize=9)


def main() -> int:
    cases = {}
    for corner, at in [TT] + HOLD_CASES:
        cases[(corner, at["temp"], at["vdd"])] = run_case(corner, at)
    worst = worst_case({k: v[1] for k, v in cases.items() if k[0] != TT[0]})
    fig, axes = pc.new_figure(1, 2)
    k_tt = (TT[0], TT[1]["temp"], TT[1]["vdd"])
    draw(axes[0], *cases[k_tt], f"tt, 1.2 V, 27 C")
    draw(axes[1], *cases[worst], f"worst: {worst[0][:2]}, {worst[2]} V, {worst[1]} C")
    axes[0].legend(fontsize=6.5, loc="lower left")
    fig.subplots_adjust(left=0.07, right=0.98, top=0.88, bottom=0.2, wspace=0.25)
    others = ", ".join(f"{k[0][:2]} {k[1]} C {v[1].snm * 1e3:.1f} mV"
                       for k, v in cases.items() if k[0] != TT[0])
    caption = (f"Hold SNM butterfly of cell12t (schematic), S0 and S1 free, nominal (no mismatch). "
               f"Runs: signoff sim signoff/sram.toml hsnm --samples 0 at tt_1v20_27c and at the "
               f"hold_snm row's conditions, 1.08 V ({others}); the worst plotted. "
               f"{pc.run_date()}, circuits and benches of commit {pc.commit()}. Generator: scripts/plot_hsnm.py.")
    pc.save(fig, "hsnm_butterfly", caption, "scripts/plot_hsnm.py")
    return 0


if __name__ == "__main__":
    sys.exit(main())
