#!/usr/bin/env python3
"""Writes docs/img/access_ses.png: read access time against the sense-enable setting SES, by corner.

Source, the cheapest honest one: the read bench (the whole macro, extracted tiles) runs only at
the chosen setting, spice/ses.sp (its deck ties SES by kit tie cells, so `--at` cannot move it);
the sedelay bench (the delay line with its 16 sense amps' load) gives its delay d_k for every
setting k in one transient. So at each corner

    access(k) = access(chosen) + d_k - d_chosen

is the read bench's access moved by the delay line's own step. It takes the sense amp, latch
and output time as it is at the chosen setting; at earlier settings the split at SE is smaller
and the sense amp slower (or wrong), so the points left of the chosen one are optimistic. Only
the chosen setting's point is a full-macro simulation (drawn filled).

Runs: `signoff sim signoff/sram.toml read --corner NAME` and `signoff sim scripts/crossings.toml
sedelay --corner NAME` (the block benches' configuration) at the five corners, nominal.

usage: scripts/plot_access.py [--reuse]
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_common as pc  # noqa: E402

SETTINGS = 16
# the block bench of the delay line is not in the sign-off configuration; the crossings'
# configuration (signoff/sram.toml and the block benches sa, sedelay) holds it
SEDELAY_CONFIG = "scripts/crossings.toml"


def ses_setting(text: str) -> int:
    """The setting that spice/ses.sp ties: SESi on sg13g2_tiehi is 1, on sg13g2_tielo 0."""
    bits = {}
    for m in re.finditer(r"^X\S*\s+SES([0-3])\s+\S+\s+\S+\s+sg13g2_tie(hi|lo)\s*$", text, re.M | re.I):
        i = int(m.group(1))
        if i in bits:
            raise pc.PlotError(f"ses.sp: SES{i} tied twice")
        bits[i] = 1 if m.group(2).lower() == "hi" else 0
    if sorted(bits) != [0, 1, 2, 3]:
        raise pc.PlotError(f"ses.sp: SES bits tied: {sorted(bits)}, not SES0..3")
    return sum(b << i for i, b in bits.items())


def delays(figs: dict[str, float]) -> np.ndarray:
    """d0_ns .. d15_ns of one sedelay run; a missing or non-positive delay fails."""
    d = []
    for k in range(SETTINGS):
        v = figs.get(f"d{k}_ns")
        if v is None or not np.isfinite(v) or v <= 0:
            raise pc.PlotError(f"sedelay: d{k}_ns = {v}")
        d.append(v)
    return np.array(d)


def access_by_setting(t_access_chosen: float, d: np.ndarray, chosen: int) -> np.ndarray:
    """access(k) = access(chosen) + d_k - d_chosen, for every setting k."""
    d = np.asarray(d, dtype=float)
    if d.shape != (SETTINGS,) or not 0 <= chosen < SETTINGS:
        raise pc.PlotError(f"{d.shape} delays, chosen setting {chosen}")
    if not np.isfinite(t_access_chosen) or t_access_chosen <= 0:
        raise pc.PlotError(f"access at the chosen setting: {t_access_chosen}")
    return t_access_chosen + d - d[chosen]


def main(argv: list[str]) -> int:
    reuse = "--reuse" in argv
    chosen = ses_setting((pc.ROOT / "spice" / "ses.sp").read_text())
    fig, ax = pc.new_figure()
    k = np.arange(SETTINGS)
    notes, top = [], 0.0
    for i, corner in enumerate(pc.CORNERS):
        out_r = pc.BUILD / f"read_{corner}"
        pc.signoff_sim("read", corner, out_r, reuse=reuse)
        (fr,) = pc.run_folders(out_r, "read")
        fread = pc.figures(pc.run_log(fr))
        out_s = pc.BUILD / f"sedelay_{corner}"
        pc.signoff_sim("sedelay", corner, out_s, reuse=reuse, config=SEDELAY_CONFIG)
        (fs,) = pc.run_folders(out_s, "sedelay")
        d = delays(pc.figures(pc.run_log(fs)))
        if "t_access_ns" not in fread:
            raise pc.PlotError(f"read at {corner}: no t_access_ns")
        acc = access_by_setting(fread["t_access_ns"], d, chosen)
        top = max(top, float(np.max(acc)))
        ax.plot(k, acc, "o-", ms=3, lw=1, color=f"C{i}", mfc="none", label=corner)
        ax.plot([chosen], [fread["t_access_ns"]], "o", ms=6, color=f"C{i}")
        notes.append(f"{corner[:2]} {fread['t_access_ns']:.2f} ns")
    ax.axhline(8, color="k", lw=0.8)
    ax.text(0.1, 8.1, "8 ns limit (ss, 1.08 V, 125 C)", ha="left", fontsize=7)
    ax.axhline(5, color="k", lw=0.8, ls="--")
    ax.text(0.1, 5.1, "5 ns stretch", ha="left", fontsize=7)
    ax.axvline(chosen, color="0.6", lw=0.6, ls=":")
    ax.set_xticks(k)
    ax.set_xlabel(f"SES setting (chosen: {chosen}, spice/ses.sp)")
    ax.set_ylabel("read access, WLN 50 % to Q 50 % / ns")
    ax.set_ylim(0, 1.05 * top)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0.0, 0.9))
    ax.set_title("Read access against the sense-enable setting (filled: the macro simulated; "
                 "open: shifted by the delay line's steps)", fontsize=9)
    fig.subplots_adjust(left=0.08, right=0.98, top=0.93, bottom=0.22)
    caption = (f"Runs: signoff sim signoff/sram.toml read and signoff sim scripts/crossings.toml sedelay, "
               f"each at the five corners, "
               f"nominal (read at SES {chosen}: {', '.join(notes)}). Open points = read access at "
               f"SES {chosen} + (sedelay d_k - d_{chosen}): an estimate that keeps the sense amp's "
               f"time of SES {chosen}; optimistic at earlier settings, where the split is smaller. "
               f"{pc.run_date()}, circuits and benches of commit {pc.commit()}. Generator: scripts/plot_access.py.")
    pc.save(fig, "access_ses", caption, "scripts/plot_access.py")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
