"""Consistency of the hand-written re-read bench (benches/reread.sp): its strike sources, start
states, stimulus trains and judge table must describe the same plan (every cell of the tile struck
once in each case, in the polarity its stored value exposes, 0.5 ns after its row's read wordline
closed, and its row read again in the next cycle or 5 ns after the strike); and the judge itself,
run by ngspice on a stand-in of ideal sources, counts each flip, unwritten cell and wrong read in
the case it belongs to, and fails when a re-read's wordline is missing."""
import re
from pathlib import Path

import pytest

import decktoy

DECK = (Path(__file__).resolve().parents[1] / "benches" / "reread.sp").read_text()

CASES = ("next_cycle", "at_5ns")
PREFIX = {"n": "next_cycle", "f": "at_5ns"}
STATE = {0: 1, 1: 1, 2: 0, 3: 0}          # stored value by column
# struck node kind of each cell, as the deck's header gives them
KIND = {(0, 0): "qn", (0, 1): "s0", (0, 2): "qn", (0, 3): "s0",
        (1, 0): "s1", (1, 1): "s0s1", (1, 2): "s1", (1, 3): "s0s1"}


def compose(name):
    m = re.search(rf"(?m)^compose {name} values\s+(.*)$", DECK)
    return [float(x) for x in m.group(1).split()]


def strike_time(case, r):
    j = CASES.index(case)
    return compose("tsa")[j] + compose("tsb")[j] * r


def phase_end(case, r):
    j = CASES.index(case)
    return compose("tea")[j] + compose("teb")[j] * r


def sources():
    """(case, node, into, amplitude param, td in ns) of each strike source."""
    return decktoy.strike_sources(DECK, PREFIX)


def pulses(prefix):
    """Each PULSE train of the sources named prefix_*: (v1, v2, td, tr, tf, pw, per, n) in ns."""
    out = []
    for m in re.finditer(rf"(?m)^V{prefix}_\w+ \S+ \S+ PULSE\((.*)\)$", DECK):
        w = m.group(1).split()
        t = [float(x[:-1]) * {"n": 1, "u": 1e3}[x[-1]] for x in w[2:7]]
        out.append((w[0], w[1], *t, int(w[7])))
    return out


def high_spans(prefix):
    """(start, end) in ns of every high pulse of the trains prefix_* (ends at the falling edge)."""
    spans = []
    for v1, v2, td, tr, tf, pw, per, n in pulses(prefix):
        for k in range(n):
            a = td + k * per
            spans.append((a, a + tr + pw) if v1 == "0" else (a + tr + pw, a + per))
    return sorted(spans)


def test_every_source_is_read():
    assert len(sources()) == len(re.findall(r"(?m)^I\w+ ", DECK)) == 20


@pytest.mark.parametrize("case", CASES)
def test_each_cell_struck_once_a_case_at_the_judged_time(case):
    seen = {}
    for c, node, into, amp, td in sources():
        if c != case:
            continue
        cell, pin = node.rsplit(".", 1)
        r, col = (int(x) for x in cell.split(".x")[1].split("_"))
        assert td == pytest.approx(strike_time(case, r)), node
        seen.setdefault((r, col), []).append((pin, into, amp))
    assert sorted(seen) == sorted(KIND)
    for (r, col), hits in seen.items():
        kind, state = KIND[r, col], STATE[col]
        want = {"qn": [("qn" if state else "q", True)],
                "s0": [("s0", state == 1)],
                "s1": [("s1", state == 0)],
                "s0s1": [("s0", state == 1), ("s1", state == 0)]}[kind]
        assert sorted((p, i) for p, i, _ in hits) == sorted(want), (r, col)
        assert {a for *_, a in hits} == {"i50" if kind == "s0s1" else "i70"}, (r, col)


def test_the_echoed_struck_nodes_match_the_sources():
    names = {"qn": "qn", "s0": "s0", "s1": "s1", "s0s1": "s0+s1"}
    for r in (0, 1):
        listed = re.search(rf"(?m)^set struck{r} = \( (.*) \)$", DECK).group(1).split()
        want = [names[KIND[r, c]] if KIND[r, c] != "qn" or STATE[c] else "q" for c in range(4)]
        assert listed == want


def test_start_states_match_the_data():
    for r in (0, 1):
        for col, state in STATE.items():
            decktoy.check_start_state(DECK, f"xt.x{r}_{col}", state)


def test_each_strike_follows_a_read_of_its_row_and_precedes_its_re_read():
    """ACT's spans: every strike 0.9 ns after a read's ACT fell (the wordline closed about 0.6 ns
    after it), the row unchanged (A0) from that read to the re-read, the re-read's ACT rising
    15-16 ns (next_cycle) or 4.4 ns (at_5ns) after the strike; SE high just before each read's
    ACT falls; no ACT span in a write cycle's length between the read and the re-read."""
    act, se = high_spans("act"), high_spans("se")
    a0 = high_spans("a0")

    def row_at(t):
        return int(any(a <= t < b for a, b in a0))

    for case in CASES:
        for r in (0, 1):
            ts = strike_time(case, r)
            before = [s for s in act if s[1] <= ts]
            read = before[-1]
            assert ts - read[1] == pytest.approx(0.9)
            assert read[1] - read[0] == pytest.approx(3.0)          # a read's ACT, not a write's
            after = [s for s in act if s[0] > ts][0]
            assert after[1] - after[0] == pytest.approx(3.0)
            assert after[0] - ts == pytest.approx(16.1 if case == "next_cycle" else 4.4)
            assert row_at(read[0]) == row_at(after[0]) == r
            for span in (read, after):
                fire = [s for s in se if span[0] < s[0] < span[1]]
                assert len(fire) == 1 and span[1] - fire[0][0] == pytest.approx(0.1)
            assert after[1] + 5.4 < phase_end(case, r)
    # the at_5ns re-read's precharge: PREN low between the read and the re-read
    pren = high_spans("pren")
    for r in (0, 1):
        ts = strike_time("at_5ns", r)
        assert any(a <= ts - 0.9 and b <= ts + 1 for a, b in pren)
        assert any(ts + 3 < a < ts + 4.4 for a, _ in pren)


def test_phases_end_inside_the_run():
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)n$", DECK).group(1))
    for case in CASES:
        for r in (0, 1):
            assert strike_time(case, r) + 20 < phase_end(case, r) <= stop


# ---------------------------------------------------------------- the judge on a stand-in
# The deck's .control run by ngspice on ideal sources: every cell node holds its written state,
# the sense amps' outputs the data, the wordlines fall and rise around the bench's reads; the
# faults a test puts in must be counted where they belong.
VDD = 1.2
EDGE = 0.05
HALF = EDGE / 2
WL_FALL = 1.5                    # ns into a read cycle, the stand-in wordline starts to fall
READ_LOW = 3.0                   # ns, a stand-in read's wordline low
AT5_FALL = 4.8                   # ns after an at_5ns strike, the stand-in re-read starts to fall


def wl_low(r):
    """(t0, t1) of each low interval of row r's stand-in wordline: the read before each strike
    and the re-read after it."""
    lows = []
    for case in CASES:
        ts = strike_time(case, r)
        lows.append((ts - 3.5, ts - 0.5))            # the read that the strike follows
        t0 = ts + 15 + WL_FALL if case == "next_cycle" else ts + AT5_FALL
        lows.append((t0, t0 + READ_LOW))
    return lows


def re_read(case, r, fall=None):
    """(opening, closing) in ns, the 50 % crossings of the stand-in re-read's wordline."""
    ts = strike_time(case, r)
    t0 = ts + 15 + WL_FALL if case == "next_cycle" else ts + AT5_FALL
    return t0 + HALF, t0 + READ_LOW + HALF


def held_level(node):
    cell, pin = node.rsplit(".", 1)
    state = STATE[int(cell[-1])]
    return VDD * (state if pin in ("q", "s1") else 1 - state)


def cell_nodes():
    return [f"xt.x{r}_{c}.{p}" for r in (0, 1) for c in range(4) for p in ("q", "qn", "s0", "s1")]


def level(node):
    """(level(t), switches) of a stand-in node."""
    if node == "vdd":
        return (lambda t: VDD), ()
    if node.startswith("wln"):
        lows = wl_low(int(node[3:]))
        return (lambda t: 0.0 if any(a <= t < b for a, b in lows) else VDD), [t for ab in lows for t in ab]
    if node.startswith("saq"):
        v = VDD * STATE[int(node[3:])]
        return (lambda t: v), ()
    v = held_level(node)
    return (lambda t: v), ()


def inverted(cell, pair, t0, t1):
    a, b = ("q", "qn") if pair == "q" else ("s1", "s0")
    return [(f"{cell}.{a}", t0, t1, held_level(f"{cell}.{b}")),
            (f"{cell}.{b}", t0, t1, held_level(f"{cell}.{a}"))]


def run_reread_control(tmp_path, overrides=(), without=()):
    """benches/reread.sp's .control on the stand-in; overrides: (node, t0, t1, value in V)."""
    nodes = cell_nodes() + [f"saq{c}" for c in range(4)] + ["wln0", "wln1", "vdd"]
    assert all(n in nodes for n, *_ in overrides) and all(n in nodes for n in without)
    L = ["reread control stand-in\n"]
    for k, node in enumerate(nodes):
        if node in without:
            continue
        base, switches = level(node)
        ov = [(t0, t1, v) for n, t0, t1, v in overrides if n == node]
        L.append(f"V{k} {node} 0 " + decktoy.pwl(base, switches, ov, EDGE) + "\n")
    L.append(".tran 25p 280n 0 0.1n\n")
    L.append(decktoy.control_block(DECK))
    L.append(".end\n")
    return decktoy.run_toy(tmp_path, "reread.sp", "".join(L), timeout=120)


COUNTS = ("flips", "flips_next_cycle", "flips_at_5ns", "unwritten", "reads_wrong")


def counts(v):
    return {k: v[k] for k in COUNTS}


def test_stand_in_all_held(tmp_path):
    v, out = run_reread_control(tmp_path)
    assert counts(v) == dict.fromkeys(COUNTS, 0), out[-3000:]
    assert (v["flips_struck"], v["flips_next_cycle_struck"], v["flips_at_5ns_struck"], v["reads"]) == (16, 8, 8, 32)
    # the at_5ns re-read opens AT5_FALL + HALF after its strike (the stand-in's known answer)
    assert v["open_at_5ns_ns"] == pytest.approx(AT5_FALL + HALF, abs=2e-3)
    assert len(re.findall(r"(?m)^reread (next_cycle|at_5ns) row \d column \d \(", out)) == 16


def nonzero(case, **more):
    return {**dict.fromkeys(COUNTS, 0), "flips": 1, f"flips_{case}": 1, **more}


@pytest.mark.parametrize("cell, pair, span, case", [
    # wrong 5 ns after the re-read's end (its wordline's 50 % rise)
    ("xt.x0_1", "s", lambda c: (c - 1, c + 5.2), "next_cycle"),
    ("xt.x1_3", "q", lambda c: (c + 4.8, c + 5.2), "at_5ns"),
    # wrong only at the phase's end
    ("xt.x1_0", "s", lambda c: (195, 201), "next_cycle"),
    ("xt.x0_2", "q", lambda c: (270, 281), "at_5ns"),
])
def test_flip_counts_in_its_case(tmp_path, cell, pair, span, case):
    r = int(cell[4])
    _, close = re_read(case, r)
    t0, t1 = span(close)
    v, out = run_reread_control(tmp_path, inverted(cell, pair, t0, t1))
    assert counts(v) == nonzero(case), out[-3000:]


@pytest.mark.parametrize("cell, pair, span, case", [
    # wrong only while the re-read is open, right again well before its end + 5 ns
    ("xt.x0_1", "s", lambda c: (c - 2, c + 1), "next_cycle"),
    # wrong only after its end + 5 ns, right before the phase's end
    ("xt.x1_3", "q", lambda c: (c + 5.5, c + 15), "at_5ns"),
])
def test_wrong_between_the_checks_is_no_flip(tmp_path, cell, pair, span, case):
    _, close = re_read(case, int(cell[4]))
    t0, t1 = span(close)
    v, out = run_reread_control(tmp_path, inverted(cell, pair, t0, t1))
    assert counts(v) == dict.fromkeys(COUNTS, 0), out[-3000:]


def test_judged_at_the_measured_close_not_a_fixed_time(tmp_path):
    """Row 1's next_cycle re-read held open 2 ns longer: a cell wrong until 6 ns after the usual
    close is judged right (its judge instant moves with the close), one wrong until 8 ns is not."""
    r, case = 1, "next_cycle"
    _, close = re_read(case, r)
    longer = [("wln1", close - HALF, close - HALF + 2, 0.0)]
    v, out = run_reread_control(tmp_path, longer + inverted("xt.x1_2", "s", close, close + 6))
    assert counts(v) == dict.fromkeys(COUNTS, 0), out[-3000:]
    v, out = run_reread_control(tmp_path, longer + inverted("xt.x1_2", "s", close, close + 8))
    assert counts(v) == nonzero(case), out[-3000:]


@pytest.mark.parametrize("cell, case", [("xt.x0_3", "next_cycle"), ("xt.x1_0", "at_5ns")])
def test_unwritten_before_the_strike(tmp_path, cell, case):
    ts = strike_time(case, int(cell[4]))
    v, out = run_reread_control(tmp_path, inverted(cell, "q", ts - 0.3, ts - 0.02))
    assert counts(v) == {**dict.fromkeys(COUNTS, 0), "unwritten": 1}, out[-3000:]


@pytest.mark.parametrize("col, when, case, r", [
    (1, "re-read", "next_cycle", 0),      # the re-read's output, 1 ns after its close
    (2, "before", "at_5ns", 1),           # the read before the strike, 1 ns after the strike
])
def test_wrong_read_counts(tmp_path, col, when, case, r):
    ts = strike_time(case, r)
    _, close = re_read(case, r)
    t = close + 1 if when == "re-read" else ts + 1
    wrong = VDD * (1 - STATE[col])
    v, out = run_reread_control(tmp_path, [(f"saq{col}", t - 0.3, t + 0.3, wrong)])
    assert counts(v) == {**dict.fromkeys(COUNTS, 0), "reads_wrong": 1}, out[-3000:]


@pytest.mark.parametrize("shift0, shift1", [(0.0, 0.7), (0.7, 0.0)])
def test_latest_at_5ns_opening_in_both_orders(tmp_path, shift0, shift1):
    ov = []
    for r, shift in ((0, shift0), (1, shift1)):
        t0 = strike_time("at_5ns", r) + AT5_FALL
        ov.append((f"wln{r}", t0 - 0.01, t0 + shift, VDD))       # the fall delayed by `shift`
    v, out = run_reread_control(tmp_path, ov)
    assert v["open_at_5ns_ns"] == pytest.approx(AT5_FALL + 0.7 + HALF, abs=2e-3), out[-3000:]


@pytest.mark.parametrize("overrides, without", [
    # row 1's at_5ns re-read never opens
    ([("wln1", 245 + AT5_FALL - 0.01, 260, VDD)], ()),
    # row 0's next_cycle re-read never closes within 30 ns of the strike
    ([("wln0", 105 + 15 + WL_FALL + 1, 140, 0.0)], ()),
    # no wordline at all, no supply level
    ((), ["wln0"]),
    ((), ["vdd"]),
])
def test_a_missing_re_read_fails(tmp_path, overrides, without):
    v, out = run_reread_control(tmp_path, overrides, without)
    for name in ("flips", "flips_next_cycle", "flips_at_5ns"):
        assert name not in v
        assert re.search(rf"(?m)^{name} = failed$", out), out[-3000:]
