"""Shared by the tests that run a bench's own .control section on a toy circuit of ideal sources
(test_checkerboard_deck, test_strike_deck, test_reread_deck, test_supply): the section cut from
the deck, and the toy run through ngspice with its echoed `name = value` figures parsed; and the
strike decks' sources read."""
import re
import shutil
import subprocess

NGSPICE = shutil.which("ngspice")


def control_block(text):
    """The deck text's `.control` ... `.endc` section, both lines included."""
    i, j = text.index("\n.control\n"), text.index("\n.endc\n")
    return text[i + 1:j + len("\n.endc\n")]


def strike_sources(deck, prefix):
    """(group, node, into, amplitude param, td in ns) of each strike source I<g>_... of a strike
    deck (benches/strike.sp, benches/reread.sp), the group named by prefix[g]. A strike into a 0
    node runs from the n-well (vnw; the 6T cells' well is VDD: from VSS), one out of a 1 node to
    VSS: any other return fails."""
    out = []
    for m in re.finditer(r"(?m)^I(\w)_\w+ (\S+) (\S+) EXP\(0 \{(\w+)\} (\S+) \{taur\} (\S+) \{tauf\}\)$",
                         deck):
        g, a, b, amp, td1, td2 = m.groups()
        assert td1 == td2
        into = a in ("0", "vnw")
        assert (a == ("0" if b.startswith("x6") else "vnw")) if into else b == "0", m.group(0)
        out.append((prefix[g], b if into else a, into, amp, float(td1) * 1e9))
    return out


def check_start_state(deck, cell, state):
    """The deck's .ic line of CELL (a path such as xta.x0_1) sets Q and S1 to {vdd} and QN and S0
    to 0 when STATE is 1, the reverse when it is 0."""
    line = re.search(rf"(?m)^\.ic v\({re.escape(cell)}\.q\)=(\S+) .*$", deck).group(0)
    hi = "{vdd}"
    assert f"v({cell}.q)={hi if state else 0}" in line
    assert f"v({cell}.s1)={hi if state else 0}" in line
    assert f"v({cell}.qn)={0 if state else hi}" in line
    assert f"v({cell}.s0)={0 if state else hi}" in line


def run_toy(tmp_path, name, deck, timeout=120):
    """Runs DECK (a whole toy deck) in tmp_path as NAME; returns ({figure: value}, stdout). A
    line that is not a plain number is not a figure, so a garbled one reads as missing."""
    assert NGSPICE, "ngspice is not on PATH"
    p = tmp_path / name
    p.write_text(deck)
    run = subprocess.run([NGSPICE, "-b", str(p)], capture_output=True, text=True, cwd=tmp_path,
                         timeout=timeout)
    vals = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.M)}
    return vals, run.stdout


def pwl(base, switches=(), overrides=(), edge=0.05):
    """PWL text of a value that is base(t) (t in ns, changing only at the switches), except inside
    each override (t0, t1, value), where it is value; edge-long (ns) edges that start at each
    change."""
    times = sorted({0.0, *switches, *(a for a, _, _ in overrides), *(b for _, b, _ in overrides)})

    def val(t):
        for a, b, v in overrides:
            if a <= t < b:
                return v
        return base(t)

    pts = [(0.0, val(1e-6))]
    for t in times[1:]:
        v = val(t + 1e-6)
        if v != pts[-1][1]:
            pts += [(t, pts[-1][1]), (t + edge, v)]
    return "pwl(" + " ".join(f"{t:.4f}n {v:g}" for t, v in pts) + ")"
