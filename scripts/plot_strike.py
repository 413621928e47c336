#!/usr/bin/env python3
"""Writes docs/img/strike_s0.png (tt and ss) and docs/img/strike_s0_cold.png (ss, 1.08 V, -40 C):
70 fC on S0 of a cell holding 1, and its recovery.

Runs the strike bench (two drawn tiles, extracted, written through the real row decoder, precharge
and write drivers; the 6T reference cells) through `signoff sim signoff/sram.toml strike --corner
NAME`, which prints its flip counts, then a hand deck made from that run's run.sp: the same deck
with Q, QN, S0 and S1 of the struck cell (tile a, row 1, column 0) and of its unstruck twin (row 1,
column 1, same data) written out after the bench's own measures. Plotted: the strike 20 ns after
the cell's write wordline closed (the weak 0 that a write leaves) and the strike 0.5 ns after the
row's read wordline closed (the bench's hardest start), struck node S0 into which 70 fC flow.

usage: scripts/plot_strike.py [--reuse]
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_common as pc  # noqa: E402

CORNERS = ("tt_1v20_27c", "ss_1v08_125c")
STRUCK, TWIN = "xta.x1_0", "xta.x1_1"
NODES = ("q", "qn", "s0", "s1")


def strike_times(run_sp: Path, cell_node: str) -> list[float]:
    """Start times (ns) of the strike sources on CELL_NODE, from the deck's EXP sources."""
    pat = re.compile(r"^I\S+\s+(\S+)\s+(\S+)\s+EXP\(\s*\S+\s+\S+\s+(\S+)", re.I)
    times = []
    for ln in run_sp.read_text().splitlines():
        m = pat.match(ln)
        if m and cell_node in (m.group(1), m.group(2)):
            times.append(float(m.group(3)) * 1e9)
    if not times:
        raise pc.PlotError(f"{run_sp}: no strike on {cell_node}")
    return sorted(times)


def probe(run_sp: Path, cell: str, node: str) -> str:
    """The name the run gives CELL's NODE in its .save line (extracted tiles: x.y_n)."""
    save = next((ln for ln in run_sp.read_text().splitlines() if ln.lower().startswith(".save")), "")
    for cand in (f"v({cell}.{node})", f"v({cell}_{node})"):
        if cand in save.split():
            return cand
    raise pc.PlotError(f"{run_sp}: {cell} {node} not saved by the bench")


def run_corner(corner: str, folder_name: str, reuse: bool):
    """The strike bench at CORNER through signoff, then the hand deck in its run folder
    FOLDER_NAME: the nominal run (named as the corner), or the cold rows' run beside it
    (CORNER_temp_-40), which signoff makes for the project's rows strike_*_cold."""
    out = pc.BUILD / f"strike_{corner}"
    pc.signoff_sim("strike", corner, out, reuse=reuse)
    folder = pc.run_folder(out, "strike", folder_name)
    run_sp = folder / "run.sp"
    figs = pc.figures(pc.run_log(folder))
    names = {(c, n): probe(run_sp, c, n) for c in (STRUCK, TWIN) for n in NODES}
    s0 = names[(STRUCK, "s0")][2:-1]
    times = strike_times(run_sp, s0)
    if len(times) != 3:
        raise pc.PlotError(f"{folder_name}: {len(times)} strikes on S0, the bench has three")
    saves = list(names.values())
    ctrl = pc.bench_control(run_sp) + ["set wr_singlescale", "set wr_vecnames", "linearize",
                                    "wrdata strike_waves.dat " + " ".join(saves)]
    deck = pc.hand_deck(run_sp, saves, ctrl)
    log = pc.run_ngspice(deck, folder, out / "spice", "plot_strike.sp", reuse=reuse)
    hand = pc.figures(log)
    for k in ("flips_s0", "flips_written", "flips_after_read"):
        if k not in figs or figs[k] != hand.get(k):
            raise pc.PlotError(f"{folder_name} {k}: signoff run {figs.get(k)} against hand deck {hand.get(k)}")
    return figs, times, names, pc.read_wrdata(folder / "strike_waves.dat")


def draw(rows: list[tuple[str, str, str]], name: str, reuse: bool) -> None:
    """One row of two panels (after a write, after a read) for each (corner, run folder, title)."""
    fig, axes = pc.new_figure(len(rows), 2, sharey=True, squeeze=False)
    colors = dict(q="C0", qn="C3", s0="C2", s1="C1")
    summary, corners = [], []
    for r, (corner, folder_name, title) in enumerate(rows):
        figs, times, names, w = run_corner(corner, folder_name, reuse)
        t = w[list(w)[0]] * 1e9
        for c, (ts, start) in enumerate(((times[1], "20 ns after the write"),
                                         (times[2], "0.5 ns after a read"))):
            ax = axes[r][c]
            keep = (t >= ts - 1) & (t <= ts + 9)
            for n in NODES:
                ax.plot(t[keep] - ts, w[names[(STRUCK, n)]][keep], color=colors[n], lw=1.3,
                        label=f"{n.upper()} struck cell")
                ax.plot(t[keep] - ts, w[names[(TWIN, n)]][keep], color=colors[n], lw=0.8,
                        ls="--", label=f"{n.upper()} twin")
            ax.axvline(5, color="0.6", lw=0.6, ls=":")
            ax.set_title(f"{title}: 70 fC into S0 (state 1), {start}", fontsize=8)
            ax.grid(alpha=0.3)
            if c == 0:
                ax.set_ylabel("V")
            if r == len(rows) - 1:
                ax.set_xlabel("ns after the strike (dotted: the judge at +5 ns)")
        summary.append(f"{title}: flips_s0 {figs['flips_s0']:.0f}, all strikes "
                       f"{figs['flips_written']:.0f} written / "
                       f"{figs['flips_after_read']:.0f} after read, unwritten "
                       f"{figs.get('unwritten', float('nan')):.0f}")
        if corner not in corners:
            corners.append(corner)
    handles, labels = axes[0][0].get_legend_handles_labels()
    fig.legend(handles, labels, fontsize=6.5, ncol=8, loc="lower center",
               bbox_to_anchor=(0.5, 0.085), frameon=False, handlelength=1.5, columnspacing=1.0)
    fig.subplots_adjust(left=0.07, right=0.98, top=0.94, bottom=0.24, hspace=0.3, wspace=0.06)
    caption = (f"Runs: signoff sim signoff/sram.toml strike --corner {' and '.join(corners)} "
               f"(tiles extracted; {'; '.join(summary)}), then a hand deck of each run.sp with "
               f"these nodes saved (its flip counts agree with the run's). Solid: struck cell; "
               f"dashed: its unstruck twin. {pc.run_date()}, circuits and benches of commit "
               f"{pc.commit()}. Generator: scripts/plot_strike.py.")
    pc.save(fig, name, caption, "scripts/plot_strike.py")


def main(argv: list[str]) -> int:
    reuse = "--reuse" in argv
    draw([(c, c, c) for c in CORNERS], "strike_s0", reuse)
    # ss 1.08 V -40 C, the crossing where the weak 0 is highest (rows strike_*_cold)
    draw([("ss_1v08_125c", "ss_1v08_125c_temp_-40", "ss 1.08 V -40 C")], "strike_s0_cold", reuse)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
