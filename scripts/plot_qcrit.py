#!/usr/bin/env python3
"""Writes docs/img/qcrit.png: critical charge by struck node and corner (bar chart).

Runs the qcrit command bench (rhbd.qcrit_bench: bracketed bisection, one ngspice session a struck
node, cells written through their access path first) through `signoff sim signoff/sram.toml qcrit
--corner NAME` at the five corners, nominal. A node whose upper bound did not flip
(NODE_bracketed = 0) is drawn hatched at the bound and labelled '> bound': no critical charge
was found below it (design review R6).

usage: scripts/plot_qcrit.py [--reuse]
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_common as pc  # noqa: E402

NODES = [("qn", "QN / Q"), ("s0", "S0"), ("s1", "S1"), ("s0s1", "S0 + S1\n(each)"),
         ("cell6t", "6T\nreference")]


def node_figures(figs: dict[str, float], corner: str) -> dict[str, tuple[float, bool]]:
    """NODE -> (charge in fC, bracketed) from one run's printed figures; a missing or garbled
    figure fails."""
    out = {}
    for node, _ in NODES:
        q, b = figs.get(f"{node}_fc"), figs.get(f"{node}_bracketed")
        if q is None or b is None:
            raise pc.PlotError(f"qcrit at {corner}: {node}_fc or {node}_bracketed missing")
        if not np.isfinite(q) or q < 0 or b not in (0.0, 1.0):
            raise pc.PlotError(f"qcrit at {corner}: {node}_fc = {q}, {node}_bracketed = {b}")
        out[node] = (q, b == 1.0)
    return out


def main(argv: list[str]) -> int:
    reuse = "--reuse" in argv
    out = pc.BUILD / "qcrit_corners"
    pc.signoff_sim("qcrit", ",".join(pc.CORNERS), out, reuse=reuse)
    data = {}
    for folder in pc.run_folders(out, "qcrit"):
        corner = next((c for c in pc.CORNERS if folder.name.startswith(c)), None)
        if corner is None:
            raise pc.PlotError(f"{folder}: not a corner's run")
        data[corner] = node_figures(pc.figures(pc.run_log(folder)), corner)
    missing = [c for c in pc.CORNERS if c not in data]
    if missing:
        raise pc.PlotError(f"qcrit: no run at {missing}")
    fig, ax = pc.new_figure()
    width = 0.16
    x = np.arange(len(NODES))
    for i, corner in enumerate(pc.CORNERS):
        for j, (node, _) in enumerate(NODES):
            q, bracketed = data[corner][node]
            xx = x[j] + (i - 2) * width
            ax.bar(xx, q, width, color=f"C{i}", hatch=None if bracketed else "//",
                   alpha=1.0 if bracketed else 0.45, edgecolor=f"C{i}",
                   label=corner if j == 0 else None)
            ax.text(xx, q + 3, f"{q:.1f}" if bracketed else f">{q:.0f}", ha="center",
                    fontsize=6, rotation=90)
    ax.axhline(70, color="k", lw=0.8, ls="--")
    ax.text(len(NODES) - 0.5, 72, "70 fC (specification; 50 fC each for S0 + S1)", ha="right", fontsize=7)
    ax.set_xticks(x, [lab for _, lab in NODES])
    ax.set_ylabel("critical charge / fC")
    ax.set_ylim(0, 245)
    ax.legend(fontsize=7, ncol=5, loc="upper center")
    ax.set_title("Critical charge by struck node, lower of both stored values "
                 "(hatched: nothing flipped up to the bound)", fontsize=9)
    fig.subplots_adjust(left=0.08, right=0.98, top=0.92, bottom=0.2)
    caption = (f"Run: signoff sim signoff/sram.toml qcrit --corner {','.join(pc.CORNERS)} "
               f"(nominal, schematic cell12t and cell6t, each cell written through its access path "
               f"and struck 20 ns later; double-exponential pulse, 5 ps rise, 50 ps fall). "
               f"{pc.run_date()}, circuits and benches of commit {pc.commit()}. Generator: scripts/plot_qcrit.py.")
    pc.save(fig, "qcrit", caption, "scripts/plot_qcrit.py")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
