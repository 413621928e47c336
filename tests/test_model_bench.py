"""Tests of the model bench (python/rhbd/model_bench.py) and of the model itself in Icarus: the
access error both orders, the March error count on a planted wrong read, reads below the offset
bound and writes shorter than the write time counted as errors, and a missing plusarg or a
garbled output that must fail."""
import subprocess
from pathlib import Path

import pytest

from rhbd import model_bench as mb
from rhbd import model_params as mp

ROOT = Path(__file__).resolve().parents[1]
BAD_READ = ROOT / "tests" / "cases" / "sram16x16_bad_read.sv"

# a corner's parameters in the range the block runs give (tt, 2026-12-24): split at SE about
# 570 mV against a bound of about 110 mV, write 1.5 ns against a pulse of about 9.6 ns
GOOD = {"vdd_v": 1.2, "t_wl_ns": 0.95, "t_wloff_ns": 0.51, "t_wldum_ns": 0.01, "t_se0_ns": 0.36,
        "t_step_ns": 0.49, "i_read_ua": 6.3, "c_bl_ff": 20.5, "os_bound_mv": 110.0,
        "t_sa_ns": 0.33, "t_write_ns": 1.5, "q_read_fc": 680.0, "q_write_fc": 2050.0}


def test_err_pct_both_orders():
    assert mb.err_pct(4.4, 4.0) == pytest.approx(10.0)
    assert mb.err_pct(4.0, 4.4) == pytest.approx(100 * 0.4 / 4.4)      # over the transistors'
    assert mb.err_pct(4.0, 4.0) == 0.0
    with pytest.raises(mb.BenchError):
        mb.err_pct(4.0, 0.0)
    with pytest.raises(mb.BenchError):
        mb.err_pct(float("nan"), 4.0)


def test_model_march_passes_and_times_its_access(tmp_path):
    f = mb.run_model(GOOD, 3, tmp_path)
    assert f["march_errors"] == 0 and f["march_bits_read"] == 3840
    # access = t_wldum + t_se0 + 3 step + t_sa, from the wordline edge
    want = 0.01 + 0.36 + 3 * 0.49 + 0.33
    assert f["tb_t_access_ns"] == pytest.approx(want, abs=0.002)
    assert f["model_t_access_ns"] == pytest.approx(want, abs=0.002)
    # split at SE = I t / C, t from the wordline edge to SE
    assert f["model_split_se_mv"] == pytest.approx(1000 * 6.3 * (want - 0.33) / 20.5, rel=1e-3)
    # the SE setting moves SE by one step a setting
    f5 = mb.run_model(GOOD, 5, tmp_path)
    assert f5["tb_t_access_ns"] - f["tb_t_access_ns"] == pytest.approx(2 * 0.49, abs=0.002)


def test_model_supply_current_from_the_charges(tmp_path):
    f = mb.run_model(GOOD, 3, tmp_path)
    # March C-: per background 80 writes and 80 reads in 160 cycles
    assert f["model_i_avg_ua"] == pytest.approx((680 + 2050) / 2 / 20, rel=0.02)


def test_reads_below_the_offset_bound_are_all_errors(tmp_path):
    p = dict(GOOD, os_bound_mv=600.0)       # above the 570 mV split: no read is right
    f = mb.run_model(p, 3, tmp_path)
    assert f["march_errors"] == 3840 and f["model_bad_reads"] == 240
    # a later SE setting gives the split that clears it
    assert mb.run_model(p, 4, tmp_path)["march_errors"] == 0


def test_model_access_from_the_pins_or_else_the_equation():
    assert mb.model_access({"tb_t_access_ns": 2.1, "model_t_access_ns": 2.2}) == 2.1
    assert mb.model_access({"tb_t_access_ns": 0.0, "model_t_access_ns": 1003.0}) == 1003.0


def test_writes_shorter_than_the_write_time_fail(tmp_path):
    p = dict(GOOD, t_write_ns=9.7)         # pulse = 10 + 0.51 - 0.95 = 9.56 ns
    f = mb.run_model(p, 3, tmp_path)
    assert f["march_errors"] > 0 and f["model_bad_writes"] == 3 * 80
    assert mb.run_model(dict(GOOD, t_write_ns=9.5), 3, tmp_path)["march_errors"] == 0


@pytest.mark.parametrize("n,errors", [(0, 0), (1, 1), (240, 1)])
def test_march_counts_a_planted_wrong_read(tmp_path, n, errors):
    # the bench's March against the stand-in (one read with bit 5 inverted): read 1 is the
    # first of up(r0,w1), read 240 the last of either(r0) on the checkerboard
    sim = tmp_path / "s.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(BAD_READ), str(mb.TB_SV)],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(sim), "+ses=3", f"+bad_read={n}", "+t_wl_ns=0"],
                         capture_output=True, text=True, check=True).stdout
    figs = mp.parse_figures(out, ("march_errors", "march_bits_read"))
    assert figs["march_errors"] == errors and figs["march_bits_read"] == 3840


def test_missing_plusarg_fails(tmp_path):
    p = dict(GOOD)
    sim = tmp_path / "s.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(mb.MODEL_SV), str(mb.TB_SV)],
                   check=True)
    args = [a for a in mp.plusargs(p) if not a.startswith("+c_bl_ff")]
    run = subprocess.run(["vvp", "-n", str(sim), "+ses=3"] + args, capture_output=True,
                         text=True)
    assert run.returncode != 0 and "c_bl_ff" in run.stdout + run.stderr


def test_model_output_garbled_or_short_fails():
    good = ("march_errors = 0\nmarch_bits_read = 3840\ntb_t_access_ns = 2.1\n"
            "model_t_access_ns = 2.1\nmodel_i_avg_ua = 68\nmodel_split_se_mv = 570\n"
            "model_bad_reads = 0\nmodel_bad_writes = 0\n")
    assert mb.parse_model(good)["march_errors"] == 0
    with pytest.raises(mb.BenchError):
        mb.parse_model(good.replace("march_errors = 0\n", ""))
    with pytest.raises(mb.BenchError):
        mb.parse_model(good.replace("march_errors = 0", "march_errors = x"))
    with pytest.raises(mb.BenchError, match="3840"):
        mb.parse_model(good.replace("3840", "3824"))


def test_read_deck_keeps_the_read_benchs_definition():
    d = mb.read_deck("H.spice", "N.spice")
    assert "meas tran t1_wl when v(xdut.wln15)=half fall=1" in d
    assert "meas tran t1_q when v(q15)=half rise=1" in d
    assert "meas tran t0_q when v(q15)=half fall=1" in d
    assert "sram16x16" in d and f"{ROOT}/spice/array_crit.sp" in d and ".option klu" in d


def test_no_transistor_read_is_no_agreement():
    # a model that also never reads (its equation's 1000 ns) must not agree with a read that never
    # turned Q
    assert mb.access_error(1001.0, mb.NO_TURN_NS) == mb.NO_READ_ERR_PCT
    assert mb.access_error(2.2, mb.NO_TURN_NS) == mb.NO_READ_ERR_PCT
    assert mb.access_error(2.2, 2.0) == pytest.approx(10.0)
    assert mb.access_error(2.0, 2.2) == pytest.approx(100 * 0.2 / 2.2)


def _toy_read(tmp_path, q_falls: bool) -> str:
    """The read deck's own .control on a toy circuit: WLN15 falls 1 ns into each timed read's
    access phase (31 and 71 ns), SE 2 ns, Q15 rises at 33.5 ns and, if q_falls, falls at 74 ns."""
    d = mb.read_deck("H.spice", "N.spice")
    # the deck's own .control from its run on (the well's first pass before it needs the macro)
    control = ".control\n" + d[d.index("\nrun\n", d.index(".control")) + 1:]
    q = "0 0 33.4n 0 33.6n 1.2" + (" 73.9n 1.2 74.1n 0" if q_falls else "")
    deck = ("toy read\n"
            "Vdda vdda 0 1.2\n"
            "Vwl xdut.wln15 0 pwl(0 1.2 30.9n 1.2 31.1n 0 40n 0 40.2n 1.2 70.9n 1.2 71.1n 0 80n 0)\n"
            "Vse xdut.se 0 pwl(0 0 31.9n 0 32.1n 1.2 40n 1.2 40.2n 0 71.9n 0 72.1n 1.2 80n 1.2)\n"
            f"Vq q15 0 pwl({q} 80n {'0' if q_falls else '1.2'})\n"
            ".tran 0.01n 80n\n" + control)
    (tmp_path / "toy.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    return run.stdout + run.stderr


def test_read_deck_times_the_access_and_marks_a_read_that_never_turns(tmp_path):
    figs = mp.parse_figures(_toy_read(tmp_path, True), ("t_access_ns", "t_access_1_ns",
                                                        "t_access_0_ns", "se_after_wl_ns"))
    assert figs["t_access_1_ns"] == pytest.approx(2.5, abs=0.02)     # 33.5 - 31.0
    assert figs["t_access_0_ns"] == pytest.approx(3.0, abs=0.02)     # 74.0 - 71.0, the worse
    assert figs["t_access_ns"] == pytest.approx(3.0, abs=0.02)
    assert figs["se_after_wl_ns"] == pytest.approx(1.0, abs=0.02)
    out = _toy_read(tmp_path, False)                 # Q stays high through the read of 0
    assert "t_access_0_ns = 1000" in out and "t_access_ns = 1000" in out
    assert "t_access_1_ns = 2.5" in out


def test_bench_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mb.main([]) == 2


def test_bench_exits_nonzero_when_a_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(mp, "NGSPICE", "false")
    assert mb.main([]) == 1


def test_bench_exits_nonzero_when_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mb, "IVERILOG", "false")
    with pytest.raises(mb.BenchError, match="iverilog"):
        mb.run_model(GOOD, 3, tmp_path)
