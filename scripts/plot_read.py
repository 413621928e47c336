#!/usr/bin/env python3
"""Writes docs/img/read_tt.png: a read of the macro at tt, row 15 column 15 (the far cell).

Runs the read bench (the whole macro, sram16x16, with the extracted tiles) through `signoff sim
signoff/sram.toml read --corner tt_1v20_27c`, which prints its figures (t_access_ns, split_mv), then
a hand deck made from that run's run.sp: the same deck with the cell's Q and QN, CLK and the
lines below saved and written out with wrdata after the bench's own measures. Plotted from 60 to
120 ns: the read of 1, the write of 0, the read of 0: WLN15, BL15 and BLN15, SE, the output Q15
and the cell's own Q and QN.

usage: scripts/plot_read.py [--reuse]   (--reuse: take a finished signoff run from build/plots)
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_common as pc  # noqa: E402
from gen_levels import cell_net  # noqa: E402

CORNER = "tt_1v20_27c"
CELL_Q = "xdut.xarr." + cell_net(15, 15, "q")
CELL_QN = "xdut.xarr." + cell_net(15, 15, "qn")
TRACES = [("v(clk)", "CLK"), ("v(xdut.wln15)", "WLN15"), ("v(xdut.bl15)", "BL15"),
          ("v(xdut.bln15)", "BLN15"), ("v(xdut.se)", "SE"), ("v(q15)", "Q15 (output)"),
          (f"v({CELL_Q})", "cell Q"), (f"v({CELL_QN})", "cell QN")]


def control(run_sp: Path) -> list[str]:
    """The bench's own .control lines with the traces written out after its measures."""
    return pc.bench_control(run_sp) + ["set wr_singlescale", "set wr_vecnames", "linearize",
                                       "wrdata read_waves.dat " + " ".join(t for t, _ in TRACES)]


def main(argv: list[str]) -> int:
    reuse = "--reuse" in argv
    out = pc.BUILD / f"read_{CORNER}"
    pc.signoff_sim("read", CORNER, out, reuse=reuse)
    (folder,) = pc.run_folders(out, "read")
    figs = pc.figures(pc.run_log(folder))
    run_sp = folder / "run.sp"
    saves = sorted({t for t, _ in TRACES} | {"v(vdda)"})
    deck = pc.hand_deck(run_sp, saves, control(run_sp))
    log = pc.run_ngspice(deck, folder, out / "spice", "plot_read.sp", reuse=reuse)
    hand = pc.figures(log)
    for k in ("t_access_ns", "split_mv"):
        if k not in figs or k not in hand or abs(figs[k] - hand[k]) > 1e-3 * abs(figs[k]) + 1e-6:
            raise pc.PlotError(f"{k}: signoff run {figs.get(k)} against hand deck {hand.get(k)}")
    w = pc.read_wrdata(folder / "read_waves.dat")
    t = w[list(w)[0]] * 1e9
    keep = (t >= 60) & (t <= 120)
    fig, axes = pc.new_figure(3, 1, sharex=True)
    groups = [[0, 1, 4], [2, 3], [5, 6, 7]]
    for ax, g in zip(axes, groups):
        for i in g:
            name, label = TRACES[i]
            style = dict(color="k", ls=":", lw=1.0) if label == "CLK" else dict(lw=1.1)
            ax.plot(t[keep], w[name][keep], label=label, **style)
        ax.set_ylabel("V")
        ax.legend(fontsize=7, loc="center right", ncol=1)
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time / ns")
    for x, txt in ((70, "read 1"), (90, "write 0"), (110, "read 0")):
        axes[0].text(x + 0.5, 0.45, txt, fontsize=8)
    axes[0].set_title(f"Read at tt, row 15 column 15: access {figs['t_access_ns']:.2f} ns "
                      f"(worst of 0 and 1), split at SE {figs['split_mv']:.0f} mV", fontsize=9)
    fig.subplots_adjust(left=0.08, right=0.98, top=0.93, bottom=0.16, hspace=0.12)
    caption = (f"Run: signoff sim signoff/sram.toml read --corner {CORNER} (the whole macro, the "
               f"2x4 tiles extracted, the rest schematic), then a hand deck of that run.sp with "
               f"these nodes saved (its measures agree with the run's). {pc.run_date()}, circuits and benches of commit "
               f"{pc.commit()}. Generator: scripts/plot_read.py.")
    pc.save(fig, "read_tt", caption, "scripts/plot_read.py")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
