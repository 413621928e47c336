"""Measurement and parsing code of the plot generators (scripts/plot_*.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "python"))
import plot_access  # noqa: E402
import plot_common as pc  # noqa: E402
import plot_hsnm  # noqa: E402
import plot_qcrit  # noqa: E402
import plot_recovery  # noqa: E402
import plot_strike  # noqa: E402
import plot_wellbias  # noqa: E402
from rhbd import snm  # noqa: E402

SES_SP = """* ses_setting
.subckt ses_setting SES0 SES1 SES2 SES3 VDD VSS
X0 SES0 VDD VSS sg13g2_tiehi
X1 SES1 VDD VSS sg13g2_tiehi
X2 SES2 VDD VSS sg13g2_tielo
X3 SES3 VDD VSS sg13g2_tielo
.ends ses_setting
"""


def test_ses_setting_known_answers():
    assert plot_access.ses_setting(SES_SP) == 3
    # bit order: SES3 alone high is 8, SES0 alone high is 1 (a swapped order gives 1 and 8)
    only3 = SES_SP.replace("X0 SES0 VDD VSS sg13g2_tiehi", "X0 SES0 VDD VSS sg13g2_tielo") \
                  .replace("X1 SES1 VDD VSS sg13g2_tiehi", "X1 SES1 VDD VSS sg13g2_tielo") \
                  .replace("X3 SES3 VDD VSS sg13g2_tielo", "X3 SES3 VDD VSS sg13g2_tiehi")
    assert plot_access.ses_setting(only3) == 8
    assert plot_access.ses_setting((ROOT / "spice" / "ses.sp").read_text()) in range(16)


def test_ses_setting_garbled_fails():
    with pytest.raises(pc.PlotError):
        plot_access.ses_setting(SES_SP.replace("X3 SES3 VDD VSS sg13g2_tielo\n", ""))
    with pytest.raises(pc.PlotError):
        plot_access.ses_setting(SES_SP + "X4 SES0 VDD VSS sg13g2_tielo\n")


def test_access_by_setting_known_answer():
    d = 0.5 + 0.5 * np.arange(16)          # 0.5 ns steps from 0.5 ns
    acc = plot_access.access_by_setting(4.0, d, 3)
    assert acc[3] == pytest.approx(4.0)
    assert acc[0] == pytest.approx(2.5) and acc[15] == pytest.approx(10.0)
    # the chosen setting matters: the same delays about setting 0 shift the other way
    assert plot_access.access_by_setting(4.0, d, 0)[3] == pytest.approx(5.5)


def test_access_and_delays_bad_input_fail():
    with pytest.raises(pc.PlotError):
        plot_access.access_by_setting(4.0, np.ones(15), 3)
    with pytest.raises(pc.PlotError):
        plot_access.access_by_setting(float("nan"), np.ones(16), 3)
    with pytest.raises(pc.PlotError):
        plot_access.access_by_setting(4.0, np.ones(16), 16)
    figs = {f"d{k}_ns": 0.5 * (k + 1) for k in range(16)}
    assert plot_access.delays(figs)[15] == pytest.approx(8.0)
    del figs["d7_ns"]
    with pytest.raises(pc.PlotError):
        plot_access.delays(figs)
    with pytest.raises(pc.PlotError):
        plot_access.delays(dict({f"d{k}_ns": 1.0 for k in range(16)}, d4_ns=-0.1))


def test_figures_reads_printed_lines():
    text = "t_access_ns = 2.287\nsplit_mv     =  5.820300e+02\nnot = a number\nx=1 y=2\n"
    assert pc.figures(text) == {"t_access_ns": 2.287, "split_mv": 582.03}


def test_qcrit_node_figures():
    figs = {"qn_fc": 200, "qn_bracketed": 0, "s0_fc": 200, "s0_bracketed": 0, "s1_fc": 200,
            "s1_bracketed": 0, "s0s1_fc": 200, "s0s1_bracketed": 0, "cell6t_fc": 10.156,
            "cell6t_bracketed": 1}
    out = plot_qcrit.node_figures(figs, "tt")
    assert out["cell6t"] == (10.156, True) and out["qn"] == (200, False)
    for bad in ({"cell6t_bracketed": None}, {"s0_bracketed": 0.5}, {"s1_fc": float("nan")}):
        f = dict(figs, **bad)
        f = {k: v for k, v in f.items() if v is not None}
        with pytest.raises(pc.PlotError):
            plot_qcrit.node_figures(f, "tt")


def _lines(vdd=1.0, n=201):
    """A symmetric butterfly of two straight inverting lines with a soft knee: both lobes equal."""
    x = np.linspace(0, vdd, n)
    y = np.clip(vdd - 4 * (x - 0.5 * vdd) - 0.5 * vdd, 0, vdd)
    return x, y


def test_largest_square_matches_snm():
    x, y = _lines()
    # state 1: lower curve QN(Q) (y against x), upper curve Q(QN) mirrored
    side, x0, y0 = plot_hsnm.largest_square((x, y), (y, x))
    ref = snm.lobe_below((x, y), (y, x), 1.0)
    assert side == pytest.approx(ref) and side > 0.2
    # the square's lower-left corner lies on the lower curve, its upper-right on the upper one
    assert np.interp(x0, x, y) == pytest.approx(y0, abs=1e-9)


def test_worst_case_in_both_orders():
    a, b = snm.SnmResult(0.3, 0.25, 1.08), snm.SnmResult(0.21, 0.4, 1.08)
    assert plot_hsnm.worst_case({"a": a, "b": b}) == "b"
    assert plot_hsnm.worst_case({"b": b, "a": a}) == "b"
    with pytest.raises(pc.PlotError):
        plot_hsnm.worst_case({})


def test_hand_deck_replaces_save_and_control(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text("title\nV1 a 0 1\n.tran 1n 10n\n.save v(a)\n.control\nrun\necho x = 1\n.endc\n.end\n")
    out = pc.hand_deck(run, ["v(b)", "v(a)"], ["run", "wrdata w.dat v(a)"])
    assert ".save v(a) v(b)\n" in out and "wrdata w.dat v(a)" in out and "echo x" not in out
    assert out.count(".control") == 1 and ".tran 1n 10n" in out
    assert ".tran 1n 5n" in pc.hand_deck(run, ["v(a)"], ["run"], tran=".tran 1n 5n")
    run.write_text("title\nV1 a 0 1\n.end\n")
    with pytest.raises(pc.PlotError):
        pc.hand_deck(run, ["v(a)"], ["run"])


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    w = pc.read_wrdata(p)
    assert list(w) == ["time", "v(a)"] and w["v(a)"][2] == 3
    for bad in (" time v(a)\n 0 1\n 1 x\n 2 3\n", " time v(a)\n 0 1\n 1\n 2 3\n", " time\n"):
        p.write_text(bad)
        with pytest.raises(pc.PlotError):
            pc.read_wrdata(p)
    with pytest.raises(pc.PlotError):
        pc.read_wrdata(tmp_path / "missing.dat")


def test_strike_times_and_probe(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text(
        "t\nIs6_0 0 xta.x1_0_s0 EXP(0 1.5e-03 2.115000e-07 5e-12 2.115e-07 5e-11) ; 70 fC\n"
        "Is7_0 0 xta.x1_0_s0 EXP(0 1.5e-03 3.000000e-09 5e-12 3e-09 5e-11)\n"
        "Is8_0 xta.x1_2_s0 0 EXP(0 1.5e-03 1.0e-09 5e-12 1e-09 5e-11)\n"
        ".save v(xta.x1_0_s0) v(xta.x1_1_s0)\n")
    assert plot_strike.strike_times(run, "xta.x1_0_s0") == pytest.approx([3.0, 211.5])
    assert plot_strike.probe(run, "xta.x1_1", "s0") == "v(xta.x1_1_s0)"
    with pytest.raises(pc.PlotError):
        plot_strike.probe(run, "xta.x1_1", "q")
    with pytest.raises(pc.PlotError):
        plot_strike.strike_times(run, "xta.x0_0_qn")


def test_wellbias_folder_point():
    assert plot_wellbias.folder_point("ss_1v08_125c_temp_-40.0") == ("ss_1v08_125c", -40.0, None)
    assert plot_wellbias.folder_point("ff_1v32_m40c_temp_125.0_vdd_1.08") == ("ff_1v32_m40c", 125.0, 1.08)
    assert plot_wellbias.folder_point("xx_1v20_27c_temp_27.0") is None
    for bad in ("tt_1v20_27c", "tt_1v20_27c_temp_", "tt_1v20_27c_temp_27.0_vdd_"):
        with pytest.raises(pc.PlotError):
            plot_wellbias.folder_point(bad)


def _wellbias_runs(tmp_path, skip=None, text="dv_v = {v}\ni_ua = 0.1\n"):
    """Run folders of the wellbias bench, VDD - VNW = 0.3 V + 1 mV a degree below 27 C."""
    for c in pc.CORNERS:
        for t in plot_wellbias.TEMPS:
            for vdd in ("", "_vdd_1.08"):
                name = f"{c}_temp_{t:.1f}{vdd}"
                if name == skip:
                    continue
                d = tmp_path / "spec" / "wellbias" / name
                d.mkdir(parents=True)
                (d / "run.log").write_text(text.format(v=0.3 + (27 - t) * 1e-3))
    return tmp_path


def test_wellbias_levels_known_answer(tmp_path):
    data = plot_wellbias.levels(_wellbias_runs(tmp_path))
    assert data[("ss_1v08_125c", None)][-40.0] == pytest.approx(0.367)
    assert data[("ff_1v32_m40c", 1.08)][125.0] == pytest.approx(0.202)
    assert set(data[("tt_1v20_27c", None)]) == set(plot_wellbias.TEMPS)


def test_wellbias_levels_missing_or_garbled_fail(tmp_path):
    with pytest.raises(pc.PlotError):
        plot_wellbias.levels(_wellbias_runs(tmp_path / "a", skip="sf_1v08_125c_temp_85.0"))
    with pytest.raises(pc.PlotError):
        plot_wellbias.levels(_wellbias_runs(tmp_path / "b", text="dv_v = nan\n"))
    with pytest.raises(pc.PlotError):
        plot_wellbias.levels(_wellbias_runs(tmp_path / "c", text="i_ua = 0.1\n"))
    with pytest.raises(pc.PlotError):
        plot_wellbias.well_level({"dv_v": -0.2}, "tt")
    with pytest.raises(pc.PlotError):
        plot_wellbias.levels(tmp_path / "empty")


def test_wbstart_figures_and_aid_release():
    log = "dv_settled_v = 0.404517\nerr_2us_100ns_mv = 0.12498\naid_on_2us_100ns = 0\n"
    assert plot_wellbias.start_figures(log, "ss")["dv_settled_v"] == pytest.approx(0.404517)
    for bad in (log.replace("0.12498", "x"), log.replace("aid_on_2us_100ns = 0", "aid_on_2us_100ns = 2"),
                log.replace("dv_settled_v = 0.404517\n", "")):
        with pytest.raises(pc.PlotError):
            plot_wellbias.start_figures(bad, "ss")
    t = np.array([0.0, 1.0, 2.0, 3.0])
    vdd = np.full(4, 1.0)
    # enable 1, 1, 0.2, 0: it falls through VDD/2 at 1 + 0.5 / 0.8 us
    assert plot_wellbias.aid_release_us(t, np.array([1, 1, 0.2, 0.0]), vdd) == pytest.approx(1.625)
    assert plot_wellbias.aid_release_us(t, np.array([0, 1, 1, 1.0]), vdd) is None
    assert plot_wellbias.aid_release_us(t, np.zeros(4), vdd) is None


STRIKE_LOG = """flips_s0 = 0
weak0_max_v = 0.0871
vnw_max_v = 0.81
recovery_ns = 1.234
recovery_open = 0
recovery_struck = 24
write_complete_ns = 7.5
write_open = 0
write_cells = 48
"""


def test_recovery_condition():
    assert plot_recovery.condition("tt_1v20_27c") == ("tt_1v20_27c", None)
    assert plot_recovery.condition("ss_1v08_125c_temp_-40") == plot_recovery.COLD
    assert plot_recovery.condition("ss_1v08_125c_temp_-40.0") == plot_recovery.COLD
    for bad in ("ss_1v08_125c_temp_", "xx_1v20_27c", "tt_1v20_27c_vdd_1.08"):
        with pytest.raises(pc.PlotError):
            plot_recovery.condition(bad)


def test_recovery_figures_known_answer_and_garbled():
    f = plot_recovery.strike_figures(STRIKE_LOG, "tt")
    assert f["recovery_ns"] == 1.234 and f["write_complete_ns"] == 7.5
    assert f["weak0_max_v"] == pytest.approx(0.0871) and f["write_open"] == 0
    for bad in (STRIKE_LOG.replace("write_complete_ns = 7.5", "write_complete_ns = failed"),
                STRIKE_LOG.replace("recovery_ns = 1.234\n", ""),
                STRIKE_LOG.replace("recovery_ns = 1.234", "recovery_ns = nan"),
                STRIKE_LOG.replace("write_open = 0", "write_open = 0.5"),
                STRIKE_LOG.replace("weak0_max_v = 0.0871", "weak0_max_v = -0.1"),
                STRIKE_LOG.replace("weak0_max_v = 0.0871", "weak0_max_v = 87.1")):
        with pytest.raises(pc.PlotError):
            plot_recovery.strike_figures(bad, "tt")


def test_recovery_collect(tmp_path):
    names = list(pc.CORNERS) + ["ss_1v08_125c_temp_-40"]
    for i, n in enumerate(names):
        d = tmp_path / "spec" / "strike" / n
        d.mkdir(parents=True)
        (d / "run.log").write_text(STRIKE_LOG.replace("1.234", str(1 + i)))
    data = plot_recovery.collect(tmp_path)
    assert data[plot_recovery.COLD]["recovery_ns"] == 6
    assert data[("tt_1v20_27c", None)]["recovery_ns"] == 1
    extra = tmp_path / "spec" / "strike" / "tt_1v20_27c_temp_125"
    extra.mkdir()
    (extra / "run.log").write_text(STRIKE_LOG)
    with pytest.raises(pc.PlotError):
        plot_recovery.collect(tmp_path)
    extra.rename(tmp_path / "elsewhere")
    (tmp_path / "spec" / "strike" / "ff_1v32_m40c" / "run.log").unlink()
    with pytest.raises(pc.PlotError):
        plot_recovery.collect(tmp_path)
    (tmp_path / "spec" / "strike" / "ff_1v32_m40c").rmdir()
    with pytest.raises(pc.PlotError, match="no run at"):
        plot_recovery.collect(tmp_path)
