#!/usr/bin/env python3
"""Writes docs/img/wellbias.png: the array's n-well forward bias VDD - VNW against temperature at
the five corners, and its start-up from power-up.

Left: the wellbias bench (benches/wellbias.sp, DC: the generator spice/wellbias.sp with the whole
array's well as load) through `signoff sim signoff/sram.toml wellbias --corner <the five> --at
temp=-40,27,85,125`, each corner at its own supply; its figure dv_v. The bench's rows add ff at
1.08 V (row wellbias_fast_hot_1v08), drawn as open markers. The rows' budgets are drawn: at least
0.25 V at ss 1.08 V -40 C, at most 0.45 V everywhere, at most 0.2 V at fast and hot (ff and sf at
125 C).

Right: the start-up bench (benches/wbstart.sp) through `signoff sim signoff/sram.toml wbstart
--corner ss_1v08_125c --at temp=-40,125`, then a hand deck made from each run's run.sp: the same
circuit, operating point and 100 ns ramp transient (ramp end + 2 us), with VDD, VNW and the
start-up aid's enable written out. Its printed dv_settled_v and err_2us_100ns_mv must equal the
run's. The settled level (the DC operating point, as the bench defines it) is marked.

usage: scripts/plot_wellbias.py [--reuse]
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_common as pc  # noqa: E402

TEMPS = (-40.0, 27.0, 85.0, 125.0)
START_CORNER, START_TEMPS = "ss_1v08_125c", (125.0, -40.0)
# the row wellbias_fast_hot_1v08's supply; signoff runs it at every corner named, the plot draws ff
EXTRA = ("ff_1v32_m40c", 1.08)
FLOOR_V, CEILING_V, FAST_HOT_V = 0.25, 0.45, 0.2
SAVES = ["v(vdd)", "v(vnw)", "v(xwb.en)"]
# the bench's own transient for its 100 ns ramp (benches/wbstart.sp), with the waveforms written
START_CONTROL = [
    "op",
    "let dvs = v(vdd) - v(vnw)",
    'set dvset = "$&dvs"',
    'echo "dv_settled_v = $&dvs"',
    "alterparam tr = 100ns",
    "reset",
    "let tm = 100ns + 2u",
    "tran 2n $&tm",
    "let n = length(time) - 1",
    "let err = abs(v(vdd)[n] - v(vnw)[n] - $dvset) * 1000",
    "let aid = v(xwb.en)[n] gt v(vdd)[n] / 2",
    'echo "err_2us_100ns_mv = $&err"',
    'echo "aid_on_2us_100ns = $&aid"',
    "set wr_singlescale",
    "set wr_vecnames",
    "wrdata wbstart_waves.dat " + " ".join(SAVES),
]


def folder_point(name: str) -> tuple[str, float, float | None] | None:
    """(corner, temperature, supply or None for the corner's own) of a run folder
    CORNER_temp_T[_vdd_V]; None for a folder of no corner of the plot. Garbled names fail."""
    m = re.fullmatch(r"(\w+?)_temp_(-?\d+(?:\.\d*)?)(?:_vdd_(\d+(?:\.\d*)?))?", name)
    if m is None:
        raise pc.PlotError(f"{name}: not a CORNER_temp_T run folder")
    if m.group(1) not in pc.CORNERS:
        return None
    return m.group(1), float(m.group(2)), None if m.group(3) is None else float(m.group(3))


def well_level(figs: dict[str, float], where: str) -> float:
    """dv_v of one run; missing, non-finite or outside 0..1.5 V fails."""
    v = figs.get("dv_v")
    if v is None:
        raise pc.PlotError(f"wellbias at {where}: dv_v missing")
    if not np.isfinite(v) or not 0.0 <= v <= 1.5:
        raise pc.PlotError(f"wellbias at {where}: dv_v = {v}")
    return v


def levels(out: Path) -> dict[tuple[str, float | None], dict[float, float]]:
    """(corner, supply) -> {temperature: VDD - VNW} from the run folders; every corner at its own
    supply must have every temperature of TEMPS."""
    data: dict[tuple[str, float | None], dict[float, float]] = {}
    for folder in pc.run_folders(out, "wellbias"):
        point = folder_point(folder.name)
        if point is None:
            raise pc.PlotError(f"{folder}: not a corner of the plot")
        corner, temp, vdd = point
        data.setdefault((corner, vdd), {})[temp] = well_level(pc.figures(pc.run_log(folder)),
                                                              folder.name)
    for corner in pc.CORNERS:
        have = data.get((corner, None), {})
        missing = [t for t in TEMPS if t not in have]
        if missing:
            raise pc.PlotError(f"wellbias: no run of {corner} at {missing} C")
    return data


def start_figures(log: str, where: str) -> dict[str, float]:
    """dv_settled_v, err_2us_100ns_mv and aid_on_2us_100ns of a wbstart run or hand deck."""
    figs = pc.figures(log)
    out = {}
    for k in ("dv_settled_v", "err_2us_100ns_mv", "aid_on_2us_100ns"):
        v = figs.get(k)
        if v is None or not np.isfinite(v):
            raise pc.PlotError(f"wbstart at {where}: {k} = {v}")
        out[k] = v
    if out["aid_on_2us_100ns"] not in (0.0, 1.0) or out["err_2us_100ns_mv"] < 0:
        raise pc.PlotError(f"wbstart at {where}: {out}")
    return out


def aid_release_us(t_us: np.ndarray, en: np.ndarray, vdd: np.ndarray) -> float | None:
    """The last instant (us) at which the aid's enable falls through VDD/2; None if it is still
    above at the end, or never was above after the supply rose."""
    on = en > vdd / 2
    if on[-1] or not on.any():
        return None
    i = np.flatnonzero(on)[-1]
    f = (en[i] - vdd[i] / 2) / ((en[i] - vdd[i] / 2) - (en[i + 1] - vdd[i + 1] / 2))
    return float(t_us[i] + f * (t_us[i + 1] - t_us[i]))


def start_up(temp: float, out: Path, reuse: bool):
    """The hand deck of the wbstart run at TEMP: its figures (checked against the run's) and
    waveforms."""
    name = f"{START_CORNER}_temp_{temp:.1f}"
    folder = pc.run_folder(out, "wbstart", name)
    ran = start_figures(pc.run_log(folder), name)
    deck = pc.hand_deck(folder / "run.sp", SAVES, START_CONTROL)
    log = pc.run_ngspice(deck, folder, out / "spice", "plot_wbstart.sp", reuse=reuse)
    hand = start_figures(log, name + " (hand deck)")
    for k in ran:
        if not math.isclose(ran[k], hand[k], rel_tol=1e-6, abs_tol=1e-9):
            raise pc.PlotError(f"{name} {k}: signoff run {ran[k]} against hand deck {hand[k]}")
    return hand, pc.read_wrdata(folder / "wbstart_waves.dat")


def main(argv: list[str]) -> int:
    reuse = "--reuse" in argv
    out_dc = pc.BUILD / "wellbias_temps"
    pc.signoff_sim("wellbias", ",".join(pc.CORNERS), out_dc, jobs=2, reuse=reuse,
                   at={"temp": ",".join(f"{t:g}" for t in TEMPS)})
    data = levels(out_dc)
    out_st = pc.BUILD / "wellbias_start"
    pc.signoff_sim("wbstart", START_CORNER, out_st, jobs=2, reuse=reuse,
                   at={"temp": ",".join(f"{t:g}" for t in START_TEMPS)})

    fig, (ax, bx) = pc.new_figure(1, 2, gridspec_kw=dict(width_ratios=[1.05, 1]))
    for i, corner in enumerate(pc.CORNERS):
        pts = data[(corner, None)]
        ax.plot(TEMPS, [pts[t] for t in TEMPS], "o-", color=f"C{i}", ms=4, lw=1.2, label=corner)
    corner, vdd = EXTRA
    pts = data.get(EXTRA, {})
    if not pts:
        raise pc.PlotError(f"wellbias: no run of {corner} at {vdd:g} V")
    ts = sorted(pts)
    ax.plot(ts, [pts[t] for t in ts], "o:", color=f"C{pc.CORNERS.index(corner)}", mfc="white",
            ms=4, lw=0.9, label=f"{corner.split('_')[0]} at {vdd:g} V")
    ax.axhline(CEILING_V, color="k", lw=0.8, ls="--")
    ax.text(-45, CEILING_V + 0.006, "at most 0.45 V, every corner", fontsize=7)
    ax.hlines(FLOOR_V, -50, -30, color="C1", lw=2)
    ax.annotate("at least 0.25 V\nss 1.08 V -40 C", (-40, FLOOR_V), (-45, FLOOR_V - 0.075),
                fontsize=7, color="C1", arrowprops=dict(arrowstyle="-", color="C1", lw=0.6))
    ax.hlines(FAST_HOT_V, 115, 135, color="C2", lw=2)
    ax.annotate("at most 0.2 V\nff, sf at 125 C", (125, FAST_HOT_V), (135, 0.34), fontsize=7,
                color="C2", ha="right", arrowprops=dict(arrowstyle="-", color="C2", lw=0.6))
    ax.set_xlim(-55, 140)
    ax.set_ylim(0.0, 0.5)
    ax.set_xticks(TEMPS)
    ax.set_xlabel("temperature / C")
    ax.set_ylabel("VDD - VNW / V")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6.5, loc="lower left", ncol=2)
    ax.set_title("Settled level (DC), each corner at its supply", fontsize=9)

    notes, top = [], 0.5
    for j, temp in enumerate(START_TEMPS):
        figs, w = start_up(temp, out_st, reuse)
        t = w[list(w)[0]] * 1e6
        dv = w["v(vdd)"] - w["v(vnw)"]
        col = "C3" if temp > 0 else "C0"
        bx.plot(t, dv, color=col, lw=1.2, label=f"ss 1.08 V {temp:g} C")
        bx.axhline(figs["dv_settled_v"], color=col, lw=0.8, ls=":")
        bx.text(t[-1], figs["dv_settled_v"] + 0.008, f"settled {figs['dv_settled_v']:.3f} V",
                color=col, fontsize=7, ha="right", va="bottom")
        k = int(np.argmax(dv))
        top = max(top, dv[k])
        if dv[k] > figs["dv_settled_v"] + 0.02:
            bx.annotate(f"peak {dv[k]:.3f} V at {t[k] * 1000:.0f} ns", (t[k], dv[k]),
                        (t[k] + 0.12, dv[k] + (0.01 if j else -0.05)), fontsize=7, color=col,
                        arrowprops=dict(arrowstyle="-", color=col, lw=0.6))
        rel = aid_release_us(t, w["v(xwb.en)"], w["v(vdd)"])
        if rel is not None:
            bx.plot(rel, np.interp(rel, t, dv), "v", color=col, ms=6)
        elif figs["aid_on_2us_100ns"]:
            bx.text(t[-1], figs["dv_settled_v"] - 0.01, "aid still on at the end", color=col,
                    fontsize=7, ha="right", va="top")
        notes.append(f"{temp:g} C: peak {dv[k]:.3f} V, settled {figs['dv_settled_v']:.4f} V, "
                     f"{figs['err_2us_100ns_mv']:.2f} mV from it at 2.1 us, aid "
                     + ("still on then" if figs["aid_on_2us_100ns"] else
                        f"off from {rel:.2f} us" if rel is not None else "off"))
    bx.axvline(0.1, color="0.6", lw=0.6, ls=":")
    bx.text(0.11, 0.005, "ramp end", fontsize=7, color="0.4")
    bx.set_xlim(0, t[-1])
    bx.set_ylim(0.0, max(0.5, np.ceil((top + 0.03) * 20) / 20))
    bx.set_xlabel("time / us (VDD ramps 0 to 1.08 V in 100 ns)")
    bx.grid(alpha=0.3)
    bx.legend(fontsize=7, loc="upper right")
    bx.set_title("Start-up, ss 1.08 V (triangle: start-up aid lets go)", fontsize=9)
    fig.subplots_adjust(left=0.08, right=0.98, top=0.93, bottom=0.24, wspace=0.18)
    caption = (f"Runs: signoff sim signoff/sram.toml wellbias --corner {','.join(pc.CORNERS)} "
               f"--at temp={','.join(f'{t:g}' for t in TEMPS)} (schematic, the whole array's well "
               f"as load; open markers: ff at 1.08 V, a row of the bench); signoff sim "
               f"signoff/sram.toml wbstart --corner {START_CORNER} --at "
               f"temp={','.join(f'{t:g}' for t in START_TEMPS)}, then a hand deck of each run.sp "
               f"with the waveforms written out (its figures agree with the run's; "
               f"{'; '.join(notes)}). {pc.run_date()}, circuits and benches of commit "
               f"{pc.commit()}. Generator: scripts/plot_wellbias.py.")
    pc.save(fig, "wellbias", caption, "scripts/plot_wellbias.py")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
