#!/usr/bin/env python3
"""Writes spice/sram16x16_split.sp and benches/supplysplit.sp: the supply current by block class.

spice/sram16x16_split.sp is the macro level spice/sram16x16.sp (from scripts/gen_levels.py) with
the same instances and nets, except that each block class of the periphery takes its supply from
a pin of its own in place of VDD:

  VDD_CTRL  ctrl (PREN, ACT, WACT, SEEN and the SE-fired latch)
  VDD_DEC   rowdec (address latches, predecode, wordline drivers, dummy row, write assist)
  VDD_SED   sedelay
  VDD_PC    precharge x16
  VDD_WD    wdrv x16
  VDD_SA    senseamp x16 (each drives its Q and the bench's output load)
  VDDA      the array, as in the macro

The split is read from the level itself, not retyped: the level must hold exactly the instances
listed in EXPECTED (one control, one row decoder, one array, one SE delay, 16 each of precharge,
write driver and sense amp, the three control-line wires), each leaf's VDD port (from its
.subckt line in spice/) must be on the net VDD, and no other pin of the level may touch VDD.
Anything else stops the script with a non-zero exit and writes nothing.

benches/supplysplit.sp runs the split macro at the corner: 8 cycles at 50 MHz, words 0-3 written
with the checkerboard (cycles 0-3) and read back (cycles 4-7), and measures each supply's average
current over the write cycles 1-3 (20-80 ns) and over the read cycles 5-7 (100-160 ns) apart;
cycle 0 (the start from uic, every node charged from 0) and cycle 4 (the turn from writes to
reads) are left out of both.

Run `make levels` (or this script, after scripts/gen_levels.py) and commit both outputs with it.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

GEN = "gen_supplysplit.py"
from genout import banner  # noqa: E402

HEADER = banner(GEN) + "\n"
LEVEL = "spice/sram16x16.sp"
SPLIT = "spice/sram16x16_split.sp"
BENCH = "benches/supplysplit.sp"
COLS = 16

# block class -> (its supply pin in the split level, the macro's instances of it)
CLASSES = {
    "ctrl": ("VDD_CTRL", ["Xctrl"]),
    "rowdec": ("VDD_DEC", ["Xdec"]),
    "sedelay": ("VDD_SED", ["Xsed"]),
    "precharge": ("VDD_PC", [f"Xpc{i}" for i in range(COLS)]),
    "wdrv": ("VDD_WD", [f"Xwd{i}" for i in range(COLS)]),
    "senseamp": ("VDD_SA", [f"Xsa{i}" for i in range(COLS)]),
}
# instances that stay as they are: the array on VDDA, the control lines' wire to VSS
KEPT = {"Xarr": "array", "XWPREN": "cparasitic", "XWWACT": "cparasitic", "XWSE": "cparasitic"}
EXPECTED = dict(KEPT)
for _cls, (_pin, _insts) in CLASSES.items():
    for _i in _insts:
        EXPECTED[_i] = _cls
SUPPLY_PINS = [CLASSES[c][0] for c in CLASSES]          # in the order of the split's port list
PORT_TAIL = ["VDDA", "VDD", "VSS"]                       # the macro's last three ports


class SplitError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with '+' continuations joined; comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise SplitError("a continuation line before any line")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def ports_of(text, name):
    """Port list of `.subckt name` in a SPICE file's text (parameters dropped)."""
    for line in logical_lines(text):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == name:
            return [t for t in tok[2:] if "=" not in t]
    raise SplitError(f"no .subckt {name}")


def leaf_ports(cls):
    if cls == "array":
        path = os.path.join(ROOT, "spice", "array.sp")
    else:
        path = os.path.join(ROOT, "spice", f"{cls}.sp")
    try:
        with open(path) as f:
            return ports_of(f.read(), cls)
    except OSError as e:
        raise SplitError(f"{cls}: {e}")


def split_level(text, ports=leaf_ports):
    """The split level's text from the macro level's text; SplitError if the level is not the
    one expected. `ports(cls)` gives a leaf's port list."""
    lines = logical_lines(text)
    if len(lines) < 2 or lines[0].split()[0].lower() != ".subckt" or lines[-1].split()[0].lower() != ".ends":
        raise SplitError("the level is not one .subckt ... .ends")
    head = lines[0].split()
    if head[1] != "sram16x16":
        raise SplitError(f"the level's subckt is {head[1]}, not sram16x16")
    pins = head[2:]
    if pins[-3:] != PORT_TAIL or pins.count("VDD") != 1:
        raise SplitError(f"the macro's ports do not end in {' '.join(PORT_TAIL)} with VDD once")
    new_pins = pins[:-2] + SUPPLY_PINS + ["VSS"]
    body = lines[1:-1]
    if any(l.split()[0].lower().startswith(".") for l in body):
        raise SplitError("the level holds a dot line inside its subckt")
    seen = {}
    out = []
    for line in body:
        tok = line.split()
        name = tok[0]
        if not name.upper().startswith("X"):
            raise SplitError(f"unexpected element {name}: the level holds subcircuit instances only")
        if name in seen:
            raise SplitError(f"instance {name} twice")
        params = [t for t in tok[1:] if "=" in t]
        rest = [t for t in tok[1:] if "=" not in t]
        nets, sub = rest[:-1], rest[-1]
        if name not in EXPECTED:
            raise SplitError(f"unexpected instance {name} ({sub})")
        if sub != EXPECTED[name]:
            raise SplitError(f"{name} is a {sub}, expected a {EXPECTED[name]}")
        seen[name] = sub
        if sub in CLASSES:
            p = ports(sub)
            if len(p) != len(nets):
                raise SplitError(f"{name}: {len(nets)} nets for {len(p)} ports of {sub}")
            k = p.index("VDD")
            if nets[k] != "VDD" or nets.count("VDD") != 1:
                raise SplitError(f"{name}: its VDD port is not the one net on VDD")
            nets = list(nets)
            nets[k] = CLASSES[sub][0]
        elif sub == "array":
            p = ports(sub)
            if len(p) != len(nets) or nets[p.index("VDD")] != "VDDA" or "VDD" in nets:
                raise SplitError(f"{name}: the array is not on VDDA alone")
        elif "VDD" in nets:
            raise SplitError(f"{name}: a wire on VDD")
        out.append(" ".join([name] + nets + [sub] + params))
    missing = sorted(set(EXPECTED) - set(seen))
    if missing:
        raise SplitError("instances missing from the level: " + " ".join(missing))
    for l in out:
        if "VDD" in l.split():
            raise SplitError(f"VDD left on: {l}")
    text = [HEADER,
            "* sram16x16_split: the macro of spice/sram16x16.sp, the same instances and nets, with each\n"
            "* block class of the periphery on its own supply pin (VDD_CTRL ctrl, VDD_DEC rowdec,\n"
            "* VDD_SED sedelay, VDD_PC precharge x16, VDD_WD wdrv x16, VDD_SA senseamp x16) and VDDA\n"
            "* on the array as in the macro; for the supply-current bench (benches/supplysplit.sp).\n",
            ".subckt sram16x16_split " + " ".join(new_pins) + "\n"]
    text += [l + "\n" for l in out]
    text.append(".ends sram16x16_split\n")
    return "".join(text), new_pins


# ---------------------------------------------------------------- the bench
T_W = (20.0, 80.0)      # ns: the write cycles measured (1-3)
T_R = (100.0, 160.0)    # ns: the read cycles measured (5-7)
NAMES = [("vdda", "VDDA"), ("ctrl", "VDD_CTRL"), ("rowdec", "VDD_DEC"), ("sedelay", "VDD_SED"),
         ("precharge", "VDD_PC"), ("wdrv", "VDD_WD"), ("senseamp", "VDD_SA")]


def measure_lines(supplies, t_w, t_r):
    """Control lines that print, for each (name, voltage source) in supplies, the average
    current it delivers over the write window t_w and the read window t_r (ns), in uA and
    positive when the source feeds the circuit: i_w_NAME_ua, i_r_NAME_ua; the totals
    i_w_total_ua and i_r_total_ua; and i_mean_ua, the mean of the two totals. Nothing is
    printed when the shell variable `stopped` is set (gen_benches.reached)."""
    L = []
    for tag, (t0, t1) in (("w", t_w), ("r", t_r)):
        for name, src in supplies:
            L.append(f"meas tran m_{tag}_{name} avg i({src}) from={t0:g}n to={t1:g}n\n")
        for name, _ in supplies:
            L.append(f"let i_{tag}_{name}_ua = -m_{tag}_{name} * 1e6\n")
        L.append(f"let i_{tag}_total_ua = " + " + ".join(f"i_{tag}_{n}_ua" for n, _ in supplies) + "\n")
    L.append("let i_mean_ua = (i_w_total_ua + i_r_total_ua) / 2\n")
    L += ["let ok = 1\n", "if $?stopped\n  let ok = 0\nend\n", "if ok\n"]
    for tag in ("w", "r"):
        for name, _ in list(supplies) + [("total", None)]:
            L.append(f'  echo "i_{tag}_{name}_ua = $&i_{tag}_{name}_ua"\n')
    L += ['  echo "i_mean_ua = $&i_mean_ua"\n', "end\n"]
    return L


def bench_deck(split_pins):
    import gen_benches as gb
    ops = [("w", w, gb.pattern(w)) for w in range(4)] + [("r", w, gb.pattern(w)) for w in range(4)]
    t_end = len(ops) * gb.CYCLE
    assert t_end == T_R[1]
    node = {pin: pin.lower() for _, pin in NAMES}
    pins = []
    for p in split_pins:
        if p == "VSS":
            pins.append("0")
        elif p in node:
            pins.append(node[p])
        else:
            pins.append(p.lower())
    L = ["supplysplit: the supply current by block class, checkerboard writes and reads, 50 MHz\n",
         HEADER,
         "* The macro with each block class on its own supply (spice/sram16x16_split.sp); words 0-3\n"
         "* written with the checkerboard (cycles 0-3, every write flips 16 cells) and read back\n"
         "* (cycles 4-7). Each supply's average current over the write cycles 1-3 (20-80 ns) and\n"
         "* the read cycles 5-7 (100-160 ns) apart: cycle 0 (the start from uic) and cycle 4 (the\n"
         "* turn from writes to reads) are in neither. i_mean_ua = the mean of the write and the\n"
         "* read totals, which is what a pattern of as many writes as reads draws (the checkerboard\n"
         "* bench's). errors_output counts wrong output bits over the 4 reads (64 bits). Bench\n"
         "* drivers, the SE setting and the output loads sit on vdrv and are not counted.\n",
         gb.MACRO_OPTIONS, "* supplies\n"]
    L += [f"V{node[pin]} {node[pin]} 0 {{vdd}}\n" for _, pin in NAMES]
    L += ["Vdrv vdrv 0 {vdrv}\n", "* stimulus\n"]
    L += gb.macro_stimulus(ops)
    L += ["* circuit: the split macro, the sense-enable setting of spice/ses.sp, output loads\n",
          ".include spice/array.sp\n", f".include {SPLIT}\n", ".include spice/ses.sp\n",
          "Xdut " + " ".join(pins) + " sram16x16_split\n",
          "Xses ses0 ses1 ses2 ses3 vdrv 0 ses_setting\n",
          "* each Q drives a kit inverter input and 5 fF\n"]
    L += [f"Xld{b} qb{b} q{b} vdrv 0 sg13g2_inv_1\nXcl{b} q{b} 0 cparasitic c=5f\n"
          for b in range(COLS)]
    L += ["* start: every cell holds the inverse of the first pattern, so every first write flips\n"]
    L += gb.cell_ics(lambda r, c: 1 - gb.pattern(r)[c])
    L += [f".tran {gb.TSTEP:g}n {t_end:g}n 0 1n uic\n"]
    save = [f"v(q{b})" for b in range(COLS)] + [f"i(v{node[pin]})" for _, pin in NAMES] + ["v(vdda)"]
    L += [".save " + " ".join(save) + "\n", ".control\n", "run\n"]
    L += gb.reached(t_end, "supplysplit")
    L += measure_lines([(name, f"v{node[pin]}") for name, pin in NAMES], T_W, T_R)
    L += ["* onto a uniform 100 ps grid, so that a sample is an index\n", "linearize\n"]
    L += gb.ok_lines()
    ti = gb.grid_index(t_end - 0.5)
    L += [f"if abs(time[{ti}] - {(t_end - 0.5) * 1e-9:.6e}) > 1e-12\n"
          '  echo "supplysplit: time grid is not uniform, no figure"\n  let ok = 0\nend\n']
    L += ["let err_out = 0\n", "let half = v(vdda)[0] / 2\n"]
    nchk = 0
    for k, (op, w, bits) in enumerate(ops):
        if op != "r":
            continue
        i = gb.grid_index(k * gb.CYCLE + gb.CYCLE - 0.3)
        for b in range(COLS):
            cmp_ = "lt" if bits[b] else "gt"
            L.append(f"if v(q{b})[{i}] {cmp_} half\n  let err_out = err_out + 1\nend\n")
            nchk += 1
    L += ["if ok\n", '  echo "errors_output = $&err_out"\n', f'  echo "bits_checked = {nchk}"\n',
          "end\n", ".endc\n", ".end\n"]
    return "".join(L)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    src = argv[0] if argv else os.path.join(ROOT, LEVEL)
    try:
        with open(src) as f:
            level = f.read()
        split_text, pins = split_level(level)
        deck = bench_deck(pins)
    except SplitError as e:
        print(f"gen_supplysplit: {e}; nothing written", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"gen_supplysplit: {e}; nothing written", file=sys.stderr)
        return 1
    for rel, text in ((SPLIT, split_text), (BENCH, deck)):
        with open(os.path.join(ROOT, rel), "w") as f:
            f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
