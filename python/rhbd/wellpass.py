"""The well bias's first pass, for decks that start from uic.

The array's n-well VNW (the cells' pMOS bodies) is held below VDD by the well bias generator
(spice/wellbias.sp). From power-up it settles in about a microsecond (design review, V16), far
longer than a bench, so a deck that starts its transient from uic must start VNW at the
generator's settled level. `wrap` makes a deck do that in two passes of one ngspice session:

  pass 1  (.if wellpass == 1): the generator alone with the whole array's well as its load
          (spice/wellload.sp, 256 cells in hold, whose .subckt the bench's levels include:
          ngspice reads every .subckt whatever branch of an .if it stands in), solved at DC
          (`op`, saving that one node);
  pass 2  (.else): the bench itself, with `.ic v(NODE)={vnw0}`, after `alterparam` has set vnw0
          to pass 1's level and wellpass to 0, and `reset` has loaded the bench.

From uic every node without an .ic starts at 0 V, and the well is coupled to the array's supply
(the pMOS source junctions), to the bitlines (the access devices' junctions) and to the wordlines
(the access devices' gates): when those rise to VDD in the first picoseconds, the well, held only
by the generator's 0.1 uA, rises with them and stays there for microseconds (a well set at 0.945 V
started at 1.456 V in the tt run of benches/sim.sp, 2026-12-25, with no .ic on the supply). So
the supply, the bitlines and the wordlines start at VDD too (`held`: they idle there, precharged
and closed, when a bench starts). With them the well started 14 mV above its DC level 2 ns in
(the same run); the cycles after move it by some 15 mV, as the lines' swings move the real well.

Decks that start from an operating point (no uic) need none of this: their operating point
solves the generator with the rest of the circuit.
"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = ROOT / "spice" / "wellbias.sp"


def generator_nets(text: str | None = None) -> list[str]:
    """The inner nets of spice/wellbias.sp's subcircuit (every net of its device lines but its
    ports), in the order met. Their start in the bench is pass 1's: the generator's power-on
    timer must start at rest (its start-up aid off) and its sink chain at its operating point."""
    if text is None:
        text = GENERATOR.read_text()
    m = re.search(r"(?ms)^\.subckt wellbias (.*?)$(.*?)^\.ends", text)
    if not m:
        raise WellPassError("spice/wellbias.sp: no .subckt wellbias ... .ends")
    ports = {p.lower() for p in m.group(1).split()}
    if ports != {"vnw", "vdd", "vss"}:
        raise WellPassError(f"wellbias's ports are not VNW VDD VSS: {m.group(1)}")
    nets = []
    for ln in m.group(2).splitlines():
        w = ln.split()
        if not w or w[0][0] not in "xX":
            continue
        # an instance's nets: its words up to the last one that is no parameter (the model or
        # subcircuit's name)
        toks = [x for x in w[1:] if "=" not in x]
        for n in toks[:-1]:
            n = n.lower()
            if n not in ports and n not in nets:
                nets.append(n)
    if not nets:
        raise WellPassError("spice/wellbias.sp: no inner nets")
    return nets


def _open(nets):
    return [
        "* The array's n-well VNW starts at the well bias generator's settled level (it settles in\n",
        "* about a microsecond from power-up): a first pass solves the generator with the whole\n",
        "* array's well as its load (spice/wellload.sp, 256 cells in hold; the bench's levels include\n",
        "* it) at DC; alterparam and reset then load the bench itself (.else), which starts from uic\n",
        "* with VNW and the generator's inner nets (its power-on timer at rest) at that solution.\n",
        ".param wellpass=1 vnw0=0 " + " ".join(f"wb_{n}=0" for n in nets) + "\n",
        ".if (wellpass == 1)\n",
        "Vwlv wlvdd 0 {vdd}\n",
        "Xwlv_g wlv wlvdd 0 wellbias\n",
        "Xwlv_l wlv wlvdd 0 wellload ncell=256 nbl=256\n",
        ".else\n",
    ]


def _control(nets):
    out = ["* the well's level (first pass: the bench's .save lines name nets of the second, so the\n",
           "* first saves its own nodes; `delete all` drops those before the bench's own saves return)\n",
           "save v(wlv) " + " ".join(f"v(xwlv_g.{n})" for n in nets) + "\n",
           "op\n",
           "let vnw0 = v(wlv)\n",
           "alterparam vnw0 = $&vnw0\n"]
    for n in nets:
        out += [f"let wb = v(xwlv_g.{n})\n", f"alterparam wb_{n} = $&wb\n"]
    # back to the constant plot, where the bench's own `let` lines before its run stood before
    # (a vector made in the operating point's plot is not seen from the transient's)
    return out + ["alterparam wellpass = 0\n", "delete all\n", "reset\n", "setplot const\n"]


class WellPassError(Exception):
    pass


def macro_held(prefix: str = "xdut.", supply: str = "vdda") -> list[str]:
    """The held nets of a bench of the whole macro: its array's supply, 16 bitline pairs and 16
    wordlines."""
    return ([supply] + [f"{prefix}bl{i}" for i in range(16)] + [f"{prefix}bln{i}" for i in range(16)]
            + [f"{prefix}wln{i}" for i in range(16)])


def column_held(prefix: str = "xdut.", supply: str = "vdda") -> list[str]:
    """The held nets of a bench of column16 (one bitline pair, 16 wordlines)."""
    return [supply, f"{prefix}bl", f"{prefix}bln"] + [f"{prefix}wln{i}" for i in range(16)]


def _one(lines, pred, what):
    hits = [i for i, ln in enumerate(lines) if pred(ln)]
    if not hits:
        raise WellPassError(f"the deck has no {what}")
    return hits[0]


def wrap(text: str, node: str, held: list[str], gen: str = "xdut.xwb",
         gen_text: str | None = None) -> str:
    """`text` (a deck: title, options, '* supplies' ..., '.control', ...) with the two passes:
    pass 1's lines before its first '* supplies' comment line, `.ic v(node)={vnw0}` and '.endif'
    before '.control', with `.ic v(gen.net)` for each of the generator's inner nets (`gen` the
    generator's instance path in the bench) and `.ic v(n)={vdd}` for each net in `held` (the
    well's supply, the bitlines and the wordlines), pass 1's control lines right after '.control'
    (before the bench's own `save` commands, which `delete all` would drop). `gen_text` stands
    for spice/wellbias.sp's text (tests).
    Raises WellPassError when the deck lacks one of those places, starts from an operating
    point (no uic on its .tran), or already has a first pass."""
    lines = text.splitlines(keepends=True)
    if any(ln.startswith(".param wellpass") for ln in lines):
        raise WellPassError("the deck already has the well's first pass")
    tran = _one(lines, lambda ln: ln.lower().startswith(".tran"), ".tran line")
    if "uic" not in lines[tran].lower().split():
        raise WellPassError("the deck starts from an operating point, which solves VNW itself")
    sup = _one(lines, lambda ln: ln.startswith("* supplies"), "'* supplies' line")
    ctl = _one(lines, lambda ln: ln.strip().lower() == ".control", ".control line")
    _one(lines[ctl:], lambda ln: ln.strip().lower() == "run", "run after .control")
    if not sup < tran < ctl:
        raise WellPassError("the deck's supplies, .tran and .control are not in that order")
    if not held:
        raise WellPassError("no held nets: at least the well's supply starts at VDD")
    nets = generator_nets(gen_text)
    ics = [f".ic v({node})={{vnw0}}\n"]
    ics += [".ic " + " ".join(f"v({gen}.{n})={{wb_{n}}}" for n in nets[k:k + 6]) + "\n"
            for k in range(0, len(nets), 6)]
    ics += [".ic " + " ".join(f"v({n})={{vdd}}" for n in held[k:k + 8]) + "\n"
            for k in range(0, len(held), 8)]
    out = (lines[:sup] + _open(nets) + lines[sup:ctl]
           + ["* the well at its level, its supply and the lines that couple into it at VDD\n"]
           + ics + [".endif\n"]
           + lines[ctl:ctl + 1] + _control(nets) + lines[ctl + 1:])
    return "".join(out)
