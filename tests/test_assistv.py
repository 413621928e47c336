"""Tests of the assist device-voltage measurement (scripts/gen_benches.py: terminal_pairs,
vmax_lines): a known answer from a small ngspice run, the worst picked in both orders, and a
missing net that must fail."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gen_benches as gb  # noqa: E402

NGSPICE = shutil.which("ngspice")


def test_terminal_pairs_skips_equal_nets():
    pairs = gb.terminal_pairs([("a", ("d", "g", "s", "b")), ("b", ("vdd", "wl", "vdd", "vdd"))])
    # six pairs of four distinct nets, three of the second device (only g differs)
    assert len(pairs) == 9
    assert [p[1] for p in pairs[6:]] == ["dg", "gs", "gb"]
    assert ("a", "ds", "d", "s") in pairs


def run_deck(pairs, sources):
    """A 20 ns transient of PWL sources (net -> list of (t_ns, v)) measured by vmax_lines."""
    lines = ["vmax test\n"]
    for k, (net, pts) in enumerate(sources.items()):
        wave = " ".join(f"{t}n {v}" for t, v in pts)
        lines.append(f"V{k} {net} 0 pwl({wave})\n")
        lines.append(f"R{k} {net} 0 1k\n")
    lines += [".tran 0.1n 20n\n", ".control\n", "run\n"]
    lines += gb.vmax_lines(pairs, 1.0, 19.0)
    lines += ['echo "vmax_v = $&vmax"\n', 'echo "vmax_at = $&vat"\n', ".endc\n", ".end\n"]
    out = subprocess.run([NGSPICE, "-b"], input="".join(lines), capture_output=True, text=True,
                         timeout=60)
    got = {}
    for ln in (out.stdout + out.stderr).splitlines():
        if "=" in ln and ln.split("=")[0].strip() in ("vmax_v", "vmax_at"):
            got[ln.split("=")[0].strip()] = float(ln.split("=")[1])
    return got, out.stdout + out.stderr


# a rises to 1.32 V, b falls to -0.2 V (their difference peaks at 1.52 V at 10 ns), c stays at
# 0.5 V; the pair (a, 0) reaches 1.32 V only
SOURCES = {"a": [(0, 0), (10, 1.32), (20, 1.32)], "b": [(0, 0), (10, -0.2), (20, -0.2)],
           "c": [(0, 0.5), (20, 0.5)]}


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not on PATH")
def test_known_answer_and_both_orders():
    got, log = run_deck([("a", "0"), ("a", "b"), ("c", "0")], SOURCES)
    assert got["vmax_v"] == pytest.approx(1.52, abs=0.005), log
    assert got["vmax_at"] == 1
    got, log = run_deck([("a", "b"), ("c", "0"), ("a", "0")], SOURCES)
    assert got["vmax_v"] == pytest.approx(1.52, abs=0.005), log
    assert got["vmax_at"] == 0
    # a factor of 2 or a swapped sign would give 3.04 V or 1.12 V
    got, _ = run_deck([("b", "a")], SOURCES)
    assert got["vmax_v"] == pytest.approx(1.52, abs=0.005)


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not on PATH")
def test_missing_net_gives_no_figure():
    # ngspice reports the error (which voids a signoff run) and no pair is judged
    got, log = run_deck([("a", "nonet")], SOURCES)
    assert "Error" in log
    assert got.get("vmax_at", -1) == -1
