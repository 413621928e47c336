"""Consistency of the hand-written strike bench (benches/strike.sp): its strike sources, start
states and judge table must describe the same plan (each struck cell struck once a start, in the
polarity its stored value exposes, at the times the .control judge measures around); and that
judge itself, run by ngspice on a stand-in of ideal sources, counts each flip, unwritten cell and
excursion in the start and row it belongs to."""
import re
from pathlib import Path

import pytest

import decktoy

DECK = (Path(__file__).resolve().parents[1] / "benches" / "strike.sp").read_text()

# struck node kind of each row of cells, as the deck's header gives them
ROWS = {"xta.x0": "qn", "xta.x1": "s0", "xtb.x0": "s1", "xtb.x1": "s0s1"}
STATE = {0: 1, 1: 1, 2: 0, 3: 0}          # stored value by column
STARTS = ("hold", "written", "after_read")
PREFIX = {"h": "hold", "w": "written", "r": "after_read"}


def compose(name):
    m = re.search(rf"(?m)^compose {name} values\s+(.*)$", DECK)
    return [float(x) for x in m.group(1).split()]


def sources():
    """(start, node, into, amplitude param, td in ns) of each strike source."""
    out = []
    for m in re.finditer(r"(?m)^I(\w)_\w+ (\S+) (\S+) EXP\(0 \{(\w+)\} (\S+) \{taur\} (\S+) \{tauf\}\)$",
                         DECK):
        start, a, b, amp, td1, td2 = m.groups()
        assert td1 == td2
        into = a == "0"
        out.append((PREFIX[start], b if into else a, into, amp, float(td1) * 1e9))
    return out


def test_every_source_is_read():
    assert len(sources()) == len(re.findall(r"(?m)^I\w+ ", DECK)) == 32


@pytest.mark.parametrize("start", STARTS)
def test_each_struck_cell_once_a_start_at_the_judged_time(start):
    j = STARTS.index(start)
    tsa, tsb = compose("tsa"), compose("tsb")
    seen = {}
    for s, node, into, amp, td in sources():
        if s != start or node.startswith("x6"):
            continue
        cell, pin = node.rsplit(".", 1)
        row, col = cell.rsplit("_", 1)
        r = list(ROWS).index(row)
        assert td == pytest.approx(tsa[j] + tsb[j] * r), node
        seen.setdefault(cell, []).append((pin, into, amp))
    # columns 0 and 2 struck, 1 and 3 their twins
    assert sorted(seen) == sorted(f"{row}_{c}" for row in ROWS for c in (0, 2))
    for cell, hits in seen.items():
        row, col = cell.rsplit("_", 1)
        kind, state = ROWS[row], STATE[int(col)]
        want = {"qn": [("qn" if state else "q", True)],
                "s0": [("s0", state == 1)],
                "s1": [("s1", state == 0)],
                "s0s1": [("s0", state == 1), ("s1", state == 0)]}[kind]
        assert sorted((p, i) for p, i, _ in hits) == sorted(want), cell
        assert {a for *_, a in hits} == {"i50" if kind == "s0s1" else "i70"}, cell


def test_6t_cells_struck_on_their_zero_node_in_hold():
    six = [(s, n, i) for s, n, i, _, _ in sources() if n.startswith("x6")]
    assert sorted(six) == [("hold", "x6a.qn", True), ("hold", "x6b.q", True)]


def test_start_states_match_the_data():
    for row in ROWS:
        for col, state in STATE.items():
            cell = f"{row}_{col}"
            line = re.search(rf"(?m)^\.ic v\({re.escape(cell)}\.q\)=(\S+) .*$", DECK).group(0)
            hi = "{vdd}"
            assert f"v({cell}.q)={hi if state else 0}" in line
            assert f"v({cell}.s1)={hi if state else 0}" in line
            assert f"v({cell}.qn)={0 if state else hi}" in line
            assert f"v({cell}.s0)={0 if state else hi}" in line


def test_phases_end_inside_the_run_and_after_the_judge():
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)n$", DECK).group(1))
    tsa, tsb, tea, teb = (compose(n) for n in ("tsa", "tsb", "tea", "teb"))
    for j in range(3):
        for r in range(4):
            ts, te = tsa[j] + tsb[j] * r, tea[j] + teb[j] * r
            assert ts + 5 < te <= stop


# ---------------------------------------------------------------- the judge on a stand-in
# The deck's .control run by ngspice on ideal sources (no transistors): every cell node a PWL that
# holds its written state, with the faults a test puts in; the judge's figures must count them.
ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
EDGE = 0.05                                 # ns, every stand-in edge
KINDS = ("qn", "s0", "s1", "s0s1")          # the rows' struck nodes, rows 0-3


def control_block():
    return decktoy.control_block(DECK)


def held_level(node):
    """The written level of a stand-in node: state 1 is Q = S1 = 1, QN = S0 = 0."""
    cell, pin = node.rsplit(".", 1)
    state = {"x6a": 1, "x6b": 0}.get(cell)
    if state is None:
        state = STATE[int(cell.rsplit("_", 1)[1])]
    return VDD * (state if pin in ("q", "s1") else 1 - state)


def stand_in_nodes():
    nodes = [f"{row}_{c}.{p}" for row in ROWS for c in range(4) for p in ("q", "qn", "s0", "s1")]
    return nodes + ["x6a.q", "x6a.qn", "x6b.q", "x6b.qn"]


def pwl(level, overrides):
    """PWL text of a node at `level` except inside each override (t0, t1, value) in ns."""
    return decktoy.pwl(lambda t: level, (), overrides, EDGE)


def inverted(cell, pair, t0, t1):
    """Overrides that swap a cell's Q and QN (pair "q") or S1 and S0 (pair "s") from t0 to t1."""
    a, b = ("q", "qn") if pair == "q" else ("s1", "s0")
    return [(f"{cell}.{a}", t0, t1, held_level(f"{cell}.{b}")),
            (f"{cell}.{b}", t0, t1, held_level(f"{cell}.{a}"))]


def run_strike_control(tmp_path, overrides=()):
    """benches/strike.sp's .control on the stand-in; overrides: (node, t0, t1, value in V)."""
    L = ["strike control stand-in\n"]
    for k, node in enumerate(stand_in_nodes()):
        ov = [(t0, t1, v) for n, t0, t1, v in overrides if n == node]
        assert all(n in stand_in_nodes() for n, *_ in overrides)
        L.append(f"V{k} {node} 0 " + pwl(held_level(node), ov) + "\n")
    L.append(".tran 25p 370n 0 0.1n\n")
    L.append(control_block())
    L.append(".end\n")
    vals, out = decktoy.run_toy(tmp_path, "strike.sp", "".join(L), timeout=120)
    return vals, out


def counts(vals):
    """The judge's flip and unwritten figures (not the fixed _struck counts, not the excursion)."""
    return {k: v for k, v in vals.items()
            if (k.startswith("flips_") or k.startswith("unwritten")) and not k.endswith("_struck")}


def expected_names():
    names = {"unwritten", "flips_q", "flips_6t"}
    for s in STARTS:
        names |= {f"flips_{s}", f"unwritten_{s}"}
        names |= {f"flips_{kd}_{s}" for kd in KINDS}
    names |= {f"flips_{kd}" for kd in KINDS}
    return names


def test_stand_in_all_held(tmp_path):
    v, out = run_strike_control(tmp_path)
    c = counts(v)
    assert set(c) == expected_names(), out[-3000:]
    assert all(x == 0 for x in c.values()), c
    assert v["excursion_mv"] == pytest.approx(0, abs=1e-6)
    struck = {f"flips_{s}_struck": 8 for s in STARTS}
    struck.update({f"flips_{kd}_struck": 6 for kd in KINDS})
    struck.update(flips_q_struck=3, flips_6t_struck=2)
    assert {k: v[k] for k in struck} == struck


def nonzero(start, kind, q=False):
    """The figures one flip of a `kind` row's cell in `start` makes 1."""
    d = {f"flips_{kind}_{start}": 1, f"flips_{kind}": 1, f"flips_{start}": 1}
    if q:
        d["flips_q"] = 1
    return d


@pytest.mark.parametrize("cell, pair, t0, t1, want", [
    # S0 row, state 1, written start (strike 151.5 ns): wrong at +5 ns
    ("xta.x1_0", "s", 151.5, 161.5, nonzero("written", "s0")),
    # right at +5 ns (156.5), wrong at the phase's end (220 ns)
    ("xta.x1_0", "s", 157.5, 220.5, nonzero("written", "s0")),
    # wrong only between the two checks: not judged a flip
    ("xta.x1_0", "s", 157.5, 219.5, {}),
    # QN row: state 1 in hold (end 18 ns), state 0 (a Q strike) in written (strike 131.5 ns)
    ("xta.x0_0", "q", 10, 18.5, nonzero("hold", "qn")),
    ("xta.x0_2", "q", 133, 140, nonzero("written", "qn", q=True)),
    ("xta.x0_2", "q", 290, 292, {}),         # row 0's after-read checks: 290 ns and 370 ns
    ("xta.x0_2", "q", 289, 291, nonzero("after_read", "qn", q=True)),
    # S1 row (row 2): written strike 171.5 ns, after-read strike 325 ns
    ("xtb.x0_2", "s", 172, 180, nonzero("written", "s1")),
    ("xtb.x0_0", "q", 326, 331, nonzero("after_read", "s1")),
    # S0+S1 row (row 3), state 0: after-read strike 345 ns; wrong at +5 ns, or at the run's end
    ("xtb.x1_2", "q", 345.5, 352, nonzero("after_read", "s0s1")),
    ("xtb.x1_2", "s", 360, 371, nonzero("after_read", "s0s1")),
    ("xtb.x1_0", "s", 3.5, 9, nonzero("hold", "s0s1")),
    # the unstruck twins are not judged
    ("xta.x0_1", "q", 0, 371, {}),
    ("xtb.x1_3", "s", 0, 371, {}),
])
def test_one_flip_counts_in_its_start_and_row(tmp_path, cell, pair, t0, t1, want):
    v, out = run_strike_control(tmp_path, inverted(cell, pair, t0, t1))
    c = counts(v)
    assert set(c) == expected_names(), out[-3000:]
    assert {k: x for k, x in c.items() if x} == want


@pytest.mark.parametrize("cell, pair, t0, t1, start", [
    ("xta.x1_2", "q", 0, 2.97, "hold"),           # hold strike 3 ns, judged 2.95 ns
    ("xtb.x0_2", "q", 171.0, 171.47, "written"),  # row 2's written strike 171.5 ns
    ("xta.x0_0", "s", 280, 284.97, "after_read"), # row 0's after-read strike 285 ns
])
def test_unwritten_before_the_strike(tmp_path, cell, pair, t0, t1, start):
    v, out = run_strike_control(tmp_path, inverted(cell, pair, t0, t1))
    c = counts(v)
    assert set(c) == expected_names(), out[-3000:]
    assert {k: x for k, x in c.items() if x} == {f"unwritten_{start}": 1, "unwritten": 1}


def test_unwritten_ends_before_the_judged_instant(tmp_path):
    # right again 50 ps before the strike (2.95 ns): not unwritten
    v, _ = run_strike_control(tmp_path, inverted("xta.x1_2", "q", 0, 2.9))
    assert not any(counts(v).values())


@pytest.mark.parametrize("cell, t0, t1", [
    ("x6b", 4, 371),      # flipped by its strike for good
    ("x6a", 5, 9),        # wrong at 8 ns only
    ("x6a", 12, 19),      # wrong at 18 ns only
])
def test_6t_flip(tmp_path, cell, t0, t1):
    v, out = run_strike_control(tmp_path, inverted(cell, "q", t0, t1))
    c = counts(v)
    assert set(c) == expected_names(), out[-3000:]
    assert {k: x for k, x in c.items() if x} == {"flips_6t": 1}


@pytest.mark.parametrize("node, t0, t1, level, mv", [
    ("xta.x1_2.s0", 306.9, 308, 0.4, 800),    # row 1 after-read strike 305 ns, within 5 ns
    ("xtb.x1_0.s0", 4, 5, 0.8, 800),          # S0+S1 row's first node, hold strike 3 ns
    ("xta.x0_2.q", 133, 134, 0.3, 300),       # Q strike of state 0, written 131.5 ns
    ("xta.x1_2.s0", 310.5, 312, 0.4, 0),      # after the 5 ns
    ("xta.x1_2.s0", 303, 304.5, 0.4, 0),      # before the strike
    ("xta.x1_2.s1", 306.9, 308, 0.8, 0),      # not the struck node of an S0 strike
])
def test_excursion(tmp_path, node, t0, t1, level, mv):
    v, out = run_strike_control(tmp_path, [(node, t0, t1, level)])
    assert v["excursion_mv"] == pytest.approx(mv, rel=1e-2, abs=1e-6), out[-3000:]
    assert not any(counts(v).values())
