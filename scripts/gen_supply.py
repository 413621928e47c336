#!/usr/bin/env python3
"""Writes the supply benches' generated parts: spice/sram16x16_split.sp, benches/supply_cells.inc
and benches/sim_cells.inc. The decks themselves (benches/supply.sp, benches/sim.sp) are
hand-written and include these.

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

benches/supply_cells.inc: the start of benches/supply.sp, every one of the 256 cells at the
inverse of the checkerboard (.ic on Q, QN, S0, S1), and one B source a cell of words 0-7,
ok_<word>_<bit>, whose voltage is the cell's smaller margin (the side that should be high less
the side that should be low, of Q/QN and of S1/S0): above 0 when the cell holds what it should
at the end, words 0-3 the checkerboard that the bench writes into them, words 4-7 the start
state that the bench reads. The B sources only sense (no current into the cells); they give
the checks uniform names whatever the array's instance paths (gen_levels.cell_net).

benches/sim_cells.inc: the start of benches/sim.sp, whose array is spice/array_crit.sp (the
specification's model: the 88 cells of the 11 tiles store, the other positions are loads): every
tile cell holding its column's parity (bit b = b mod 2), and ok_15_<bit> for the word that the
bench writes (the checkerboard word 15, bit b = 1 - b mod 2).

Run `make levels` (or this script, after scripts/gen_levels.py) and commit its outputs with it.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

GEN = "gen_supply.py"
from genout import banner  # noqa: E402

HEADER = banner(GEN) + "\n"
LEVEL = "spice/sram16x16.sp"
SPLIT = "spice/sram16x16_split.sp"
SUPPLY_CELLS = "benches/supply_cells.inc"
SIM_CELLS = "benches/sim_cells.inc"
ROWS = 16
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
# instances that stay as they are: the array and its well bias generator on VDDA, the control
# lines' wire to VSS
KEPT = {"Xarr": "array", "Xwb": "wellbias", "XWPREN": "cparasitic", "XWWACT": "cparasitic",
        "XWSE": "cparasitic"}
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
        elif sub in ("array", "wellbias"):
            p = ports(sub)
            if len(p) != len(nets) or nets[p.index("VDD")] != "VDDA" or "VDD" in nets:
                raise SplitError(f"{name}: the {sub} is not on VDDA alone")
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
            "* on the array and its well bias generator as in the macro; for the supply-current bench\n"
            "* (benches/supply.sp).\n",
            ".subckt sram16x16_split " + " ".join(new_pins) + "\n"]
    text += [l + "\n" for l in out]
    text.append(".ends sram16x16_split\n")
    return "".join(text), new_pins


# ---------------------------------------------------------------- the cells' start and checks
def checkerboard(word, bit):
    """The checkerboard, as the checkerboard bench writes it: bit b of word w is (w + b) mod 2."""
    return (word + bit) % 2


def cell_nets(r, c):
    """Top-level paths of the cell's Q, QN, S0, S1 in the bench's Xdut (the macro's Xarr)."""
    from gen_levels import cell_net
    return {n: "xdut.xarr." + cell_net(r, c, n) for n in ("q", "qn", "s0", "s1")}


def ic_line(r, c, state):
    """.ic on the cell's four inner nets: stored 1 is Q = S1 = VDD, QN = S0 = 0 (cell12t)."""
    n = cell_nets(r, c)
    hi, lo = ("{vdd}", "0") if state else ("0", "{vdd}")
    return (f".ic v({n['q']})={hi} v({n['qn']})={lo} v({n['s1']})={hi} v({n['s0']})={lo}\n")


def ok_line(r, c, state):
    """B source ok_r_c: the cell's smaller margin towards `state` (V, > 0 when it holds it)."""
    n = cell_nets(r, c)
    hi_q, lo_q, hi_s, lo_s = ((n["q"], n["qn"], n["s1"], n["s0"]) if state
                              else (n["qn"], n["q"], n["s0"], n["s1"]))
    return (f"Bok_{r}_{c} ok_{r}_{c} 0 v = min(v({hi_q}) - v({lo_q}), "
            f"v({hi_s}) - v({lo_s}))\n")


def cells_include(title, start, want, rows_checked, cells=None):
    """An include of .ic lines for the cells (all 256, or those of `cells(r, c)`; start(r, c) ->
    0/1) and ok_ B sources for the rows checked (want(r, c) -> 0/1), with a .save of the ok_
    nodes."""
    L = [HEADER, title]
    L += [ic_line(r, c, start(r, c)) for r in range(ROWS) for c in range(COLS)
          if cells is None or cells(r, c)]
    L.append("* checks: ok_<word>_<bit> > 0 when the cell holds what it should\n")
    L += [ok_line(r, c, want(r, c)) for r in rows_checked for c in range(COLS)]
    L.append(".save " + " ".join(f"v(ok_{r}_{c})" for r in rows_checked for c in range(COLS)) + "\n")
    return "".join(L)


def supply_cells():
    return cells_include(
        "* supply_cells: every cell starts at the inverse of the checkerboard (benches/supply.sp writes\n"
        "* words 0-3, flipping each cell, and reads words 4-7); checks on words 0-7.\n",
        lambda r, c: 1 - checkerboard(r, c),
        lambda r, c: checkerboard(r, c) if r < 4 else 1 - checkerboard(r, c),
        range(8))


def sim_cells():
    from gen_levels import in_tile
    return cells_include(
        "* sim_cells: the 88 cells of spice/array_crit.sp (its 11 tiles) start at their column's\n"
        "* parity, b mod 2 (benches/sim.sp writes the checkerboard word 15, 1 - b mod 2, flipping\n"
        "* each cell of it); checks on word 15.\n",
        lambda r, c: c % 2,
        lambda r, c: checkerboard(15, c),
        [15], cells=in_tile)

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    src = argv[0] if argv else os.path.join(ROOT, LEVEL)
    try:
        with open(src) as f:
            level = f.read()
        split_text, _ = split_level(level)
        outs = ((SPLIT, split_text), (SUPPLY_CELLS, supply_cells()), (SIM_CELLS, sim_cells()))
    except (SplitError, OSError) as e:
        print(f"gen_supply: {e}; nothing written", file=sys.stderr)
        return 1
    for rel, text in outs:
        with open(os.path.join(ROOT, rel), "w") as f:
            f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
