"""Consistency of the hand-written strike bench (benches/strike.sp): its strike sources, start
states and judge table must describe the same plan (each struck cell struck once a start, in the
polarity its stored value exposes, at the times the .control judge measures around); and that
judge itself, run by ngspice on a stand-in of ideal sources, counts each flip, unwritten cell and
excursion in the start and row it belongs to, and measures the 0 node before each strike, the
recovery time after it and the completion of every write, with known answers."""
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
    return decktoy.strike_sources(DECK, PREFIX)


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
            decktoy.check_start_state(DECK, f"{row}_{col}", state)


def test_phases_end_inside_the_run_and_after_the_judge():
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)n$", DECK).group(1))
    tsa, tsb, tea, teb = (compose(n) for n in ("tsa", "tsb", "tea", "teb"))
    for j in range(3):
        for r in range(4):
            ts, te = tsa[j] + tsb[j] * r, tea[j] + teb[j] * r
            assert ts + 5 < te <= stop


# ---------------------------------------------------------------- the judge on a stand-in
# The deck's .control run by ngspice on ideal sources (no transistors): every cell node a PWL that
# follows the bench's writes (the inverse data from its row's first write, the data from its
# second), with the faults a test puts in; the wordlines fall and rise in the bench's cycles. The
# judge's figures must count and measure them.
ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
EDGE = 0.05                                 # ns, every stand-in edge
HALF = EDGE / 2                             # a linear edge crosses its middle half-way
KINDS = ("qn", "s0", "s1", "s0s1")          # the rows' struck nodes, rows 0-3
VNW = 0.8                                   # V, the stand-in n-well
WL_AT = 1.5                                 # ns into its cycle, a stand-in wordline starts to fall
WRITE_NS = 1.0                              # ns after that, a stand-in write flips its cells
# the cycle starts of row r's writes (first: the inverse data, data, rewrite) and of its read
WRITES = {"first": 20, "data": 100, "rewrite": 200}
READ = 280


def wl_low(r):
    """(t0, t1) in ns of each interval in which row r's stand-in wordline is low."""
    lows = [(c + 20 * r + WL_AT, c + 20 * r + WL_AT + 10) for c in WRITES.values()]
    return lows + [(READ + 20 * r + WL_AT, READ + 20 * r + WL_AT + 3)]


def flip_at(r, group):
    """When a stand-in write of row r in `group` flips (or rewrites) its cells, in ns."""
    return WRITES[group] + 20 * r + WL_AT + WRITE_NS


def opening(r, group):
    """Row r's wordline 50 % fall in `group`'s write, in ns: what the judge measures from."""
    return WRITES[group] + 20 * r + WL_AT + HALF


# A pair swapped over one EDGE reaches 90 % of its settled (rail) value 0.95 EDGE into the edge.
NINETY = 0.95 * EDGE
# the stand-in's every write: complete WRITE_NS - HALF + NINETY after its wordline's opening
COMPLETE = WRITE_NS - HALF + NINETY


def control_block():
    return decktoy.control_block(DECK)


def held_level(node):
    """The written level of a stand-in node: state 1 is Q = S1 = 1, QN = S0 = 0."""
    cell, pin = node.rsplit(".", 1)
    state = {"x6a": 1, "x6b": 0}.get(cell)
    if state is None:
        state = STATE[int(cell.rsplit("_", 1)[1])]
    return VDD * (state if pin in ("q", "s1") else 1 - state)


def row_of(node):
    """The row (0-3) of a tile cell's node, None for the 6T cells."""
    cell = node.rsplit(".", 1)[0]
    return None if cell.startswith("x6") else list(ROWS).index(cell.rsplit("_", 1)[0])


def written_level(node):
    """(level(t), switches) of a stand-in node: its written level, the inverse between its row's
    first write and its data write."""
    r, hi = row_of(node), held_level(node)
    if r is None:
        return (lambda t: hi), ()
    a, b = flip_at(r, "first"), flip_at(r, "data")
    return (lambda t: VDD - hi if a <= t < b else hi), (a, b)


def wordline(r):
    """(level(t), switches) of row r's stand-in wordline: VDD, 0 V in its low intervals."""
    lows = wl_low(r)
    return (lambda t: 0.0 if any(a <= t < b for a, b in lows) else VDD), [t for ab in lows for t in ab]


def stand_in_nodes():
    nodes = [f"{row}_{c}.{p}" for row in ROWS for c in range(4) for p in ("q", "qn", "s0", "s1")]
    return nodes + ["x6a.q", "x6a.qn", "x6b.q", "x6b.qn"]


def source(node, overrides):
    """PWL text of a stand-in node (a cell node, vdd or wln<r>) with its overrides (t0, t1, value)."""
    if node == "vdd":
        base, switches = (lambda t: VDD), ()
    elif node == "vnw":
        base, switches = (lambda t: VNW), ()
    elif node.startswith("wln"):
        base, switches = wordline(int(node[3:]))
    else:
        base, switches = written_level(node)
    return decktoy.pwl(base, switches, overrides, EDGE)


def inverted(cell, pair, t0, t1):
    """Overrides that swap a cell's Q and QN (pair "q") or S1 and S0 (pair "s") from t0 to t1."""
    a, b = ("q", "qn") if pair == "q" else ("s1", "s0")
    return [(f"{cell}.{a}", t0, t1, held_level(f"{cell}.{b}")),
            (f"{cell}.{b}", t0, t1, held_level(f"{cell}.{a}"))]


def run_strike_control(tmp_path, overrides=(), without=()):
    """benches/strike.sp's .control on the stand-in; overrides: (node, t0, t1, value in V); the
    nodes in `without` left out (a missing input)."""
    nodes = stand_in_nodes() + ["vdd", "vnw"] + [f"wln{r}" for r in range(4)]
    assert all(n in nodes for n, *_ in overrides) and all(n in nodes for n in without)
    L = ["strike control stand-in\n"]
    for k, node in enumerate(nodes):
        if node in without:
            continue
        ov = [(t0, t1, v) for n, t0, t1, v in overrides if n == node]
        L.append(f"V{k} {node} 0 " + source(node, ov) + "\n")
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


# ---------------------------------------------------------------- new measures on the stand-in
def strike_time(start, r):
    j = STARTS.index(start)
    return compose("tsa")[j] + compose("tsb")[j] * r


def phase_end(start, r):
    j = STARTS.index(start)
    return compose("tea")[j] + compose("teb")[j] * r


def test_stand_in_defaults(tmp_path):
    """Held cells: the 0 nodes at 0 V, no recovery, every first and data write complete at the
    stand-in's known time, every rewrite at once."""
    v, out = run_strike_control(tmp_path)
    for s in STARTS:
        assert v[f"weak0_max_{s}_v"] == pytest.approx(0, abs=1e-9), out[-3000:]
        assert v[f"recovery_{s}_ns"] == pytest.approx(0, abs=1e-9)
        assert v[f"recovery_open_{s}"] == 0
    assert v["weak0_max_v"] == pytest.approx(0, abs=1e-9)
    assert v["recovery_ns"] == pytest.approx(0, abs=1e-9)
    assert (v["recovery_open"], v["recovery_struck"]) == (0, 24)
    assert v["write_complete_ns"] == pytest.approx(COMPLETE, abs=2e-3)
    assert (v["write_open"], v["write_cells"]) == (0, 48)
    assert "lower bound" not in out
    # each written cell printed, the rewrites (of cells that already hold the data) at 0 ns
    assert len(re.findall(r"(?m)^write (first|data|rewrite) row \d column \d ", out)) == 48
    assert len(re.findall(r"(?m)^write rewrite row \d column \d \(value \d\): complete 0 ns", out)) == 16


@pytest.mark.parametrize("node, t0, t1, level, start", [
    ("xta.x0_0.qn", 125, 135, 0.45, "written"),     # QN row, state 1: QN is its 0 node
    ("xta.x0_2.q", 2, 3.2, 0.3, "hold"),            # QN row, state 0: Q is its 0 node
    ("xta.x1_2.q", 300, 305.1, 0.5, "after_read"),  # S0 row, state 0, after-read strike 305 ns
    ("xtb.x1_0.qn", 185, 192, 0.4, "written"),      # S0+S1 row, state 1, written strike 191.5 ns
])
def test_weak0_is_the_zero_node_before_the_strike(tmp_path, node, t0, t1, level, start):
    v, out = run_strike_control(tmp_path, [(node, t0, t1, level)])
    assert v[f"weak0_max_{start}_v"] == pytest.approx(level, abs=1e-6), out[-3000:]
    assert v["weak0_max_v"] == pytest.approx(level, abs=1e-6)
    for s in set(STARTS) - {start}:
        assert v[f"weak0_max_{s}_v"] == pytest.approx(0, abs=1e-9)
    assert not any(counts(v).values())


@pytest.mark.parametrize("node, t0, t1", [
    ("xta.x0_2.qn", 125, 135),     # the 1 node of a state-0 cell
    ("xta.x0_0.qn", 132, 136),     # the 0 node, but after its strike (131.5 ns)
    ("xta.x0_1.qn", 125, 135),     # the unstruck twin's 0 node
])
def test_weak0_ignores_other_nodes_and_times(tmp_path, node, t0, t1):
    v, _ = run_strike_control(tmp_path, [(node, t0, t1, 0.45)])
    assert v["weak0_max_v"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_weak0_worst_in_both_orders(tmp_path, first, second):
    # the hold start's QN case (judged first) and the after-read S1 case of state 0 (judged late)
    ov = [("xta.x0_0.qn", 2, 3.2, first), ("xtb.x0_2.q", 320, 325.2, second)]
    v, out = run_strike_control(tmp_path, ov)
    assert v["weak0_max_hold_v"] == pytest.approx(first, abs=1e-6), out[-3000:]
    assert v["weak0_max_after_read_v"] == pytest.approx(second, abs=1e-6)
    assert v["weak0_max_v"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("cell, pair, spans, start, r", [
    # S0 row (1), state 1, written strike 151.5 ns: wrong 1-4 ns after it (4 ns, not 3)
    ("xta.x1_0", "s", [(152.5, 155.5)], "written", 1),
    # two wrong spells: the recovery is the end of the last (3.5 ns, not 1.5)
    ("xta.x1_0", "q", [(152, 153), (154, 155)], "written", 1),
    # S0+S1 row (3), state 0, after-read strike 345 ns: Q-QN wrong from the strike for 2.5 ns
    ("xtb.x1_2", "q", [(345, 347.5)], "after_read", 3),
    # QN row (0), state 1, hold strike at 3 ns: S1-S0 wrong for 0.7 ns
    ("xta.x0_0", "s", [(3.2, 3.7)], "hold", 0),
])
def test_recovery_known_answer(tmp_path, cell, pair, spans, start, r):
    ov = [o for t0, t1 in spans for o in inverted(cell, pair, t0, t1)]
    v, out = run_strike_control(tmp_path, ov)
    want = spans[-1][1] + HALF - strike_time(start, r)
    assert v[f"recovery_{start}_ns"] == pytest.approx(want, abs=2e-3), out[-3000:]
    assert v["recovery_ns"] == pytest.approx(want, abs=2e-3)
    assert v["recovery_open"] == 0
    for s in set(STARTS) - {start}:
        assert v[f"recovery_{s}_ns"] == pytest.approx(0, abs=1e-9)
    assert not any(counts(v).values())       # right again before strike + 5 ns


def test_recovery_wrong_before_the_strike_is_not_counted(tmp_path):
    # S0 row, state 1: wrong until 1 ns before its written strike (151.5 ns), right after it
    v, _ = run_strike_control(tmp_path, inverted("xta.x1_0", "s", 140, 150.5))
    assert v["recovery_ns"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("cell, pair, t0, start, r", [
    ("xta.x1_0", "s", 152.5, "written", 1),      # written phase of row 1 ends at 220 ns
    ("xtb.x1_2", "q", 346, "after_read", 3),     # after-read phase ends at the run's end, 370 ns
    ("xta.x0_2", "q", 4, "hold", 0),             # hold phase ends at 18 ns
])
def test_never_recovered_gives_the_phase_as_a_lower_bound(tmp_path, cell, pair, t0, start, r):
    # wrong from t0 until 1 ns past the phase's end (the cell's next start begins right again)
    v, out = run_strike_control(tmp_path, inverted(cell, pair, t0, phase_end(start, r) + 1))
    bound = phase_end(start, r) - strike_time(start, r)
    assert v[f"recovery_{start}_ns"] == pytest.approx(bound, abs=1e-6), out[-3000:]
    assert v["recovery_ns"] == pytest.approx(bound, abs=1e-6)
    assert v[f"recovery_open_{start}"] == 1 and v["recovery_open"] == 1
    assert "recovery_ns is a lower bound: 1 struck cases" in out
    assert re.search(rf"(?m)^strike {start} \w+ state \d: recovery > {bound:g} ns \(a sign still wrong", out)
    assert counts(v)[f"flips_{start}"] == 1


@pytest.mark.parametrize("a, b", [(1.0, 2.5), (2.5, 1.0)])
def test_recovery_worst_in_both_orders(tmp_path, a, b):
    # hold QN row state 1 (strike 3 ns, judged first) and after-read S1 row state 0 (325 ns)
    ov = inverted("xta.x0_0", "s", 3.1, 3 + a) + inverted("xtb.x0_2", "q", 325.1, 325 + b)
    v, out = run_strike_control(tmp_path, ov)
    assert v["recovery_hold_ns"] == pytest.approx(a + HALF, abs=2e-3), out[-3000:]
    assert v["recovery_after_read_ns"] == pytest.approx(b + HALF, abs=2e-3)
    assert v["recovery_ns"] == pytest.approx(2.5 + HALF, abs=2e-3)


def late(cell, pair, group, r, extra):
    """Overrides that keep a cell's pair at its level before `group`'s write of row r for `extra`
    ns after the stand-in's flip (a slow pair); the pair then takes its written level."""
    a, b = ("q", "qn") if pair == "q" else ("s1", "s0")
    t = flip_at(r, group)
    before = {"first": lambda n: held_level(n), "data": lambda n: VDD - held_level(n),
              "rewrite": lambda n: held_level(n)}[group]
    return [(f"{cell}.{p}", t - 0.5, t + extra, before(f"{cell}.{p}")) for p in (a, b)]


@pytest.mark.parametrize("cell, pair, group, r, extra", [
    ("xtb.x1_3", "s", "data", 3, 5.0),       # a twin (settled at 260 ns), S pair 5 ns late
    ("xta.x0_0", "q", "first", 0, 3.0),      # the first (inverse) write, Q/QN 3 ns late
    ("xta.x1_2", "s", "data", 1, 2.0),       # a struck cell (settled 50 ps before 151.5 ns)
])
def test_write_completion_known_answer(tmp_path, cell, pair, group, r, extra):
    v, out = run_strike_control(tmp_path, late(cell, pair, group, r, extra))
    assert v["write_complete_ns"] == pytest.approx(COMPLETE + extra, abs=2e-3), out[-3000:]
    assert v["write_open"] == 0
    col = cell.rsplit("_", 1)[1]
    line = re.search(rf"(?m)^write {group} row {r} column {col} \(value \d\): complete (\S+) ns "
                     rf"after the wordline opened at (\S+) ns", out)
    assert float(line.group(1)) == pytest.approx(COMPLETE + extra, abs=2e-3)
    assert float(line.group(2)) == pytest.approx(opening(r, group), abs=2e-3)


def test_write_completion_counts_the_last_dip(tmp_path):
    # row 2, column 1 (a twin), data write: complete, then its S pair swapped back for 4 ns at
    # +8 ns: complete only after that dip (about 12 ns, not 1)
    t = flip_at(2, "data")
    v, out = run_strike_control(tmp_path, inverted("xtb.x0_1", "s", t + 8, t + 12))
    assert v["write_complete_ns"] == pytest.approx(12 + WRITE_NS - HALF + NINETY, abs=2e-3), out[-3000:]


def test_write_completion_below_ninety_percent(tmp_path):
    # row 1, column 3, data write: Q-QN in the written sign but at 80 % of its settled value
    # until 6 ns after the flip (Q of the state-0 cell at 0.12 V, QN at 1.08 V)
    t = flip_at(1, "data")
    ov = [("xta.x1_3.q", t + 0.5, t + 6, 0.12), ("xta.x1_3.qn", t + 0.5, t + 6, 1.08)]
    v, out = run_strike_control(tmp_path, ov)
    # from 0.96 V to 1.2 V over one edge, 90 % (1.08 V) half-way
    assert v["write_complete_ns"] == pytest.approx(6 + WRITE_NS - HALF + HALF, abs=2e-3), out[-3000:]


def test_write_in_the_wrong_sign_is_a_lower_bound(tmp_path):
    # row 3, column 3 (a twin, value 0) written the wrong way (a swapped edge): its S pair ends
    # in the inverse of the data and stays there past its settled instant (260 ns)
    t = flip_at(3, "data")
    v, out = run_strike_control(tmp_path, late("xtb.x1_3", "s", "data", 3, 300 - t))
    assert v["write_open"] == 1, out[-3000:]
    assert v["write_complete_ns"] == pytest.approx(260 - opening(3, "data"), abs=2e-3)
    assert "write_complete_ns is a lower bound: 1 writes" in out
    assert re.search(r"(?m)^write data row 3 column 3 \(value 0\): not complete at 260 ns", out)


@pytest.mark.parametrize("a, b", [(2.0, 4.5), (4.5, 2.0)])
def test_write_completion_worst_in_both_orders(tmp_path, a, b):
    # row 0 column 0's first write (judged first) and row 3 column 2's rewrite (judged last)
    ov = late("xta.x0_0", "s", "first", 0, a) + inverted("xtb.x1_2", "q", flip_at(3, "rewrite") - 0.5,
                                                        flip_at(3, "rewrite") + b)
    v, out = run_strike_control(tmp_path, ov)
    assert v["write_complete_ns"] == pytest.approx(COMPLETE + 4.5, abs=2e-3), out[-3000:]


@pytest.mark.parametrize("missing", ["wln2", "vdd"])
def test_write_completion_fails_without_its_wordline(tmp_path, missing):
    v, out = run_strike_control(tmp_path, without=[missing])
    assert "write_complete_ns" not in v
    assert re.search(r"(?m)^write_complete_ns = failed$", out), out[-3000:]


def test_write_completion_fails_when_a_wordline_does_not_open(tmp_path):
    # row 1's wordline held high through its data write's cycle (120-140 ns)
    v, out = run_strike_control(tmp_path, [("wln1", 121, 135, VDD)])
    assert "write_complete_ns" not in v
    assert "write data row 1: its wordline did not open in its cycle" in out


@pytest.mark.parametrize("t0, t1, level, want", [
    (285.0 - 1, 285.0 + 0.2, 0.95, 0.95),   # raised around the after-read strike of row 0
    (3.0 - 1, 3.0 + 0.2, 0.9, 0.9),         # around the hold strikes
    (286, 300, 1.0, VNW),                   # raised only between strikes: not seen
])
def test_vnw_before_the_strikes(tmp_path, t0, t1, level, want):
    v, out = run_strike_control(tmp_path, [("vnw", t0, t1, level)])
    assert v["vnw_max_v"] == pytest.approx(want, abs=1e-6), out[-3000:]


# ---------------------------------------------------------------- one definition in wrmm
# benches/wrmm.sp (generated by scripts/gen_benches.py, wrmm_deck) prints write_complete_ns by
# the strike bench's definition (design review, V13): its measure, cut from the generated deck,
# on a stand-in of the critical cell (xdut.xc_15) and its wordline. wrmm writes 0 in cycle 0 and
# 1 in cycle 2 (CLK falls 10 ns into each cycle); each is settled just before the read's access
# (30 ns, 70 ns).
WRMM = (ROOT / "benches" / "wrmm.sp").read_text()
GRID = 0.02          # ns, wrmm's linearize grid (its .tran step); stand-in edges on it
WEDGE = 0.04         # ns, a stand-in edge here: two grid steps


def wrmm_completion_lines():
    lines = WRMM.split("\n")
    wl = [x for x in lines if re.match(r"meas tran w\d_wl when v\(xdut\.wln15\)=half fall=1 ", x)]
    i = lines.index("let dq15 = v(xdut.xc_15.q) - v(xdut.xc_15.qn)")
    j = next(k for k in range(i, len(lines)) if lines[k].startswith("let write_complete_ns = "))
    assert len(wl) == 2
    return wl + lines[i:j + 1]


def run_wrmm_completion(tmp_path, flips):
    """flips: {pair ("q" or "s"): [(t, value)]}: when the critical cell's pair takes each value
    (1 or 0); the wordline is low 11.5-20.5 ns and 51.5-60.5 ns (the writes), 31.5-33.5 ns and
    71.5-73.5 ns (the reads)."""
    lows = [(11.5, 20.5), (31.5, 33.5), (51.5, 60.5), (71.5, 73.5)]

    def value(pair):
        return lambda t: [v for s, v in [(0.0, 1)] + flips[pair] if s <= t][-1]

    L = ["wrmm completion stand-in\n"]
    wl = lambda t: 0.0 if any(a <= t < b for a, b in lows) else VDD
    L.append("Vwl xdut.wln15 0 " + decktoy.pwl(wl, [t for ab in lows for t in ab], (), WEDGE) + "\n")
    for pair, (hi, lo) in {"q": ("q", "qn"), "s": ("s1", "s0")}.items():
        f, sw = value(pair), [t for t, _ in flips[pair]]
        L.append(f"Vh{pair} xdut.xc_15.{hi} 0 " + decktoy.pwl(lambda t: VDD * f(t), sw, (), WEDGE) + "\n")
        L.append(f"Vl{pair} xdut.xc_15.{lo} 0 " + decktoy.pwl(lambda t: VDD * (1 - f(t)), sw, (), WEDGE) + "\n")
    L += [f".tran {GRID}n 80n 0 0.1n\n", ".control\n", "run\n", "linearize\n", f"let half = {VDD / 2}\n"]
    L += [x + "\n" for x in wrmm_completion_lines()]
    L += ['echo "write_complete_ns = $&write_complete_ns"\n', 'echo "write_open = $&write_open"\n',
          ".endc\n", ".end\n"]
    return decktoy.run_toy(tmp_path, "wrmm_completion.sp", "".join(L), timeout=60)


# the wordline's 50 % fall is half an edge into it; a pair swapped over one edge reaches 90 % of
# its settled (rail) value 0.95 of an edge into it
W_LAG = 0.95 * WEDGE - WEDGE / 2


@pytest.mark.parametrize("q0, s0, q2, s2, want", [
    (13.0, 13.0, 53.0, 53.0, 1.5),      # both writes 1.5 ns after the wordline starts to fall
    (13.0, 16.0, 53.0, 53.0, 4.5),      # write 0's S pair 3 ns later (judged first)
    (13.0, 13.0, 53.0, 58.0, 6.5),      # write 2's S pair 5 ns later (judged last)
    (17.0, 13.0, 53.0, 55.0, 5.5),      # write 0's Q pair the later one of its write
])
def test_wrmm_write_completion_known_answer(tmp_path, q0, s0, q2, s2, want):
    v, out = run_wrmm_completion(tmp_path, {"q": [(q0, 0), (q2, 1)], "s": [(s0, 0), (s2, 1)]})
    assert v["write_complete_ns"] == pytest.approx(want + W_LAG, abs=2e-3), out[-3000:]
    assert v["write_open"] == 0


def test_wrmm_write_completion_not_in_sign_before_the_read(tmp_path):
    # write 0's S pair still unwritten at 30 ns (it turns at 35 ns): no completion time there
    v, out = run_wrmm_completion(tmp_path, {"q": [(13.0, 0), (53.0, 1)], "s": [(35.0, 0), (53.0, 1)]})
    assert v["write_open"] == 1, out[-3000:]
    assert "write 0 (value 0): not in its sign before the read" in out
    # and the deck then prints its figure as failed, never a number
    assert re.search(r'(?m)^  if write_open gt 0\n    echo "write_complete_ns = failed"\n  else\n', WRMM)


def test_write_settled_instants_follow_the_schedule():
    """The settled instants of the three writes sit at the next disturbance of the cell: the
    first write's at the data write's cycle, the data write's 50 ps before the written strike
    (struck columns) or at the rewrite's cycle (twins), the rewrite's at the read's cycle (the
    after-read strike is 5.0 ns into it); every write row r is 20 r ns after row 0's."""
    wca, wsa, wsb = compose("wca"), compose("wsa"), compose("wsb")
    tsa, tsb = compose("tsa"), compose("tsb")
    assert wca == [20, 100, 200]
    assert wsa[0] == wsb[0] == wca[1]
    assert wsa[1] == pytest.approx(tsa[1] - 0.05) and tsb[1] == 20
    assert wsb[1] == wca[2]
    assert wsa[2] == wsb[2] == tsa[2] - 5.0 and tsb[2] == 20
    # each settled instant comes after its write's wordline has closed (10 ns low from +1.7 ns)
    assert all(s > c + 12 for c, s in zip(wca, wsa))
