#!/usr/bin/env python3
"""Writes docs/img/recovery.png: strike recovery and write completion by condition (bar chart),
with the highest 0-node level before a strike beside them.

Runs the strike bench (two drawn tiles, extracted, written through the real row decoder, precharge
and write drivers; every cell struck in hold, 20 ns after its write and 0.5 ns after a read)
through `signoff sim signoff/sram.toml strike -j 6` with no --corner, which runs the conditions
of the bench's rows: the five corners, nominal, and ss 1.08 V at -40 C (the rows *_cold). Plotted
from each run's printed figures:
  recovery_ns        the longest strike recovery (row strike_recovery, at most 5 ns)
  write_complete_ns  the longest write completion of the bench's 48 cell writes (row
                     write_complete, at most 20 ns)
  weak0_max_v        the highest 0 node of the Q/QN pair 50 ps before a strike
A figure the bench marks as a lower bound (recovery_open or write_open above 0) is drawn hatched
and labelled '>'; a figure missing, not a number or printed as failed fails the plot.

usage: scripts/plot_recovery.py [--reuse]
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_common as pc  # noqa: E402

BENCH = "strike"
JOBS = 6
COLD = ("ss_1v08_125c", -40.0)
# (corner, temperature or None for the corner's own), in the plot's order
CONDITIONS = [(c, None) for c in pc.CORNERS] + [COLD]
RECOVERY_MAX_NS, WRITE_MAX_NS = 5.0, 20.0


def label(cond: tuple[str, float | None]) -> str:
    corner, temp = cond
    return corner if temp is None else f"{corner}\nat {temp:g} C"


def condition(folder_name: str) -> tuple[str, float | None]:
    """The (corner, temperature) of a run folder: CORNER for the corner's own temperature,
    CORNER_temp_T for a row's `at`. Anything else fails."""
    m = re.fullmatch(r"(\w+?)(?:_temp_(-?\d+(?:\.\d*)?))?", folder_name)
    if m is None or m.group(1) not in pc.CORNERS:
        raise pc.PlotError(f"{folder_name}: not a corner's run folder")
    return m.group(1), None if m.group(2) is None else float(m.group(2))


def strike_figures(log: str, where: str) -> dict[str, float]:
    """recovery_ns, write_complete_ns, weak0_max_v and the lower-bound counts recovery_open and
    write_open from one run's log; missing, failed or garbled figures fail."""
    if re.search(r"^\s*write_complete_ns\s*=\s*failed", log, re.M):
        raise pc.PlotError(f"{BENCH} at {where}: write_complete_ns = failed")
    figs = pc.figures(log)
    out = {}
    for k in ("recovery_ns", "write_complete_ns", "weak0_max_v", "recovery_open", "write_open"):
        v = figs.get(k)
        if v is None:
            raise pc.PlotError(f"{BENCH} at {where}: {k} missing")
        if not np.isfinite(v) or v < 0:
            raise pc.PlotError(f"{BENCH} at {where}: {k} = {v}")
        if k.endswith("_open") and v != int(v):
            raise pc.PlotError(f"{BENCH} at {where}: {k} = {v}, not a count")
        out[k] = v
    if out["weak0_max_v"] > 1.5:
        raise pc.PlotError(f"{BENCH} at {where}: weak0_max_v = {out['weak0_max_v']}, above any supply")
    return out


def signoff_rows(bench: str, out: Path, jobs: int, reuse: bool) -> str:
    """BENCH at the conditions of its own rows (no --corner), nominal; as pc.signoff_sim, whose
    --corner would run every row's `at` at each corner named (and so the cold run at all five)."""
    out = Path(out)
    cmd = ["signoff", "sim", pc.CONFIG, bench, "--samples", "0", "-j", str(jobs), "--out", str(out)]
    done = out / "signoff_sim.done"
    stamp = [" ".join(cmd), pc.commit()]
    if reuse and done.is_file() and done.read_text().splitlines() == stamp:
        print("reusing", out, flush=True)
        return (out / "signoff_sim.log").read_text()
    print("+", " ".join(cmd), flush=True)
    p = subprocess.run(cmd, cwd=pc.ROOT, text=True, capture_output=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.log").write_text(p.stdout + p.stderr)
    if p.returncode not in (0, 1):
        raise pc.PlotError(f"{' '.join(cmd)}: exit {p.returncode}\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    done.write_text("\n".join(stamp) + "\n")
    return p.stdout


def collect(out: Path) -> dict[tuple[str, float | None], dict[str, float]]:
    """Every condition's figures from the run folders in OUT; a condition missing or a run folder
    of another condition fails."""
    data = {}
    for folder in pc.run_folders(out, BENCH):
        cond = condition(folder.name)
        if cond not in CONDITIONS:
            raise pc.PlotError(f"{folder}: {cond} is not one of the plot's conditions")
        data[cond] = strike_figures(pc.run_log(folder), folder.name)
    missing = [label(c).replace("\n", " ") for c in CONDITIONS if c not in data]
    if missing:
        raise pc.PlotError(f"{BENCH}: no run at {missing}")
    return data


def main(argv: list[str]) -> int:
    reuse = "--reuse" in argv
    out = pc.BUILD / "recovery"
    signoff_rows(BENCH, out, JOBS, reuse)
    data = collect(out)

    fig = pc.plt.figure(figsize=(8, 5), dpi=100)
    gs = fig.add_gridspec(1, 2, width_ratios=[3.2, 1], wspace=0.28)
    ax, aw = fig.add_subplot(gs[0]), fig.add_subplot(gs[1])
    x = np.arange(len(CONDITIONS))
    width = 0.38
    for k, (key, openkey, col, name) in enumerate((
            ("recovery_ns", "recovery_open", "C0", "strike recovery (longest)"),
            ("write_complete_ns", "write_open", "C1", "write completion (longest)"))):
        for i, cond in enumerate(CONDITIONS):
            v, bound = data[cond][key], data[cond][openkey] > 0
            xx = x[i] + (k - 0.5) * width
            ax.bar(xx, v, width, color=col, edgecolor=col, hatch="//" if bound else None,
                   alpha=0.45 if bound else 1.0, label=name if i == 0 else None)
            ax.text(xx, v + 0.3, (">" if bound else "") + f"{v:.2f}", ha="center", va="bottom",
                    fontsize=7)
    ax.axhline(RECOVERY_MAX_NS, color="C0", lw=0.9, ls="--")
    ax.axhline(WRITE_MAX_NS, color="C1", lw=0.9, ls="--")
    ax.text(len(CONDITIONS) - 0.55, RECOVERY_MAX_NS + 0.3, "recovery: at most 5 ns", ha="right",
            fontsize=7, color="C0")
    ax.text(len(CONDITIONS) - 0.55, WRITE_MAX_NS + 0.3, "write completion: at most 20 ns",
            ha="right", fontsize=7, color="C1")
    ax.set_xticks(x, [label(c) for c in CONDITIONS], fontsize=7)
    ax.set_ylabel("ns")
    ax.set_ylim(0, WRITE_MAX_NS * 1.25)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(axis="y", alpha=0.3)
    ax.set_title("Strike recovery and write completion, every struck cell and write", fontsize=9)

    w0 = [data[c]["weak0_max_v"] * 1000 for c in CONDITIONS]
    aw.barh(x, w0, 0.6, color="0.45")
    for i, v in enumerate(w0):
        aw.text(v, x[i], f" {v:.0f}", va="center", fontsize=7)
    aw.set_yticks(x, [label(c).replace("\n", " ") for c in CONDITIONS], fontsize=6)
    aw.invert_yaxis()
    aw.set_xlim(0, max(w0) * 1.35 if max(w0) > 0 else 1)
    aw.set_xlabel("mV", fontsize=8)
    aw.tick_params(axis="x", labelsize=7)
    aw.set_title("Highest 0 node of Q/QN\n50 ps before a strike", fontsize=8)
    fig.subplots_adjust(left=0.07, right=0.98, top=0.92, bottom=0.22)

    opens = "; ".join(f"{label(c).replace(chr(10), ' ')}: recovery_open {data[c]['recovery_open']:.0f}, "
                      f"write_open {data[c]['write_open']:.0f}"
                      for c in CONDITIONS if data[c]["recovery_open"] or data[c]["write_open"])
    caption = (f"Run: signoff sim signoff/sram.toml strike -j {JOBS} (the rows' six conditions: "
               f"the five corners, nominal, and ss_1v08_125c at -40 C; tiles extracted; 24 struck "
               f"cases, 48 cell writes a run). Recovery: strike to the last instant at which Q-QN "
               f"or S1-S0 has the wrong sign; write completion: WLN 50 % fall to both staying in "
               f"the written sign beyond 90 % of settled. "
               f"{'Hatched, >: lower bounds (' + opens + '). ' if opens else 'No lower bounds. '}"
               f"{pc.run_date()}, circuits and benches of commit {pc.commit()}. "
               f"Generator: scripts/plot_recovery.py.")
    pc.save(fig, "recovery", caption, "scripts/plot_recovery.py")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
