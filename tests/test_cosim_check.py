"""Tests of cosim/check_cosim.py on made-up runs: a right run, and each kind of fault it must catch."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cosim"))
import check_cosim as cc  # noqa: E402

VDD = 1.2
PER = 20.0
FIRST = 60.0
STEP = 0.1


def plan_ops(words):
    ops = [("w", a, 0x0000) for a in range(16)]
    for a in range(words):
        ops += [("r", a, 0x0000), ("w", a, 0xFFFF)]
    return ops


def write_plan(path, ops, init=0xFFFF):
    with open(path, "w") as f:
        f.write(f"vdd {VDD}\nperiod_ns {PER}\nfirst_op_ns {FIRST}\ninit_word {init:04x}\n")
        f.writelines(f"op {o} {a} {d:04x}\n" for o, a, d in ops)


def synth(ops, init=0xFFFF, period=PER, q_flip=None, q_mid=None, pin_ops=None, fail_at=None,
          t_end=None, access=15.0):
    """A run as the macro and controller should give it, with optional faults: q_flip=(k, bit)
    inverts that bit of read k's Q, q_mid=(k, bit) leaves it at VDD/2, pin_ops replaces the
    operations seen at the pins, fail_at raises fail at that time (ns)."""
    pins = pin_ops or ops
    if t_end is None:
        t_end = FIRST + PER * (len(ops) + 1) + 5
    n = int(round(t_end / STEP)) + 1
    names = ["time", "v(clk)"] + [f"v(a{i})" for i in range(4)] + ["v(we)"] + \
            [f"v(d{i})" for i in range(16)] + [f"v(q{i})" for i in range(16)] + \
            ["v(busy)", "v(done)", "v(fail)"] + [f"v(fa{i})" for i in range(4)]
    rows = []
    mem = {}
    qword = [init]  # the word Q holds, and from when: list of (t, word, midbits)
    qhist = [(0.0, init, 0)]
    for k, (op, a, d) in enumerate(pins):
        te = FIRST + PER * k
        if op == "w":
            mem[a] = d
        else:
            w = mem.get(a, init)
            mid = 0
            if q_flip and q_flip[0] == k:
                w ^= 1 << q_flip[1]
            if q_mid and q_mid[0] == k:
                mid = 1 << q_mid[1]
            qhist.append((te + access, w, mid))
    for i in range(n):
        t = i * STEP
        ph = t % period
        clk = VDD if ph < period / 2 else 0.0
        k = int((t - FIRST - 0.3) // PER) if t >= FIRST + 0.3 else -1
        if 0 <= k < len(pins):
            op, a, d = pins[k]
            we = 1 if op == "w" else 0
        else:
            a, d, we = 0, 0, 0
        q, mid = [(w, m) for (tq, w, m) in qhist if tq <= t][-1]
        busy = VDD if t >= 40.3 else 0.0
        fail = VDD if fail_at is not None and t >= fail_at else 0.0
        row = [t * 1e-9, clk] + [VDD * ((a >> b) & 1) for b in range(4)] + [VDD * we] + \
              [VDD * ((d >> b) & 1) for b in range(16)] + \
              [VDD / 2 if (mid >> b) & 1 else VDD * ((q >> b) & 1) for b in range(16)] + \
              [busy, 0.0, fail] + [0.0] * 4
        rows.append(row)
    return names, rows


def write_dat(path, names, rows):
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{v:.10e}" for v in r) + "\n")


def run(tmp_path, ops, **kw):
    (tmp_path / "ngspice.log").write_text("No. of Data Rows : 5451\n")
    write_plan(tmp_path / "plan.txt", ops)
    names, rows = synth(ops, **kw)
    write_dat(tmp_path / "cosim.dat", names, rows)
    return cc.check(cc.Waves(cc.read_wrdata(tmp_path / "cosim.dat")), cc.read_plan(tmp_path / "plan.txt"))


def test_right_run_passes(tmp_path):
    ops = plan_ops(3)
    fig, msgs = run(tmp_path, ops)
    assert fig["ops_checked"] == 22 and fig["reads_checked"] == 3 and fig["q_samples_checked"] == 3
    assert not cc.failed(fig), msgs
    assert cc.main(["x", str(tmp_path)]) == 0


def test_wrong_bit_is_counted_once_per_sample(tmp_path):
    ops = plan_ops(3)
    # read 18 (word 1): bit 7 wrong in its sample
    fig, msgs = run(tmp_path, ops, q_flip=(18, 7))
    assert fig["read_bit_errors"] == 1
    assert cc.failed(fig)
    assert cc.main(["x", str(tmp_path)]) == 1


def test_mid_rail_bit_is_wrong(tmp_path):
    fig, _ = run(tmp_path, plan_ops(2), q_mid=(16, 0))
    assert fig["read_bit_errors"] == 1 and cc.failed(fig)


def test_late_q_is_caught_at_the_end_of_its_cycle(tmp_path):
    # Q valid only 25 ns after the edge, past the controller's compare edge: the sample holds the
    # previous word (all ones from the start, against 0 expected)
    fig, _ = run(tmp_path, plan_ops(1), access=25.0)
    assert fig["read_bit_errors"] == 16 and fig["q_samples_checked"] == 1


def test_read_expects_the_last_write_not_the_start_word(tmp_path):
    # a read of a written word expects that word, of a word never written the start word
    ops = [("w", 0, 0x1234), ("r", 0, 0x1234), ("w", 1, 0x0000), ("r", 5, 0xFFFF)]
    fig, msgs = run(tmp_path, ops)
    assert fig["read_bit_errors"] == 0, msgs
    # a macro that started from 16'h0000 returns it for word 5: 16 wrong bits
    fig, _ = run(tmp_path, ops, init=0x0000)
    assert fig["read_bit_errors"] == 16


def test_operation_order_is_checked(tmp_path):
    ops = plan_ops(2)
    swapped = list(ops)
    swapped[3], swapped[4] = swapped[4], swapped[3]  # words 3 and 4 written in the other order
    fig, msgs = run(tmp_path, ops, pin_ops=swapped)
    assert fig["sequence_errors"] == 2 and cc.failed(fig)
    # a write seen as a read
    bad = list(ops)
    bad[16] = ("w", 0, 0x0000)
    fig, _ = run(tmp_path, ops, pin_ops=bad)
    assert fig["sequence_errors"] == 1


def test_controller_fail_is_caught(tmp_path):
    fig, msgs = run(tmp_path, plan_ops(1), fail_at=420.0)
    assert fig["controller_fail"] == 1 and cc.failed(fig)
    assert any("420.0" in m for m in msgs)


def test_clock_of_twice_the_period_is_caught(tmp_path):
    fig, _ = run(tmp_path, plan_ops(1), period=2 * PER)
    assert fig["clock_errors"] > 0 and cc.failed(fig)


def test_short_run_cannot_be_checked(tmp_path):
    ops = plan_ops(2)
    write_plan(tmp_path / "plan.txt", ops)
    names, rows = synth(ops, t_end=FIRST + PER * 17)
    write_dat(tmp_path / "cosim.dat", names, rows)
    assert cc.main(["x", str(tmp_path)]) == 2


def test_controller_without_ports_cannot_be_checked(tmp_path):
    fig, _ = run(tmp_path, plan_ops(1))
    assert cc.main(["x", str(tmp_path)]) == 0
    (tmp_path / "ngspice.log").write_text(
        "Instance: actl   Message: Warning: mismatched XSPICE/co-simulator input counts: 19/0.\n")
    assert cc.main(["x", str(tmp_path)]) == 2


def test_garbled_or_missing_files_cannot_be_checked(tmp_path):
    ops = plan_ops(1)
    assert cc.main(["x", str(tmp_path)]) == 2          # nothing there
    (tmp_path / "ngspice.log").write_text("\n")
    write_plan(tmp_path / "plan.txt", ops)
    names, rows = synth(ops)
    write_dat(tmp_path / "cosim.dat", names, rows)
    text = (tmp_path / "cosim.dat").read_text().split("\n")
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "cosim.dat").write_text("\n".join(text))
    assert cc.main(["x", str(tmp_path)]) == 2
    j = names.index("v(fail)")
    write_dat(tmp_path / "cosim.dat", names[:j] + names[j + 1:], [r[:j] + r[j + 1:] for r in rows])
    with pytest.raises(cc.Unreadable):
        cc.check(cc.Waves(cc.read_wrdata(tmp_path / "cosim.dat")), cc.read_plan(tmp_path / "plan.txt"))
    (tmp_path / "plan.txt").write_text("vdd 1.2\nperiod_ns 20\n")
    with pytest.raises(cc.Unreadable):
        cc.read_plan(tmp_path / "plan.txt")


def test_levels():
    assert cc.level(0.47, VDD) == 0 and cc.level(0.49, VDD) is None
    assert cc.level(0.71, VDD) is None and cc.level(0.73, VDD) == 1
