#!/usr/bin/env python3
"""Checks a co-simulation run of the macro with the March C- controller (cosim/gen_deck.py).

    python3 cosim/check_cosim.py RUNDIR

reads RUNDIR/ngspice.log (a controller that d_cosim could not load, or whose ports it did not
find, makes the run uncheckable), RUNDIR/plan.txt (the supply, the clock, the first operation's edge, the cells' start word and
the operations the controller must issue) and RUNDIR/cosim.dat (ngspice's wrdata on a uniform grid,
one time column, a header of vector names), and checks:
  - the clock: CLK crosses VDD/2 upwards within 0.5 ns after each edge the plan names;
  - the operations at the macro's pins: A, WE, D sampled 9 ns after operation k's edge (before CLK
    falls and the macro's input latches close) equal the plan's k-th operation;
  - every read: Q at the end of its own cycle (edge + 19 ns), just before the controller's
    compare edge (the next one), equals the word last written to that address (the cells' start
    word before any write); a bit between 40 % and 60 % of VDD is unknown and counts as wrong;
  - the controller: fail low and busy high at every grid point from the first operation's edge to
    the end of the run (an unknown level counts as wrong).
It prints each read and every fault, then `name = number` figures, and exits 1 if any check
failed, 2 if the run cannot be checked (a missing, garbled or short file).
"""
import math
import sys

T_PINS = 9.0         # ns after an edge: A, WE, D settled, CLK still high
T_Q_CMP = 19.0       # ns after a read's edge: the end of its cycle, just before the controller
                     # compares at the next edge
CLK_WINDOW = 0.5     # ns after a planned edge within which CLK must cross VDD/2 upwards
LOW, HIGH = 0.4, 0.6  # fractions of VDD: a level between them is unknown


class Unreadable(Exception):
    """The run cannot be checked."""


# ngspice's messages when the controller is missing or d_cosim found no ports in it
LOG_FAULTS = ("mismatched XSPICE/co-simulator", "Unable to open input file", "Icarus shim failed",
              "Cannot open", "Error")


def check_log(path):
    try:
        with open(path, errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise Unreadable(f"{path}: {e.strerror}")
    for line in text.split("\n"):
        if any(s in line for s in LOG_FAULTS):
            raise Unreadable(f"{path}: {line.strip()}")


def read_plan(path):
    plan = {"ops": []}
    try:
        with open(path) as f:
            for line in f:
                p = line.split()
                if not p:
                    continue
                if p[0] == "op":
                    if len(p) != 4 or p[1] not in ("r", "w"):
                        raise Unreadable(f"{path}: bad line {line.strip()!r}")
                    plan["ops"].append((p[1], int(p[2]), int(p[3], 16)))
                elif p[0] in ("vdd", "period_ns", "first_op_ns") and len(p) == 2:
                    plan[p[0]] = float(p[1])
                elif p[0] == "init_word" and len(p) == 2:
                    plan[p[0]] = int(p[1], 16)
                else:
                    raise Unreadable(f"{path}: bad line {line.strip()!r}")
    except OSError as e:
        raise Unreadable(f"{path}: {e.strerror}")
    except ValueError:
        raise Unreadable(f"{path}: bad number in {line.strip()!r}")
    for key in ("vdd", "period_ns", "first_op_ns", "init_word"):
        if key not in plan:
            raise Unreadable(f"{path}: no {key}")
    if not plan["ops"]:
        raise Unreadable(f"{path}: no operations")
    return plan


def read_wrdata(path):
    """Columns of a wrdata file with one time column and a header: {name: [values]}, time in ns."""
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as e:
        raise Unreadable(f"{path}: {e.strerror}")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise Unreadable(f"{path}: no header starting with 'time'")
    cols = {n: [] for n in names}
    for i, line in enumerate(lines[1:], 2):
        p = line.split()
        if not p:
            continue
        if len(p) != len(names):
            raise Unreadable(f"{path}: line {i} has {len(p)} fields, not {len(names)}")
        try:
            vals = [float(x) for x in p]
        except ValueError:
            raise Unreadable(f"{path}: line {i} is not numbers")
        if any(math.isnan(v) for v in vals):
            raise Unreadable(f"{path}: line {i} holds NaN")
        for n, v in zip(names, vals):
            cols[n].append(v)
    t = cols["time"]
    if len(t) < 2:
        raise Unreadable(f"{path}: fewer than two rows")
    cols["time"] = [x * 1e9 for x in t]
    return cols


class Waves:
    """Uniform-grid waveforms: value of a vector at a time, by the nearest grid point."""

    def __init__(self, cols):
        self.cols = cols
        t = cols["time"]
        self.t0, self.step, self.n = t[0], (t[-1] - t[0]) / (len(t) - 1), len(t)
        if self.step <= 0:
            raise Unreadable("time does not increase")
        # a uniform grid (linearize): every step within 1 % of the mean
        for a, b in zip(t, t[1:]):
            if abs((b - a) - self.step) > 0.01 * self.step:
                raise Unreadable(f"time grid is not uniform near {a:.3f} ns")

    @property
    def t_end(self):
        return self.t0 + self.step * (self.n - 1)

    def col(self, name):
        if name not in self.cols:
            raise Unreadable(f"no vector {name}")
        return self.cols[name]

    def at(self, name, t):
        i = round((t - self.t0) / self.step)
        if not 0 <= i < self.n:
            raise Unreadable(f"{name} at {t:.2f} ns: outside the run (ends at {self.t_end:.2f} ns)")
        return self.col(name)[i]


def level(v, vdd):
    """0, 1 or None (unknown) for a voltage."""
    if v <= LOW * vdd:
        return 0
    if v >= HIGH * vdd:
        return 1
    return None


def word(waves, prefix, bits, t, vdd):
    """(value, unknown mask) of vectors v(prefix0) .. v(prefix<bits-1>) at time t."""
    val = unk = 0
    for b in range(bits):
        lv = level(waves.at(f"v({prefix}{b})", t), vdd)
        if lv is None:
            unk |= 1 << b
        elif lv:
            val |= 1 << b
    return val, unk


def check(waves, plan):
    """Returns (figures, messages)."""
    vdd, per, t_first = plan["vdd"], plan["period_ns"], plan["first_op_ns"]
    ops = plan["ops"]
    msgs = []
    fig = {"ops_planned": len(ops), "ops_checked": 0, "sequence_errors": 0, "clock_errors": 0,
           "reads_checked": 0, "q_samples_checked": 0, "read_bit_errors": 0,
           "controller_fail": 0, "busy_errors": 0}
    last_edge = t_first + per * (len(ops) - 1)
    last_read = max((k for k, o in enumerate(ops) if o[0] == "r"), default=None)
    t_need = max(last_edge + T_PINS, t_first + per * last_read + T_Q_CMP if last_read is not None else 0)
    if waves.t_end < t_need:
        raise Unreadable(f"the run ends at {waves.t_end:.2f} ns, before {t_need:.2f} ns: it stopped early")

    # clock: an upward crossing of VDD/2 within CLK_WINDOW after each planned edge
    clk = waves.col("v(clk)")
    for k in range(len(ops) + 2):
        te = t_first + per * k
        i0 = max(1, round((te - waves.t0) / waves.step))
        i1 = min(waves.n - 1, round((te + CLK_WINDOW - waves.t0) / waves.step))
        if i1 < i0 or not any(clk[i - 1] < vdd / 2 <= clk[i] for i in range(i0, i1 + 1)):
            if te + CLK_WINDOW <= waves.t_end:
                fig["clock_errors"] += 1
                msgs.append(f"clock: no rising CLK within {CLK_WINDOW} ns after {te:.1f} ns")

    mem = {}
    for k, (op, addr, data) in enumerate(ops):
        te = t_first + per * k
        ts = te + T_PINS
        a, ua = word(waves, "a", 4, ts, vdd)
        d, ud = word(waves, "d", 16, ts, vdd)
        we = level(waves.at("v(we)", ts), vdd)
        fig["ops_checked"] += 1
        got_op = {1: "w", 0: "r", None: "?"}[we]
        bad = ua or we is None or a != addr or got_op != op or (op == "w" and (ud or d != data))
        if bad:
            fig["sequence_errors"] += 1
            msgs.append(f"op {k} at {te:.1f} ns: pins {got_op} A={a if not ua else '?'} "
                        f"D={d:04x}{'?' if ud else ''}, plan {op} A={addr} D={data:04x}")
        if op == "w":
            mem[addr] = data
            continue
        want = mem.get(addr, plan["init_word"])
        fig["reads_checked"] += 1
        for dt, what in ((T_Q_CMP, "end of its cycle, before the compare edge"),):
            q, uq = word(waves, "q", 16, te + dt, vdd)
            wrong = ((q ^ want) & ~uq & 0xFFFF) | uq
            n = bin(wrong).count("1")
            fig["q_samples_checked"] += 1
            fig["read_bit_errors"] += n
            msgs.append(f"read {k} word {addr} at {te:.1f} ns, {what} ({te + dt:.1f} ns): "
                        f"Q={q:04x} unknown={uq:04x} want {want:04x}: "
                        f"{'ok' if n == 0 else f'{n} bits wrong'}")

    # the controller's status from the first operation's edge to the end
    i0 = round((t_first - waves.t0) / waves.step)
    fail, busy = waves.col("v(fail)"), waves.col("v(busy)")
    first_fail = first_idle = None
    for i in range(i0, waves.n):
        if level(fail[i], vdd) != 0 and first_fail is None:
            first_fail = waves.t0 + i * waves.step
        if level(busy[i], vdd) != 1 and first_idle is None:
            first_idle = waves.t0 + i * waves.step
    if first_fail is not None:
        fig["controller_fail"] = 1
        fa, ufa = word(waves, "fa", 4, waves.t_end, vdd)
        msgs.append(f"controller: fail not low from {first_fail:.1f} ns, fail_addr "
                    f"{fa if not ufa else '?'} at the end")
    if first_idle is not None:
        fig["busy_errors"] = 1
        msgs.append(f"controller: busy not high from {first_idle:.1f} ns")
    return fig, msgs


def failed(fig):
    return any(fig[k] for k in ("sequence_errors", "clock_errors", "read_bit_errors",
                                "controller_fail", "busy_errors")) or \
        fig["ops_checked"] != fig["ops_planned"]


def main(argv):
    if len(argv) != 2:
        print("usage: check_cosim.py RUNDIR")
        return 2
    d = argv[1]
    try:
        check_log(f"{d}/ngspice.log")
        plan = read_plan(f"{d}/plan.txt")
        fig, msgs = check(Waves(read_wrdata(f"{d}/cosim.dat")), plan)
    except Unreadable as e:
        print(f"cannot check: {e}")
        return 2
    for m in msgs:
        print(m)
    for k, v in fig.items():
        print(f"{k} = {v}")
    bad = failed(fig)
    print("cosim_failed = %d" % bad)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
