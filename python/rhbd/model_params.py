"""Parameters of the real-number model (model/sram16x16_rn.sv) from block simulations.

`extract(workdir)` writes three short decks into `workdir`, runs each through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the corner that signoff set) and returns the model's parameters; any failed
simulation, missing or garbled figure raises ModelParamError. `plusargs(params)` gives the
simulator's command-line arguments, one `+name=value` a parameter.

The decks (each from the project's blocks, never a stored figure):

column   the read and write paths of one column at full load: spice/column16.sp's circuit, taken
         from that file (16 cell12t with a wlload on every wordline, precharge, wdrv, senseamp,
         the real rowdec, sedelay and ctrl, the control lines' loads), the chosen SE setting of
         spice/ses.sp, a 0 V ammeter between each bitline and the critical cell (row 15,
         farthest from the periphery). Four cycles of 20 ns at row 15:
         write 0 (the cell starts at 1), read, write 1, read. Its waveforms give:
           t_wl_ns      CLK fall (50 %) to WLN15 fall (50 %), the later of the four cycles
           t_wloff_ns   CLK rise (50 %) to WLN15 rise (50 %) at the end of a write, the earlier
           t_wldum_ns   WLN15 fall to WLDUM fall (both 50 %) in the reads, the later
           t_write_ns   WLN15 fall to the last of Q, QN, S0, S1 past VDD/2 in the written
                        direction, the slower of the two writes (NO_FLIP_NS when one never does)
           i_read_ua    mean current into the cell from the falling bitline between WLN15's fall
                        and SE's rise (charge over time), of the read whose line falls slowest
           c_bl_ff      that charge over the line's fall in the same window (C = Q / dV)
           q_read_fc, q_write_fc   charge a cycle of the macro: the shared periphery (ctrl,
                        rowdec, sedelay) once plus 16 times the column's own (cells and wlloads
                        on VDDA, precharge, wdrv and senseamp on VDDCOL), the worst read and
                        write cycle after the first (which holds the start from uic)
sed      sedelay alone, IN driven as WLDUM by a kit buffer, OUT loaded as the macro's SE line
         (one senseamp, the other 15 amps' SE gates and the line's wire as column16 has them, a
         kit inverter for ctrl's SE input); settings 0 and 15:
           t_se0_ns     IN fall to OUT rise (50 %) at setting 0
           t_step_ns    (delay at setting 15 - delay at setting 0) / 15
sa       senseamp alone, its bitlines held through 50 kOhm on 15 fF each (benches/sa.sp's load),
         one ngspice session, two bisections of 13 steps over -600..+600 mV (0.15 mV) on the
         signed split (BL - BLN):
           trip_up_mv   split above which a read turns Q from 0 to 1
           trip_dn_mv   split below which a read turns Q from 1 to 0
           t_sa_ns      SE rise to Q (50 %), at +-split_se_mv (the column's split at SE), the
                        slower of the rise and the fall (NO_RESOLVE_NS when Q does not turn)
         and the offset bound (the least split that every one of the macro's sense amps reads):
           os_bound_mv  = max(trip_up_mv, -trip_dn_mv, 0) + K_SIGMA x SIGMA_OS_MV, a trip
                        point at an end of the search taken as the full supply (unclip)

SIGMA_OS_MV is the sense amp's untrimmed offset sigma, which a corner run without mismatch can't
give: it is the figure of a stated mismatch run (docs/model.md, "Offset bound"). K_SIGMA = 4: 16
sense amps, each read both ways, P(|offset| > 4 sigma) = 6.3e-5 a amp, 1e-3 for the macro.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rhbd import wellpass

ROOT = Path(__file__).resolve().parents[2]
NGSPICE = "ngspice"

# offset bound (docs/model.md, "Offset bound"): the sense amp's offset sigma, TYPED IN from a run,
# not derived in the bench that uses it (the model bench runs at a corner without mismatch): the
# larger of the mismatch runs of model/offset.toml, 40 fixed-seed samples each (signoff sim,
# 2026-12-24, commit 9d915c2): trip points' sigma 40.5 / 40.6 mV at tt_1v20_27c, 41.3 / 41.4 mV at
# ss_1v08_125c. spice/senseamp.sp's devices have not changed since that commit (only its comments);
# a change to them needs that run again and this figure with it.
SIGMA_OS_MV = 41.4
K_SIGMA = 4.0
NO_FLIP_NS = 1000.0        # write time printed when the cell never flips within the run
# the sense amp's search: its range and steps (0.15 mV)
SA_LO_MV, SA_HI_MV, SA_STEPS = -600.0, 600.0, 13

T_CYC = 20.0               # ns, one access per cycle; CLK high for the first half
N_COLS = 16
# the column deck's cycles at row 15: (write?, data)
COLUMN_CYCLES = ((True, 0), (False, 0), (True, 1), (False, 1))

# order of the model's parameters (plusargs) and their units
PARAMS = ("vdd_v", "t_wl_ns", "t_wloff_ns", "t_wldum_ns", "t_se0_ns", "t_step_ns", "i_read_ua",
          "c_bl_ff", "os_bound_mv", "t_sa_ns", "t_write_ns", "q_read_fc", "q_write_fc")


class ModelParamError(RuntimeError):
    """A simulation that failed, or a figure that is missing or can't be read."""


# ---------------------------------------------------------------- waveforms

def crossing(t: np.ndarray, v: np.ndarray, level: float, edge: str, t_from: float,
             t_to: float = math.inf) -> float:
    """Time of the first crossing of `level` by v in the direction `edge` ('rise' or 'fall')
    within [t_from, t_to], linearly interpolated. Raises when there is none."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise ModelParamError("a waveform needs matching time and value arrays of 2 or more")
    a, b = v[:-1] - level, v[1:] - level
    hit = (a < 0) & (b >= 0) if edge == "rise" else (a > 0) & (b <= 0)
    ok = hit & (t[1:] >= t_from) & (t[:-1] <= t_to)
    idx = np.flatnonzero(ok)
    for i in idx:
        tc = t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i])
        if t_from <= tc <= t_to:
            return float(tc)
    raise ModelParamError(f"no {edge} through {level:.4g} between {t_from:.4g} and {t_to:.4g}")


def value_at(t: np.ndarray, v: np.ndarray, at: float) -> float:
    if not (t[0] <= at <= t[-1]):
        raise ModelParamError(f"time {at:.4g} is outside the waveform")
    return float(np.interp(at, t, v))


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoidal integral of y over [t0, t1] (interpolated ends). A window may start up to
    1 ps before the first point (a transient from uic writes its first point just after 0)."""
    if t0 < t[0] and t[0] - t0 <= 1e-12:
        t0 = float(t[0])
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ModelParamError(f"window [{t0:.4g}, {t1:.4g}] is outside the waveform")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt) if hasattr(np, "trapezoid") else np.trapz(yy, tt))


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames: a header
    line of names (the scale first), then rows of numbers. Raises on a missing, empty or garbled
    file."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as exc:
        raise ModelParamError(f"no waveform file {path}: {exc}") from exc
    lines = [ln for ln in lines if ln.strip()]
    if len(lines) < 3:
        raise ModelParamError(f"waveform file {path} is empty")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as exc:
        raise ModelParamError(f"waveform file {path} is garbled: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelParamError(f"waveform file {path} is garbled (columns or values)")
    return {n: data[:, i] for i, n in enumerate(names)}


# ---------------------------------------------------------------- figures from the column

def column_figures(w: dict[str, np.ndarray], vdd: float) -> dict[str, float]:
    """The column deck's parameters from its waveforms (times in s, voltages in V, currents in
    A; names as the deck writes them). Times out in ns, current in uA, capacitance in fF, charge
    in fC."""
    need = ("time", "v(clk)", "v(wln15)", "v(wldum)", "v(se)", "v(bl)", "v(bln)", "i(vibl)",
            "i(vibln)", "v(xc_15.q)", "v(xc_15.qn)", "v(xc_15.s0)", "v(xc_15.s1)",
            "i(vdda)", "i(vddsh)", "i(vddcol)")
    missing = [n for n in need if n not in w]
    if missing:
        raise ModelParamError(f"column waveforms lack {', '.join(missing)}")
    t = w["time"]
    half = vdd / 2
    ns = 1e-9
    t_wl, t_wloff, t_wldum, t_write = [], [], [], []
    reads = []
    q_rd, q_wr = [], []
    for k, (write, data) in enumerate(COLUMN_CYCLES):
        c0 = k * T_CYC * ns
        fall = c0 + T_CYC / 2 * ns          # CLK falls mid-cycle: the access phase
        end = c0 + T_CYC * ns
        tclk_f = crossing(t, w["v(clk)"], half, "fall", c0, end)
        twl_f = crossing(t, w["v(wln15)"], half, "fall", fall - 1 * ns, end)
        t_wl.append(twl_f - tclk_f)
        # charge of the cycle: VDD's supplies deliver -i (ngspice: current into the + node);
        # not the first cycle, which holds the start from uic
        if k > 0:
            q_sh = -integral(t, w["i(vddsh)"], c0, end)
            q_col = -integral(t, w["i(vddcol)"], c0, end) - integral(t, w["i(vdda)"], c0, end)
            (q_wr if write else q_rd).append(q_sh + N_COLS * q_col)
        if write:
            tclk_r = crossing(t, w["v(clk)"], half, "rise", end - 1 * ns, end + 2 * ns)
            twl_r = crossing(t, w["v(wln15)"], half, "rise", end - 1 * ns, end + 5 * ns)
            t_wloff.append(twl_r - tclk_r)
            # the cell flips when Q, QN, S0 and S1 have all passed VDD/2 the written way
            stop = min(end + T_CYC / 2 * ns, t[-1])
            dirs = {"q": "rise", "qn": "fall", "s1": "rise", "s0": "fall"} if data else \
                   {"q": "fall", "qn": "rise", "s1": "fall", "s0": "rise"}
            try:
                last = max(crossing(t, w[f"v(xc_15.{n})"], half, e, twl_f, stop)
                           for n, e in dirs.items())
                t_write.append(last - twl_f)
            except ModelParamError:
                t_write.append(NO_FLIP_NS * ns)
        else:
            t_wldum.append(crossing(t, w["v(wldum)"], half, "fall", twl_f - 1 * ns, end)
                           - twl_f)
            tse = crossing(t, w["v(se)"], half, "rise", twl_f, end)
            # reading 0 (Q low) discharges BL, reading 1 discharges BLN
            line, amm = ("v(bl)", "i(vibl)") if data == 0 else ("v(bln)", "i(vibln)")
            other = "v(bln)" if data == 0 else "v(bl)"
            q_cell = integral(t, w[amm], twl_f, tse)
            dv = value_at(t, w[line], twl_f) - value_at(t, w[line], tse)
            if dv <= 0 or q_cell <= 0:
                raise ModelParamError(f"read of {data}: the bitline did not fall "
                                      f"(dV = {dv:.4g} V, charge {q_cell:.4g} C)")
            split = value_at(t, w[other], tse) - value_at(t, w[line], tse)
            reads.append({"data": data, "i": q_cell / (tse - twl_f), "c": q_cell / dv,
                          "rate": dv / (tse - twl_f), "t_se": tse - twl_f, "split": split})
    slow = min(reads, key=lambda r: r["rate"])
    return {
        "t_wl_ns": max(t_wl) / ns,
        "t_wloff_ns": min(t_wloff) / ns,
        "t_wldum_ns": max(t_wldum) / ns,
        "t_write_ns": max(t_write) / ns,
        "i_read_ua": slow["i"] * 1e6,
        "c_bl_ff": slow["c"] * 1e15,
        "q_read_fc": max(q_rd) * 1e15,
        "q_write_fc": max(q_wr) * 1e15,
        # checks beside the parameters (figures no row judges)
        "col_t_se_ns": max(r["t_se"] for r in reads) / ns,
        "col_split_se_mv": min(r["split"] for r in reads) * 1e3,
        "i_read_0_ua": reads[0]["i"] * 1e6,
        "i_read_1_ua": reads[1]["i"] * 1e6,
    }


def os_bound(trip_up_mv: float, trip_dn_mv: float, sigma_mv: float = SIGMA_OS_MV,
             k: float = K_SIGMA) -> float:
    """The least split that reads right both ways at this corner plus k sigma of the offset."""
    for x in (trip_up_mv, trip_dn_mv, sigma_mv, k):
        if not math.isfinite(x):
            raise ModelParamError("offset bound from a figure that is not finite")
    return max(trip_up_mv, -trip_dn_mv, 0.0) + k * sigma_mv


NO_RESOLVE_NS = 1000.0     # resolve time printed when Q never turns the way the read asks


def sa_resolve(w: dict[str, np.ndarray], vdd: float, up: bool) -> float:
    """SE's second rise (the timed read, after T_SA ns) to Q's first crossing of VDD/2 the way
    the read asks (up: 0 to 1), ns; NO_RESOLVE_NS when Q never gets there in that read."""
    for n in ("time", "v(se)", "v(q)"):
        if n not in w:
            raise ModelParamError(f"sense amp waveforms lack {n}")
    t, half = w["time"], vdd / 2
    t1 = T_SA * 1e-9
    tse = crossing(t, w["v(se)"], half, "rise", t1)
    try:
        tq = crossing(t, w["v(q)"], half, "rise" if up else "fall", tse)
    except ModelParamError:
        return NO_RESOLVE_NS
    return (tq - tse) * 1e9


def unclip(trip_mv: float, vdd: float, lo_mv: float = SA_LO_MV, hi_mv: float = SA_HI_MV,
           steps: int = SA_STEPS) -> float:
    """A trip point as the search left it, or, when the search ended within two steps of an
    end of its range (the trip lies beyond), that end pushed out to the full supply, so that no
    split the model can give clears it."""
    res = (hi_mv - lo_mv) / 2 ** steps
    if trip_mv >= hi_mv - 2 * res:
        return 1000.0 * vdd
    if trip_mv <= lo_mv + 2 * res:
        return -1000.0 * vdd
    return trip_mv


def sed_figures(d0_ns: float, d15_ns: float) -> dict[str, float]:
    if not (0 < d0_ns < d15_ns):
        raise ModelParamError(f"SE delay not increasing: setting 0 {d0_ns} ns, 15 {d15_ns} ns")
    return {"t_se0_ns": d0_ns, "t_step_ns": (d15_ns - d0_ns) / 15.0}


# ---------------------------------------------------------------- SE setting

_TIE = re.compile(r"^\s*x\S*\s+(ses[0-3])\s+\S+\s+\S+\s+sg13g2_tie(hi|lo)\s*$", re.IGNORECASE)


def ses_setting(text: str) -> int:
    """The SE setting (0-15) that spice/ses.sp's tie cells give: SESi tied high adds 2**i.
    Raises unless each of SES0..3 is tied exactly once."""
    bits: dict[int, int] = {}
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        m = _TIE.match(line)
        if m:
            i = int(m.group(1)[3])
            if i in bits:
                raise ModelParamError(f"SES{i} is tied twice")
            bits[i] = 1 if m.group(2).lower() == "hi" else 0
    if sorted(bits) != [0, 1, 2, 3]:
        raise ModelParamError(f"SE setting: tie cells found for {sorted(bits)}, not SES0..3")
    return sum(b << i for i, b in bits.items())


# ---------------------------------------------------------------- running ngspice

_FIG = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
_BAD = re.compile(r"error|failed|abort|too small|singular|no such|not found|cannot|can't|"
                  r"non-existent|unknown model|stopped early", re.IGNORECASE)


def parse_figures(text: str, names: tuple[str, ...] | list[str]) -> dict[str, float]:
    """The named `name = number` figures of a run's output. Raises on an error line, a missing,
    repeated or non-finite figure."""
    got: dict[str, float] = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if not m and _BAD.search(line) and not line.lstrip().startswith("*"):
            raise ModelParamError(f"ngspice: {line.strip()}")
        if m and m.group(1) in names:
            name = m.group(1)
            if name in got:
                raise ModelParamError(f"figure {name} printed twice")
            try:
                val = float(m.group(2))
            except ValueError as exc:
                raise ModelParamError(f"figure {name} is not a number: {m.group(2)!r}") from exc
            if not math.isfinite(val):
                raise ModelParamError(f"figure {name} is not finite")
            got[name] = val
    missing = [n for n in names if n not in got]
    if missing:
        raise ModelParamError(f"figures missing: {', '.join(missing)}")
    return got


def run_deck(path: Path, workdir: Path) -> str:
    """Run one deck in batch mode in workdir; return its output. Raises when ngspice fails."""
    log = path.with_suffix(".log")
    t0 = time.monotonic()
    try:
        proc = subprocess.run([NGSPICE, "-b", str(path)], cwd=workdir, capture_output=True,
                              text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise ModelParamError(f"ngspice on {path.name}: {exc}") from exc
    out = proc.stdout + proc.stderr
    log.write_text(out)
    dt = time.monotonic() - t0
    print(f"rhbd.model_params: {path.name}: {dt:.1f} s", file=sys.stderr)
    if proc.returncode != 0:
        raise ModelParamError(f"ngspice on {path.name} exited {proc.returncode}: "
                              + " | ".join(out.strip().splitlines()[-3:]))
    return out


# ---------------------------------------------------------------- decks

def _pwl(points: list[tuple[float, str]]) -> str:
    return "pwl(" + " ".join(f"{t:g}n {v}" for t, v in points) + ")"


def _levels(vals: list[int], t_cyc: float = T_CYC) -> str:
    """PWL of a host input: vals[k] in cycle k, changing at CLK rise with 100 ps edges."""
    lv = lambda b: "{vdrv}" if b else "0"          # noqa: E731
    pts = [(0.0, lv(vals[0]))]
    for k in range(1, len(vals)):
        if vals[k] != vals[k - 1]:
            pts += [(k * t_cyc, lv(vals[k - 1])), (k * t_cyc + 0.1, lv(vals[k]))]
    return _pwl(pts)


def _clock(n: int) -> str:
    pts = [(0.0, "{vdrv}")]
    for k in range(n):
        pts += [(k * T_CYC + 10, "{vdrv}"), (k * T_CYC + 10.1, "0"),
                (k * T_CYC + 20, "0"), (k * T_CYC + 20.1, "{vdrv}")]
    return _pwl(pts)


def _head(title: str, header: str, netlist: str) -> list[str]:
    return [title, f".include \"{header}\"", f".include \"{netlist}\"",
            ".option method=gear reltol=1e-4"]


COLUMN16_PORTS = ("CLK A0 A1 A2 A3 WE D Q SES0 SES1 SES2 SES3 VDDA VDD VSS").split()


def column_body(level: str) -> list[str]:
    """The body of spice/column16.sp's subcircuit, for the column deck's top level: the column's
    own periphery (precharge, write driver, sense amp: instances Xpc, Xwd, Xsa) moved from VDD to
    VDDCOL, and the critical cell Xc_15 on BLC/BLNC, behind 0 V ammeters Vibl and Vibln from BL
    and BLN. Raises unless the level holds one column16 with the expected ports and exactly one
    of each of those instances."""
    lines = level.splitlines()
    heads = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt column16 ")]
    ends = [i for i, ln in enumerate(lines) if ln.lower().startswith(".ends")]
    if len(heads) != 1 or not ends or ends[-1] < heads[0]:
        raise ModelParamError("spice/column16.sp: no single .subckt column16 ... .ends")
    ports = lines[heads[0]].split()[2:]
    if [p.upper() for p in ports] != COLUMN16_PORTS:
        raise ModelParamError(f"column16's ports changed: {' '.join(ports)}")
    body = lines[heads[0] + 1:min(i for i in ends if i > heads[0])]
    out, seen = [], {"xpc": 0, "xwd": 0, "xsa": 0, "xc_15": 0}
    for ln in body:
        words = ln.split()
        name = words[0].lower() if words else ""
        if name in ("xpc", "xwd", "xsa"):
            seen[name] += 1
            words = ["VDDCOL" if w.upper() == "VDD" else w for w in words]
            ln = " ".join(words)
        elif name == "xc_15":
            seen[name] += 1
            if [w.upper() for w in words[1:3]] != ["BL", "BLN"]:
                raise ModelParamError(f"column16: the critical cell is not on BL BLN: {ln}")
            out += ["Vibl BL BLC 0", "Vibln BLN BLNC 0"]
            ln = " ".join([words[0], "BLC", "BLNC"] + words[3:])
        out.append(ln)
    if any(n != 1 for n in seen.values()):
        raise ModelParamError(f"column16: instances not found once each: {seen}")
    return out


def column_deck(header: str, netlist: str, wave: str, level: str) -> str:
    """The column deck (see the module's note): spice/column16.sp's circuit (`level`, its text)
    at the top level; its waveforms go to `wave`."""
    n = len(COLUMN_CYCLES)
    we = [1 if w else 0 for w, _ in COLUMN_CYCLES]
    d = [x for _, x in COLUMN_CYCLES]
    d = [d[0]] + [d[k] if COLUMN_CYCLES[k][0] else d[k - 1] for k in range(1, n)]
    L = _head("model column: read and write paths of one full-load column (rhbd.model_params)",
              header, netlist)
    L += [
        "* supplies: the shared periphery (ctrl, rowdec, sedelay on VDD), the column's own",
        "* periphery (precharge, wdrv, senseamp on VDDCOL) and the cells (VDDA) apart, for the",
        "* charge a cycle; VSS is the ground of the column's circuit",
        "Vdda vdda 0 {vdd}", "Vddsh vdd 0 {vdd}", "Vddcol vddcol 0 {vdd}", "Vdrv vdrv 0 {vdrv}",
        "Vss vss 0 0",
        "* host inputs through kit buffers on vdrv, 100 ps edges, changing at CLK rise",
        f"Vclk_in clk_in 0 {_clock(n)}", "Xbclk clk clk_in vdrv 0 sg13g2_buf_2",
    ]
    for b in range(4):
        L += [f"Va{b}_in a{b}_in 0 {_levels([1] * n)}", f"Xba{b} a{b} a{b}_in vdrv 0 sg13g2_buf_2"]
    L += [f"Vwe_in we_in 0 {_levels(we)}", "Xbwe we we_in vdrv 0 sg13g2_buf_2",
          f"Vd_in d_in 0 {_levels(d)}", "Xbd d d_in vdrv 0 sg13g2_buf_2",
          "* the SE setting of spice/ses.sp; Q on a kit inverter and 5 fF",
          "Xses ses0 ses1 ses2 ses3 vdrv 0 ses_setting",
          "Xld qb q vdrv 0 sg13g2_inv_1", "Xcl q 0 cparasitic c=5f",
          "* the column: spice/column16.sp's circuit (the critical cell behind 0 V ammeters)"]
    L += column_body(level)
    L += ["* start: the critical cell holds 1 (the first write flips it); the others alternate"]
    for r in range(16):
        one = (r % 2 == 1)
        hi, lo = "{vdd}", "0"
        L.append(f".ic v(xc_{r}.q)={hi if one else lo} v(xc_{r}.qn)={lo if one else hi} "
                 f"v(xc_{r}.s1)={hi if one else lo} v(xc_{r}.s0)={lo if one else hi}")
    vecs = ("v(clk) v(wln15) v(wldum) v(se) v(bl) v(bln) i(vibl) i(vibln) v(xc_15.q) "
            "v(xc_15.qn) v(xc_15.s0) v(xc_15.s1) i(vdda) i(vddsh) i(vddcol)")
    L += [f".tran 20p {n * T_CYC:g}n 0 0.5n uic",
          ".save " + vecs,
          ".control", "run",
          "let tlast = time[length(time) - 1]",
          f"if tlast lt {n * T_CYC * 1e-9 * 0.9999:e}",
          "  echo \"model column: the transient stopped early\"",
          "  quit 1", "end",
          "set wr_singlescale", "set wr_vecnames",
          f"wrdata {wave} {vecs}",
          "echo \"column_done = 1\"", ".endc", ".end", ""]
    return wellpass.wrap("\n".join(L), "vnw", wellpass.column_held(prefix=""), gen="xwb")


SED_T_IN_FALL, SED_T_IN_RISE, SED_T_STOP = 1.0, 19.0, 20.0


def sed_deck(header: str, netlist: str) -> str:
    L = _head("model sed: sense-enable delay at settings 0 and 15 (rhbd.model_params)",
              header, netlist)
    L += ["Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdrv}",
          ".param s0=0 s1=0 s2=0 s3=0",
          "* the setting: static levels (the macro ties them with kit tie cells)",
          "Vs0 ses0 0 {s0*vdd}", "Vs1 ses1 0 {s1*vdd}", "Vs2 ses2 0 {s2*vdd}",
          "Vs3 ses3 0 {s3*vdd}",
          "* IN as WLDUM (active low) through a kit buffer on vdrv, 100 ps edges",
          "Vin_in in_in 0 " + _pwl([(0, "{vdrv}"), (SED_T_IN_FALL, "{vdrv}"),
                                    (SED_T_IN_FALL + 0.1, "0"), (SED_T_IN_RISE, "0"),
                                    (SED_T_IN_RISE + 0.1, "{vdrv}")]),
          "Xbin in in_in vdrv 0 sg13g2_buf_2",
          "Xdut in ses0 ses1 ses2 ses3 se vdd 0 sedelay",
          "* SE's load in the macro: a sense amp (bitlines at VDD), the other 15 amps' SE gates",
          "* and the line's wire as column16 has them, a kit inverter for ctrl's SE input",
          "Xsa vdd vdd se qsa vdd 0 senseamp",
          "XWSE se 0 cparasitic c=22.87f", "XLSE se 0 cparasitic c=36f",
          "Xctl sen se vdd 0 sg13g2_inv_1",
          f".tran 20p {SED_T_STOP:g}n",
          ".control",
          "let half = 0.5 * vdd",
          "run",
          "meas tran tin0 when v(in)=$&half fall=1",
          "meas tran tse0 when v(se)=$&half rise=1",
          "let d0 = (tse0 - tin0) * 1e9",
          "echo \"sed_d0_ns = $&d0\"",
          "alterparam s0=1", "alterparam s1=1", "alterparam s2=1", "alterparam s3=1",
          "reset", "run",
          "meas tran tin15 when v(in)=$&half fall=1",
          "meas tran tse15 when v(se)=$&half rise=1",
          "let d15 = (tse15 - tin15) * 1e9",
          "echo \"sed_d15_ns = $&d15\"",
          ".endc", ".end", ""]
    # `vdd` in .control: a .csparam of the corner's supply
    L.insert(4, ".csparam vdd={vdd}")
    return "\n".join(L)


# the sense amp's search: two reads a step, T_SA ns each; SE high from SA_SE_ON for SA_SE_W ns
T_SA, SA_SE_ON, SA_SE_W = 8.0, 6.0, 1.5


def sa_deck(header: str, netlist: str, split_mv: float, wave: str = "model_sa",
            lo_mv: float = SA_LO_MV, hi_mv: float = SA_HI_MV, steps: int = SA_STEPS) -> str:
    """One session: the bisections of trip_up and trip_dn, then the reads at +-split_mv, whose
    SE and Q go to `wave`_p.dat and `wave`_n.dat (sa_resolve). Each step is two reads: the first
    sets Q (split `pre`), the second reads `spl`."""
    if not (math.isfinite(split_mv) and split_mv > 0):
        raise ModelParamError(f"sense amp deck: split {split_mv} mV is not a positive number")
    t1, t2 = T_SA, 2 * T_SA

    def level(p: str, side: str) -> str:
        # BL = VDD + min(x, 0), BLN = VDD - max(x, 0): the falling line is VDD - |x|
        return f"{{vdd+min({p},0)}}" if side == "bl" else f"{{vdd-max({p},0)}}"
    L = _head("model sa: sense amp's trip points and resolve time (rhbd.model_params)",
              header, netlist)
    L.insert(4, ".csparam vdd={vdd}")
    L += ["Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdrv}",
          ".param pre=-0.1 spl=0",
          "* bitline levels: the first read's split, then the second's, 100 ps edges; each line",
          "* through 50 kOhm on 15 fF (benches/sa.sp's load: floating while the amp decides)"]
    for side in ("bl", "bln"):
        L.append(f"V{side} {side}s 0 " + _pwl([(0, level("pre", side)), (t1, level("pre", side)),
                                               (t1 + 0.1, level("spl", side))]))
        L += [f"R{side} {side}s {side} 50k", f"X{side}c {side} 0 cparasitic c=15f"]
    L += ["Vse_in se_in 0 " + _pwl([(0, "0"), (SA_SE_ON, "0"), (SA_SE_ON + 0.1, "{vdrv}"),
                                    (SA_SE_ON + SA_SE_W, "{vdrv}"),
                                    (SA_SE_ON + SA_SE_W + 0.1, "0"),
                                    (t1 + SA_SE_ON, "0"), (t1 + SA_SE_ON + 0.1, "{vdrv}"),
                                    (t1 + SA_SE_ON + SA_SE_W, "{vdrv}"),
                                    (t1 + SA_SE_ON + SA_SE_W + 0.1, "0")]),
          "Xbse se se_in vdrv 0 sg13g2_buf_2",
          "Xdut bl bln se q vdd 0 senseamp",
          "* load: a kit inverter input and 5 fF, as every Q of the macro",
          "Xld qn_ld q vdrv 0 sg13g2_inv_1", "Xcl q 0 cparasitic c=5f",
          ".ic v(bl)={vdd} v(bln)={vdd}",
          f".tran 20p {t2:g}n",
          ".control",
          "let halfv = 0.5 * vdd",
          "set half = \"$&halfv\"",
          f"set tq = {t2 - 0.2:g}e-9"]
    # bisection: trip_up from Q = 0 (pre -100 mV), trip_dn from Q = 1 (pre +100 mV)
    # (vectors live in the plot of their run: the search keeps its bounds in variables)
    for name, pre in (("up", -0.1), ("dn", 0.1)):
        L += [f"alterparam pre={pre:g}",
              f"set lo = {lo_mv:g}", f"set hi = {hi_mv:g}",
              f"repeat {steps}",
              "  let mid = ($lo + $hi) / 2",
              "  let midv = mid / 1000",
              "  alterparam spl = $&midv",
              "  reset", "  run",
              "  meas tran qv find v(q) at=$tq",
              # Q = 1: the split is above the trip
              "  if qv gt $half", "    set hi = \"$&mid\"", "  else", "    set lo = \"$&mid\"",
              "  end", "end",
              f"let trip_{name} = ($lo + $hi) / 2",
              f"echo \"trip_{name}_mv = $&trip_{name}\""]
    s = split_mv / 1000
    L += ["set wr_singlescale", "set wr_vecnames"]
    for name, pre, spl in (("p", -s, s), ("n", s, -s)):
        L += [f"alterparam pre={pre:.6g}", f"alterparam spl={spl:.6g}", "reset", "run",
              f"wrdata {wave}_{name}.dat v(se) v(q)"]
    L += ["echo \"sa_done = 1\"", ".endc", ".end", ""]
    return "\n".join(L)


# ---------------------------------------------------------------- extraction

@dataclass
class Env:
    header: str
    netlist: str
    vdd: float


def _env() -> Env:
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as exc:
        raise ModelParamError(f"{exc.args[0]} is not set (run by signoff)") from exc
    except ValueError as exc:
        raise ModelParamError(f"SIGNOFF_VDD is not a number: {exc}") from exc
    return Env(header, netlist, vdd)


def extract(workdir: str | os.PathLike) -> dict[str, float]:
    """Run the block decks in workdir at the corner signoff set; return the model's parameters
    (PARAMS) and the figures beside them."""
    work = Path(workdir)
    env = _env()
    ses_inc = str(ROOT / "spice" / "ses.sp")
    # column
    wave = work / "model_column.dat"
    if wave.exists():
        wave.unlink()
    col = work / "model_column.sp"
    text = column_deck(env.header, env.netlist, str(wave),
                       (ROOT / "spice" / "column16.sp").read_text())
    text = text.replace(".option method=gear", f".include \"{ses_inc}\"\n.include \"{ROOT / 'spice' / 'cell12t_drawn.sp'}\"\n.include \"{ROOT / 'spice' / 'wellload.sp'}\"\n.option method=gear", 1)  # column16's cells and its well's load
    col.write_text(text)
    parse_figures(run_deck(col, work), ("column_done",))
    figs = column_figures(read_wrdata(wave), env.vdd)
    # SE delay
    sed = work / "model_sed.sp"
    sed.write_text(sed_deck(env.header, env.netlist))
    s = parse_figures(run_deck(sed, work), ("sed_d0_ns", "sed_d15_ns"))
    figs.update(sed_figures(s["sed_d0_ns"], s["sed_d15_ns"]))
    # sense amp, at the split the column gave at SE
    sa = work / "model_sa.sp"
    for f in ("model_sa_p.dat", "model_sa_n.dat"):
        if (work / f).exists():
            (work / f).unlink()
    sa.write_text(sa_deck(env.header, env.netlist, figs["col_split_se_mv"],
                          str(work / "model_sa")))
    a = parse_figures(run_deck(sa, work), ("trip_up_mv", "trip_dn_mv", "sa_done"))
    figs["trip_up_mv"], figs["trip_dn_mv"] = a["trip_up_mv"], a["trip_dn_mv"]
    up, dn = unclip(a["trip_up_mv"], env.vdd), unclip(a["trip_dn_mv"], env.vdd)
    figs["trip_clipped"] = float(up != a["trip_up_mv"] or dn != a["trip_dn_mv"])
    figs["os_bound_mv"] = os_bound(up, dn)
    figs["t_sa_ns"] = max(sa_resolve(read_wrdata(work / "model_sa_p.dat"), env.vdd, True),
                          sa_resolve(read_wrdata(work / "model_sa_n.dat"), env.vdd, False))
    figs["vdd_v"] = env.vdd
    check(figs)
    return figs


def check(params: dict[str, float]) -> None:
    """Every parameter present, finite, and of its sign."""
    for name in PARAMS:
        if name not in params:
            raise ModelParamError(f"parameter {name} missing")
        v = params[name]
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ModelParamError(f"parameter {name} is not a finite number: {v!r}")
        if v <= 0 and name not in ("t_wloff_ns",):
            raise ModelParamError(f"parameter {name} = {v} is not positive")


def plusargs(params: dict[str, float]) -> list[str]:
    """`+name=value` for every model parameter, in PARAMS order."""
    check(params)
    return [f"+{name}={params[name]:.6g}" for name in PARAMS]


# ---------------------------------------------------------------- the offset's mismatch run

OFFSET_LO_MV, OFFSET_HI_MV, OFFSET_STEPS = -150.0, 150.0, 11


def offset_deck() -> str:
    """The sense amp deck as a plain signoff deck (models and cells from signoff) with a wider
    search, +-150 mV in 11 steps (0.15 mV), for the mismatch run that gives SIGMA_OS_MV:
    `signoff sim model/offset.toml saos --corner C --samples 40` (docs/model.md)."""
    text = sa_deck("H", "N", 300.0, "offset", OFFSET_LO_MV, OFFSET_HI_MV, OFFSET_STEPS)
    lines = [ln for ln in text.splitlines() if not ln.startswith('.include "')]
    lines[0] = "saos: the sense amp's trip points for its mismatch run (rhbd.model_params)"
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) == 2 and argv[0] == "offset-deck":
        Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[1]).write_text(offset_deck())
        return 0
    print("usage: python3 -m rhbd.model_params offset-deck PATH", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
