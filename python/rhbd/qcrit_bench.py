"""Critical-charge bench (signoff command bench `qcrit`): the bisection of rhbd.qcrit drives one
ngspice session per struck node.

Run by signoff from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST (cell12t and cell6t),
SIGNOFF_DIR and SPICE_USERINIT_DIR set:

    env PYTHONPATH=python python3 -m rhbd.qcrit_bench

For each struck node (qn, s0, s1, s0s1 and the plain 6T cell's cell6t) one deck is written into
SIGNOFF_DIR and one ngspice session is opened on it in pipe mode. The deck holds two cells of the
same kind on one wordline, each on its own bitline pair, each driven by kit buffers on vdrv:

    cell a starts (.ic) in state 0 and is written 1 through its access path;
    cell b starts (.ic) in state 1 and is written 0.

So each 0 sits at the weak level that a real write leaves on it (design review, finding R4); the
12T cells' wordline goes below VSS in the write as the row decoder's write assist takes it. The
wordline then closes and both cells hold with their bitlines at VDD; 20 ns after the wordline has
closed each cell is struck with the strike bench's double-exponential pulse (tau_r = 5 ps,
tau_f = 50 ps, I0 = Q / (tau_f - tau_r); rhbd.strike), with the polarity of the diffusion that its
stored value exposes on the struck node:

    node    state 1 (Q=1 QN=0 S0=0 S1=1)    state 0 (Q=0 QN=1 S0=1 S1=0)
    qn      into QN                         into Q (the same node of the mirrored state)
    s0      into S0                         out of S0
    s1      out of S1                       into S1
    s0s1    into S0 and out of S1           out of S0 and into S1 (the charge on each)
    cell6t  into QN                         into Q

A step of the search at charge q sets the deck's parameter qfc (alterparam), resets and runs the
transient again in the same session, so every step keeps the sample's mismatch draw. A cell has
flipped when the sign of Q - QN or of S1 - S0 at strike + 5 ns or at the end of the run differs
from its sign just before the strike (design review, finding R3; the strike bench's judge). Both
cells take the same charge in a step, and a step flips when either cell flips, so the bisection
gives the lower of the two stored values' critical charges.

A step fails (and the command exits non-zero) when ngspice reports an error or a failed measure,
when the run ends before its last measure, when a cell does not hold its written value just before
the strike, or when the charge probe (the same pulse into an isolated 1 pF, read at the end) does
not hold the charge asked for within 1 %.

Printed, for each node N: N_fc (the least charge seen to flip, or the upper bound), N_bracketed
(1: the upper bound flipped; 0: nothing flipped up to the bound, which is then printed as N_fc,
design review finding R6), N_flips_state1 and N_flips_state0 (which stored value flipped at N_fc),
N_end_flipped_state1 and N_end_flipped_state0 (which was still flipped at the end of the run, 40 ns
after the strike: 0 beside a flip means a recovery slower than 5 ns) and N_steps (simulations in
the search).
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

from rhbd import qcrit
from rhbd.strike import TAU_F, TAU_R

ROOT = Path(__file__).resolve().parents[2]

# Timing of every deck, ns. The wordline opens for 10 ns (the macro's write phase); each
# bitline pair carries its cell's data from before the wordline opens until after it closes.
T_BL_ON, T_BL_OFF = 0.5, 11.5      # data on the bitlines (the other line stays at VDD)
T_WL_ON, T_WL_OFF = 1.0, 11.0      # wordline open (input edge starts; 100 ps edges)
EDGE = 0.1                          # input edges of the PWL sources
T_STRIKE = T_WL_OFF + EDGE + 20.0  # 20 ns after the wordline has closed
T_PRE = T_STRIKE - 0.05            # the state just before the strike
T_AFTER = T_STRIKE + 5.0           # the strike bench's first judgement
T_END = T_STRIKE + 40.0            # the end of the run, the second judgement
T_STOP = T_END + 0.1
T_STEP = 0.05                       # largest time step, ns, outside the strike's grid
# Time-step grid of the strike: breakpoints (corners of an idle PWL source) every 2 ps for the
# first 50 ps, 5 ps to 300 ps, 10 ps to 1 ns after the strike. With the 50 ps step alone the
# probe below held 3 % too much charge at 200 fC (2.1 % at 20 ps, 0.7 % at 10 ps); with the grid,
# 0.03 % (tt, 100 fC, 2026-12-24).
GRID_PS = ((50.0, 2.0), (300.0, 5.0), (1000.0, 10.0))

# Write assist of the 12T cell's wordline (rowdec): in a write, once the selected WLN has fallen,
# the row driver's pull-down source VNEG is bootstrapped below VSS by a capacitive divider whose
# depth is in proportion to VDD, about 0.13 V at 1.08 V (the 1.5 V device rule at 1.32 V allows
# 0.18 V). The bench's wordline buffer has its VSS pin on a source that does the same: 0 V, then
# -WL_ASSIST x VDD from WL_ASSIST_DELAY ns after the wordline starts to fall until the wordline
# starts to rise. The 6T reference cell (nMOS access) has no assist.
WL_ASSIST = 0.12
WL_ASSIST_DELAY = 0.6

C_PROBE_PF = 1.0                    # charge probe: V(chk) in volts x 1000 = charge in fC
PROBE_TOL = 0.01                    # the probe must hold the charge within 1 % ...
PROBE_FLOOR_FC = 0.05               # ... or 0.05 fC at charge zero

# The search's bounds. The upper one is 2000 fC: a linear energy transfer of 100 MeV cm2/mg
# deposits about 1.03 pC a micron in silicon, so about 2 pC over a 2 um collection depth, the
# heaviest ion of a space environment on a node. At 200 fC (the bound before) no node of the 12T
# cell bracketed at any corner; at 2000 fC none does at tt either (signoff sim qcrit, tt_1v20_27c,
# 2026-12-25), so the 12T figures are bounds: printed with N_bracketed = 0, and written "> 2000"
# in the README's and the datasheet's tables (rhbd.bounds). Bisection from 0 to 2000 fC to 1 fC
# takes 13 steps, within MAX_STEPS.
LO_FC, HI_FC, TOL_FC, MAX_STEPS = 0.0, 2000.0, 1.0, 20
NGSPICE = "ngspice"


class BenchError(RuntimeError):
    """A step or a session that cannot give an answer."""


@dataclass(frozen=True)
class Node:
    """A struck node: the cell it is in and, for each stored value, the strikes (node, polarity;
    +1 pushes charge into the node, -1 pulls it out)."""
    name: str
    cell: str
    state1: tuple[tuple[str, int], ...]
    state0: tuple[tuple[str, int], ...]


NODES = (
    Node("qn", "cell12t", (("qn", 1),), (("q", 1),)),
    Node("s0", "cell12t", (("s0", 1),), (("s0", -1),)),
    Node("s1", "cell12t", (("s1", -1),), (("s1", 1),)),
    Node("s0s1", "cell12t", (("s0", 1), ("s1", -1)), (("s0", -1), ("s1", 1))),
    Node("cell6t", "cell6t", (("qn", 1),), (("q", 1),)),
)

# the differences whose signs are judged, for each cell kind
DIFFS = {"cell12t": (("dq", "q", "qn"), ("ds", "s1", "s0")),
         "cell6t": (("dq", "q", "qn"),)}
# inner nets set by .ic in each state (state 1 values; state 0 is the mirror)
STATE1 = {"cell12t": {"q": 1, "qn": 0, "s0": 0, "s1": 1},
          "cell6t": {"q": 1, "qn": 0}}


def _pwl(points: list[tuple[float, str]]) -> str:
    return "pwl(" + " ".join(f"{t:g}n {v}" for t, v in points) + ")"


def _pulse(t_on: float, t_off: float, idle: str, active: str) -> str:
    """PWL from idle to active at t_on and back at t_off, with EDGE-long edges."""
    return _pwl([(0.0, idle), (t_on, idle), (t_on + EDGE, active), (t_off, active),
                 (t_off + EDGE, idle)])


def strike_grid() -> list[float]:
    """Breakpoint times after the strike, ps: the steps of GRID_PS."""
    pts, t = [], 0.0
    for until, dt in GRID_PS:
        while t < until - 1e-9:
            pts.append(t)
            t += dt
    return pts


def _grid() -> str:
    # alternate 0 and 1 mV so that no two corners are equal; the source drives nothing else
    return " ".join(f"{T_STRIKE + p * 1e-3:.4f}n {(i % 2) * 1e-3:g}"
                    for i, p in enumerate(strike_grid()))


def deck(node: Node, header: str, netlist: str) -> str:
    """The ngspice deck of one struck node (two cells, both stored values)."""
    if node.cell not in DIFFS:
        raise BenchError(f"unknown cell {node.cell!r}")
    i0 = f"{{qfc*1e-15/{(TAU_F - TAU_R):.6e}}}"   # I0 = Q / (tau_f - tau_r)
    if node.cell == "cell12t":
        wl = _pulse(T_WL_ON, T_WL_OFF, "{vdrv}", "0")    # WLN: active low (pMOS access)
        wl_note = "WLN, active low, with the write assist below VSS"
        wlneg = _pulse(T_WL_ON + WL_ASSIST_DELAY, T_WL_OFF, "0", f"{{-{WL_ASSIST:g}*vdd}}")
    else:
        wl = _pulse(T_WL_ON, T_WL_OFF, "0", "{vdrv}")    # WL: active high (nMOS access)
        wl_note = "WL, active high, no assist"
        wlneg = "0"
    bl_low = _pulse(T_BL_ON, T_BL_OFF, "{vdrv}", "0")
    lines = [
        f"qcrit {node.name}: critical charge of {node.name} in {node.cell}, both stored values "
        "(written by rhbd.qcrit_bench)",
        f".include \"{header}\"",
        f".include \"{netlist}\"",
        "* the search's charge, fC (alterparam qfc=...; reset)",
        ".param qfc=0",
        ".option method=gear reltol=1e-4",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdrv}",
        f"* wordline ({wl_note}) through a kit buffer on vdrv, 10 ns write",
        f"Vwl_in wl_in 0 {wl}",
        "* the buffer's VSS: the write assist's depth while the wordline is open (rowdec's VNEG)",
        f"Vwlneg wlneg 0 {wlneg}",
        "Xbwl wl wl_in vdrv wlneg sg13g2_buf_2",
        "* 15 more cells' access gates and the row's wire on the wordline are not needed: the",
        "* buffer drives this wordline alone and its edge only has to open and close the cells",
        "* cell a is written 1: BL stays high, BLN is driven low while the wordline is open",
        "Vbla_in bla_in 0 {vdrv}",
        "Xbbla bla bla_in vdrv 0 sg13g2_buf_2",
        f"Vblna_in blna_in 0 {bl_low}",
        "Xbblna blna blna_in vdrv 0 sg13g2_buf_2",
        "* cell b is written 0: BL driven low, BLN stays high",
        f"Vblb_in blb_in 0 {bl_low}",
        "Xbblb blb blb_in vdrv 0 sg13g2_buf_2",
        "Vblnb_in blnb_in 0 {vdrv}",
        "Xbblnb blnb blnb_in vdrv 0 sg13g2_buf_2",
        "* bitline wire, 16 cells at 0.3 fF (docs/conventions.md)",
        "XWbla bla 0 cparasitic c=4.8f",
        "XWblna blna 0 cparasitic c=4.8f",
        "XWblb blb 0 cparasitic c=4.8f",
        "XWblnb blnb 0 cparasitic c=4.8f",
    ]
    if node.cell == "cell12t":
        lines += [
            "* the cells' n-well VNW (their pMOS bodies): the well bias generator with the well's load",
            "* of the array's 254 other cells; the operating point (cells held by .ic) sets its level",
            f".include \"{ROOT / 'spice' / 'wellload.sp'}\"",
            "Xwb vnw vdd 0 wellbias",
            "Xwl vnw vdd 0 wellload ncell=254 nbl=254",
            "Xa bla blna wl vdd vnw 0 cell12t",
            "Xb blb blnb wl vdd vnw 0 cell12t",
        ]
    else:
        lines += [f"Xa bla blna wl vdd 0 {node.cell}", f"Xb blb blnb wl vdd 0 {node.cell}"]
    lines += [
        f"* strikes at {T_STRIKE:g} ns, 20 ns after the wordline has closed",
    ]
    k = 0
    for inst, strikes in (("xa", node.state1), ("xb", node.state0)):
        for net, pol in strikes:
            if pol not in (1, -1) or net not in STATE1[node.cell]:
                raise BenchError(f"bad strike {net!r} {pol!r} in {node.cell}")
            # into a 0 node: collected by its off pMOS's p+ drain, whose other side is the
            # n-well (vnw in cell12t; the 6T cell's well is on VDD, an ideal rail, so ground
            # serves); out of a 1 node: by an n+ drain, whose other side is the substrate (VSS)
            src = "vnw" if node.cell == "cell12t" else "0"
            ends = f"{src} {inst}.{net}" if pol == 1 else f"{inst}.{net} 0"
            lines.append(f"Is{k} {ends} EXP(0 {i0} {T_STRIKE:g}n {TAU_R:g} {T_STRIKE:g}n {TAU_F:g})"
                         f" ; {'into' if pol == 1 else 'out of'} {inst}.{net}")
            k += 1
    lines += [
        "* charge probe: the same pulse into an isolated 1 pF (a measurement, not a circuit)",
        f"Ichk 0 chk EXP(0 {i0} {T_STRIKE:g}n {TAU_R:g} {T_STRIKE:g}n {TAU_F:g})",
        f"Cchk chk 0 {C_PROBE_PF:g}p",
        "Rchk chk 0 1e12",
        "* time-step grid of the strike (breakpoints only: an idle source into 1 Gohm)",
        f"Vgrid grid 0 pwl(0 0 {_grid()})",
        "Rgrid grid 0 1e9",
        "* start: each cell in the inverse of the value it is written",
    ]
    for inst, state in (("xa", 0), ("xb", 1)):
        ic = " ".join(f"v({inst}.{n})=" + ("{vdd}" if (v if state else 1 - v) else "0")
                      for n, v in STATE1[node.cell].items())
        lines.append(f".ic {ic} v(chk)=0")
    saves = [f"v({inst}.{n})" for inst in ("xa", "xb") for n in STATE1[node.cell]]
    lines += [".save " + " ".join(saves) + " v(chk)", ".end", ""]
    return "\n".join(lines)


def step_commands(node: Node, q_fc: float) -> list[str]:
    """The commands of one step: set the charge, reset, run, measure."""
    if not (math.isfinite(q_fc) and q_fc >= 0):
        raise BenchError(f"charge must be finite and >= 0: {q_fc}")
    cmds = [f"alterparam qfc={q_fc:.6g}", "reset", f"tran {T_STEP:g}n {T_STOP:g}n"]
    for inst in ("a", "b"):
        for d, p, n in DIFFS[node.cell]:
            cmds.append(f"let {d}{inst} = v(x{inst}.{p}) - v(x{inst}.{n})")
            for tag, t in (("pre", T_PRE), ("aft", T_AFTER), ("end", T_END)):
                cmds.append(f"meas tran {d}{inst}_{tag} find {d}{inst} at={t:g}n")
    cmds.append(f"meas tran chk_v find v(chk) at={T_END:g}n")
    cmds.append("destroy all")
    return cmds


def measure_names(node: Node) -> list[str]:
    names = [f"{d}{inst}_{tag}" for inst in ("a", "b") for d, _, _ in DIFFS[node.cell]
             for tag in ("pre", "aft", "end")]
    return names + ["chk_v"]


_MEAS = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)")
_BAD = re.compile(r"error|failed|abort|too small|singular|no such|not found|cannot|can't|"
                  r"non-existent|unknown model",
                  re.IGNORECASE)


def parse_step(lines: list[str], names: list[str]) -> dict[str, float]:
    """The named measures from ngspice's output of one step. Fails on any line that reports
    an error, on a measure that is missing, repeated or not a finite number."""
    got: dict[str, float] = {}
    for line in lines:
        if line.lstrip().startswith("ngspice") and "->" in line:
            continue                      # the echo of a command in pipe mode
        if _BAD.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
        m = _MEAS.match(line)
        if m and m.group(1) in names:
            name, text = m.group(1), m.group(2)
            if name in got:
                raise BenchError(f"measure {name} printed twice")
            try:
                val = float(text)
            except ValueError as exc:
                raise BenchError(f"measure {name} is not a number: {text!r}") from exc
            if not math.isfinite(val):
                raise BenchError(f"measure {name} is not finite: {text!r}")
            got[name] = val
    missing = [n for n in names if n not in got]
    if missing:
        raise BenchError(f"measures missing (the run ended early or a measure failed): "
                         f"{', '.join(missing)}")
    return got


def _sign(v: float) -> int:
    return (v > 0) - (v < 0)


def judge(cell: str, meas: dict[str, float], q_fc: float) -> tuple[bool, bool]:
    """(cell a flipped, cell b flipped) from one step's measures. Cell a was written 1 (every
    judged difference positive before the strike), cell b 0 (every one negative). A difference
    at exactly 0 has no sign and counts as flipped."""
    if cell not in DIFFS:
        raise BenchError(f"unknown cell {cell!r}")
    want_probe = q_fc
    got_probe = meas["chk_v"] * C_PROBE_PF * 1e3
    if abs(got_probe - want_probe) > max(PROBE_TOL * want_probe, PROBE_FLOOR_FC):
        raise BenchError(f"the strike delivered {got_probe:.4g} fC into the probe, "
                         f"not {want_probe:.4g} fC within 1 %")
    flips = []
    for inst, want in (("a", 1), ("b", -1)):
        flip = False
        for d, _, _ in DIFFS[cell]:
            pre = _sign(meas[f"{d}{inst}_pre"])
            if pre != want:
                raise BenchError(
                    f"cell {inst} does not hold its written value before the strike "
                    f"({d} = {meas[f'{d}{inst}_pre']:.4g} V; the write failed)")
            if _sign(meas[f"{d}{inst}_aft"]) != pre or _sign(meas[f"{d}{inst}_end"]) != pre:
                flip = True
        flips.append(flip)
    return flips[0], flips[1]


def end_flipped(cell: str, meas: dict[str, float]) -> tuple[bool, bool]:
    """(cell a, cell b) still flipped at the end of the run (a detail beside the judge: a cell
    that is flipped at strike + 5 ns and back at the end recovered slowly)."""
    return tuple(any(_sign(meas[f"{d}{inst}_end"]) != _sign(meas[f"{d}{inst}_pre"])
                     for d, _, _ in DIFFS[cell]) for inst in ("a", "b"))


class Session:
    """One ngspice process in pipe mode on one deck; each command block ends with an echoed
    marker so that its output is read back to the marker and no further."""

    def __init__(self, deck_path: Path, ngspice: str = "ngspice", cwd: Path | None = None):
        self.n = 0
        try:
            self.proc = subprocess.Popen([ngspice, "-p", str(deck_path)], stdin=subprocess.PIPE,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                         text=True, bufsize=1, cwd=cwd)
        except OSError as exc:
            raise BenchError(f"cannot start {ngspice}: {exc}") from exc
        self.log: list[str] = []
        start = self.send([])
        bad = [ln for ln in start if _BAD.search(ln)]
        if bad:
            raise BenchError(f"ngspice could not load {deck_path.name}: {bad[0].strip()}")

    def send(self, cmds: list[str]) -> list[str]:
        self.n += 1
        mark = f"@@qcrit_done_{self.n}@@"
        try:
            for c in cmds:
                self.proc.stdin.write(c + "\n")
            self.proc.stdin.write(f"echo {mark}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as exc:
            raise BenchError(f"ngspice has stopped: {exc}") from exc
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.extend(out)
                raise BenchError("ngspice stopped before it finished the step: "
                                 + " | ".join(ln.strip() for ln in out[-5:]))
            if line.strip() == mark:
                break
            out.append(line.rstrip("\n"))
        self.log.extend(out)
        return out

    def close(self) -> None:
        try:
            if self.proc.poll() is None:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.stdin.close()
            self.proc.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.proc.kill()
            self.proc.wait()


def search(node: Node, session: Session) -> dict[str, float]:
    """Bisect one node in its session; return its printed figures."""
    seen: dict[float, tuple[bool, bool]] = {}
    ends: dict[float, tuple[bool, bool]] = {}

    def flips(q: float) -> bool:
        meas = parse_step(session.send(step_commands(node, q)), measure_names(node))
        seen[q] = judge(node.cell, meas, q)
        ends[q] = end_flipped(node.cell, meas)
        return seen[q][0] or seen[q][1]

    q, bracketed = qcrit.bisect(flips, LO_FC, HI_FC, tol_fc=TOL_FC, max_steps=MAX_STEPS)
    fa, fb = seen[q]
    ea, eb = ends[q]
    return {f"{node.name}_fc": q, f"{node.name}_bracketed": bracketed,
            f"{node.name}_flips_state1": int(fa), f"{node.name}_flips_state0": int(fb),
            f"{node.name}_end_flipped_state1": int(ea),
            f"{node.name}_end_flipped_state0": int(eb),
            f"{node.name}_steps": len(seen)}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m rhbd.qcrit_bench (run by signoff: SIGNOFF_HEADER, "
              "SIGNOFF_NETLIST and SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        header, netlist, workdir = (os.environ[k] for k in
                                    ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as exc:
        print(f"rhbd.qcrit_bench: error: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    work = Path(workdir)
    t0 = time.monotonic()
    status = 0
    for node in NODES:
        path = work / f"qcrit_{node.name}.sp"
        session = None
        try:
            path.write_text(deck(node, header, netlist))
            session = Session(path, ngspice=NGSPICE, cwd=work)
            figs = search(node, session)
        except (BenchError, qcrit.QcritError, OSError) as exc:
            print(f"rhbd.qcrit_bench: error: {node.name}: {exc}", file=sys.stderr)
            status = 1
            continue
        finally:
            if session is not None:
                session.close()
                (work / f"qcrit_{node.name}.log").write_text("\n".join(session.log) + "\n")
        for k, v in figs.items():
            print(f"{k} = {v:g}")
        sys.stdout.flush()
    print(f"rhbd.qcrit_bench: {time.monotonic() - t0:.1f} s", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
