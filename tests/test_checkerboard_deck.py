"""benches/checkerboard.sp's own .control judge, run by ngspice on a stand-in circuit of ideal
sources (no transistors): the outputs q0..q15 and every storing cell's Q, QN, S1, S0 are PWL
voltages that hold what the bench should leave there, VDDA and VDD draw known currents. The
stand-in's faults (a wrong or late output bit, a wrong cell, a short run, the full array) must
come out of the deck's judge as the counts its header promises."""
import math
import os
import re

import pytest

import decktoy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = "benches/checkerboard.sp"
VDD = 1.2
EDGE = 0.05          # ns, every stand-in edge
ACCESS = 5.0         # ns after a cycle's start, where the stand-in's outputs change
R_VDDA = 24e3        # VDDA load: 1.2 V / 24 kohm = 50 uA
I_VDDP = (30e-6, 90e-6)   # VDD draws 30 uA in the first half of the run, 90 uA in the second


def control_block(deck):
    with open(os.path.join(ROOT, deck)) as f:
        return decktoy.control_block(f.read())


def pwl(base, switches, overrides=()):
    return decktoy.pwl(base, switches, overrides, EDGE)


def cell_prefix(r, c):
    """The node prefix of the cell at row r, column c, as the deck names it."""
    if c >= 12 or r >= 14:
        return f"xdut.xarr.xtile_{r // 2}_{c // 4}.x{r % 2}_{c % 4}_"
    return f"xdut.xarr.xc_{r}_{c}."


def is_tile(r, c):
    return c >= 12 or r >= 14


def stored(r, c, t):
    """The bit cell (r, c) holds at t (ns): the inverse of the checkerboard from the start, the
    checkerboard after its write in cycle r, the inverse again after its write in cycle 32 + r."""
    cb = (r + c) % 2
    if t < 20 * r + 10 or t >= 640 + 20 * r + 10:
        return 1 - cb
    return cb


def out_bit(b, t):
    """What output b should show at t (ns): the bit of cycle k's word once its access has passed."""
    k = max(0, math.floor((t - ACCESS) / 20))
    w, sweep = k % 16, int(k >= 32)
    return (w + b + sweep) % 2


def run_checkerboard(tmp_path, t_end_ns=1280, full=False, out_faults=(), cell_faults=(), omit=()):
    """The deck's .control on the stand-in. out_faults: (bit, t0, t1, value in V) overrides of an
    output; cell_faults: (row, column, node, t0, t1, value) overrides of a cell's node; omit: node
    names the stand-in leaves out."""
    L = ["checkerboard control stand-in\n",
         "Vdda vdda 0 1.2\n", f"Rdda vdda 0 {R_VDDA:g}\n",
         "Vddp vddp 0 1.2\n",
         f"Iddp vddp 0 pwl(0 {I_VDDP[0]:g} 640n {I_VDDP[0]:g} {640 + EDGE}n {I_VDDP[1]:g})\n"]
    out_sw = [20 * k + ACCESS for k in range(1, 64)]
    for b in range(16):
        ov = [(t0, t1, v) for bb, t0, t1, v in out_faults if bb == b]
        if f"q{b}" in omit:
            continue
        L.append(f"Vq{b} q{b} 0 " + pwl(lambda t, b=b: VDD * out_bit(b, t), out_sw, ov) + "\n")
    for r in range(16):
        for c in range(16):
            if not (full or is_tile(r, c)):
                continue
            sw = [20 * r + 10, 640 + 20 * r + 10]
            pre = cell_prefix(r, c)
            for node, one in (("q", 1), ("qn", 0), ("s1", 1), ("s0", 0)):
                if pre + node in omit:
                    continue
                ov = [(t0, t1, v) for rr, cc, nd, t0, t1, v in cell_faults if (rr, cc, nd) == (r, c, node)]
                base = (lambda t, r=r, c=c, one=one: VDD * (stored(r, c, t) == one))
                L.append(f"Vc_{r}_{c}_{node} {pre}{node} 0 " + pwl(base, sw, ov) + "\n")
    L.append(f".tran 0.1n {t_end_ns}n 0 0.1n\n")
    ctl = control_block(DECK)
    if full:
        assert ctl.count("\nlet full = 0\n") == 1
        ctl = ctl.replace("\nlet full = 0\n", "\nlet full = 1\n")
    L.append(ctl)
    L.append(".end\n")
    vals, out = decktoy.run_toy(tmp_path, "cb.sp", "".join(L), timeout=300)
    return vals, out


def flipped(r, c, pair, t0, t1):
    """Overrides that invert a cell's Q/QN (pair "q") or S1/S0 (pair "s") from t0 to t1: each node
    takes the value its partner should have at t1 (the stand-in's data does not change inside)."""
    one = stored(r, c, t0)
    assert stored(r, c, t1) == one
    hi, lo = ("q", "qn") if pair == "q" else ("s1", "s0")
    return [(r, c, hi, t0, t1, VDD * (1 - one)), (r, c, lo, t0, t1, VDD * one)]


def test_stand_in_reads_right(tmp_path):
    v, out = run_checkerboard(tmp_path)
    assert "stopped early" not in out
    assert (v["errors"], v["errors_output"], v["errors_cells"]) == (0, 0, 0), out[-3000:]
    assert v["bits_checked"] == 176 and v["cells_checked"] == 176
    # 50 uA on VDDA; VDD 30 uA then 90 uA, 60 on average; both drawn, so positive
    assert v["i_vdda_ua"] == pytest.approx(1.2 / R_VDDA * 1e6, rel=1e-3)
    assert v["i_vdd_ua"] == pytest.approx(sum(I_VDDP) / 2 * 1e6, rel=1e-3)
    assert v["i_avg_ua"] == pytest.approx(1.2 / R_VDDA * 1e6 + sum(I_VDDP) / 2 * 1e6, rel=1e-3)


@pytest.mark.parametrize("b, k", [(13, 16), (0, 31), (7, 30), (15, 48), (12, 63)])
def test_one_wrong_output_bit(tmp_path, b, k):
    # bit b wrong through read cycle k (word k mod 16 is a tile word or b a tile bit)
    t0, t1 = 20 * k + ACCESS, 20 * (k + 1) + ACCESS
    v, out = run_checkerboard(tmp_path, out_faults=[(b, t0, t1, VDD * (1 - out_bit(b, t0)))])
    assert (v["errors"], v["errors_output"], v["errors_cells"]) == (1, 1, 0), out[-3000:]


@pytest.mark.parametrize("b, k, level, errors", [
    (13, 16, 0.55, 1),      # a 1 (word 0, bit 13) below VDDA / 2
    (13, 16, 0.65, 0),      # a 1 above it
    (13, 17, 0.55, 0),      # a 0 (word 1, bit 13) below it
    (13, 17, 0.65, 1),      # a 0 above it
])
def test_output_judged_against_half_vdda(tmp_path, b, k, level, errors):
    assert out_bit(b, 20 * k + 10) == (k + b) % 2
    v, out = run_checkerboard(tmp_path, out_faults=[(b, 20 * k + ACCESS, 20 * k + 20 + ACCESS, level)])
    assert (v["errors"], v["errors_output"]) == (errors, errors), out[-3000:]


@pytest.mark.parametrize("settle, errors", [(19.6, 0), (19.8, 1)])
def test_late_output_edge(tmp_path, settle, errors):
    # bit 14 of read cycle 20 keeps cycle 19's value until `settle` ns into the cycle: right at the
    # check (19.7 ns) if it has moved by then, else an error
    b, k = 14, 20
    prev = out_bit(b, 20 * k)
    assert prev != out_bit(b, 20 * k + ACCESS)
    v, out = run_checkerboard(tmp_path, out_faults=[(b, 20 * k + ACCESS, 20 * k + settle, VDD * prev)])
    assert (v["errors"], v["errors_output"]) == (errors, errors), out[-3000:]


def test_wrong_bit_outside_the_tiles_is_not_judged(tmp_path):
    # word 3, bit 5 holds no data on array_crit: not judged there (judged with full = 1, below)
    k = 48 + 3
    v, _ = run_checkerboard(tmp_path, out_faults=[(5, 20 * k + ACCESS, 20 * k + 20 + ACCESS,
                                                    VDD * (1 - out_bit(5, 20 * k + ACCESS)))])
    assert v["errors"] == 0 and v["bits_checked"] == 176


@pytest.mark.parametrize("r, c, pair, t0, t1, errors", [
    (15, 3, "s", 1270, 1280, 1),        # S1-S0 wrong at the second sweep's check
    (4, 13, "q", 600, 640, 1),          # Q-QN wrong at the first sweep's check
    (4, 13, "q", 600, 639.6, 0),        # wrong, but right again 0.1 ns before the check
    (14, 0, "s", 1279.5, 1280, 1),      # wrong 0.2 ns before the check
    (14, 0, "s", 1279.8, 1280, 0),      # wrong only after the check
    (9, 15, "q", 850, 1000, 0),         # wrong only between the checks
])
def test_one_wrong_cell(tmp_path, r, c, pair, t0, t1, errors):
    v, out = run_checkerboard(tmp_path, cell_faults=flipped(r, c, pair, t0, t1))
    assert (v["errors"], v["errors_output"], v["errors_cells"]) == (errors, 0, errors), out[-3000:]


@pytest.mark.parametrize("node, output, cells", [
    ("q14", 32, 0),                                  # its 32 checks of a missing output
    (cell_prefix(15, 2) + "s0", 0, 2),               # both sweeps' checks of a missing cell
])
def test_a_value_that_cannot_be_read_counts(tmp_path, node, output, cells):
    v, out = run_checkerboard(tmp_path, omit={node})
    assert (v["errors_output"], v["errors_cells"]) == (output, cells), out[-3000:]
    assert v["bits_checked"] == 176 and v["cells_checked"] == 176


def test_early_stop_prints_no_figure(tmp_path):
    v, out = run_checkerboard(tmp_path, t_end_ns=1000)
    assert "stopped early" in out
    assert not any(k.startswith("errors") or k.endswith("_checked") or k.startswith("i_") for k in v)


def test_full_array(tmp_path):
    v, out = run_checkerboard(tmp_path, full=True)
    assert (v["errors"], v["errors_output"], v["errors_cells"]) == (0, 0, 0), out[-3000:]
    assert v["bits_checked"] == 512 and v["cells_checked"] == 512


def test_full_array_judges_the_other_positions(tmp_path):
    k = 48 + 3
    v, out = run_checkerboard(
        tmp_path, full=True,
        out_faults=[(5, 20 * k + ACCESS, 20 * k + 20 + ACCESS, VDD * (1 - out_bit(5, 20 * k + ACCESS)))],
        cell_faults=flipped(2, 7, "s", 600, 640))
    assert (v["errors"], v["errors_output"], v["errors_cells"]) == (2, 1, 1), out[-3000:]
    assert v["bits_checked"] == 512 and v["cells_checked"] == 512
