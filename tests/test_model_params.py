"""Tests of the model's parameter extraction (python/rhbd/model_params.py): crossings, the column
deck's figures from waveforms with known answers, the offset bound, the SE delay's step, the SE
setting from its tie cells, and garbled or missing simulator output."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from rhbd import model_params as mp

NS = 1e-9
VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]


# ---- crossings

def test_crossing_rise_and_fall_are_told_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert mp.crossing(t, v, 0.25, "rise", 0) == pytest.approx(0.25)
    assert mp.crossing(t, v, 0.25, "fall", 0) == pytest.approx(2.75)
    with pytest.raises(mp.ModelParamError):
        mp.crossing(t, v, 0.25, "rise", 1.0)          # no rise after t = 1
    with pytest.raises(ValueError):
        mp.crossing(t, v, 0.25, "up", 0)


def test_integral_of_a_constant_and_a_ramp():
    t = np.linspace(0, 10, 101)
    assert mp.integral(t, np.full_like(t, 2.0), 1.0, 4.0) == pytest.approx(6.0)
    assert mp.integral(t, t, 0.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(mp.ModelParamError):
        mp.integral(t, t, 5.0, 11.0)


# ---- the column's waveforms, built with known answers

T_WL, T_WLOFF, T_WLDUM, T_SE = 0.85, 0.5, 0.1, 2.0       # ns
I0, C0 = 5e-6, 20e-15        # read of 0 (cycle 1): BL falls at 0.25 V/ns, the slower
I1, C1 = 8e-6, 20e-15        # read of 1 (cycle 3): BLN falls at 0.40 V/ns
WRITE_FLIPS = {0: {"q": 1.0, "qn": 1.2, "s1": 1.5, "s0": 2.0},   # write 0: S0 last, 2.0 ns
               2: {"q": 0.8, "qn": 0.9, "s1": 1.1, "s0": 1.4}}   # write 1: 1.4 ns
I_SH, I_COL_W, I_COL_R, I_A = 1e-6, 2e-6, 0.5e-6, 0.25e-6


def _step(t, t50, up, lo=0.0, hi=VDD, w=0.1 * NS):
    """A 0-to-1 (up) or 1-to-0 edge of width w with its 50 % point at t50."""
    x = np.clip((t - (t50 - w / 2)) / w, 0, 1)
    return lo + (hi - lo) * (x if up else 1 - x)


def column_waves(swap=False):
    """The column's waveforms; swap: the read of 1 is the slower and the write of 1 the slower
    (the worst in the other order)."""
    reads = {0: (I0, C0), 1: (I1, C1)}
    flips = dict(WRITE_FLIPS)
    if swap:
        reads = {0: (I1, C1), 1: (I0, C0)}
        flips = {0: WRITE_FLIPS[2], 2: WRITE_FLIPS[0]}
    t = np.arange(0, 80 * NS + 1e-15, 0.01 * NS)
    clk = np.full_like(t, VDD)
    wln = np.full_like(t, VDD)
    wldum = np.full_like(t, VDD)
    se = np.zeros_like(t)
    bl = np.full_like(t, VDD)
    bln = np.full_like(t, VDD)
    ibl = np.zeros_like(t)
    ibln = np.zeros_like(t)
    cell = {"q": np.full_like(t, VDD), "qn": np.zeros_like(t), "s1": np.full_like(t, VDD),
            "s0": np.zeros_like(t)}
    ia, ish, icol = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for k, (write, data) in enumerate(mp.COLUMN_CYCLES):
        c0 = k * 20 * NS
        fall, rise = c0 + 10.05 * NS, c0 + 20.05 * NS
        win = (t >= c0 + 10 * NS) & (t < c0 + 20 * NS)
        clk = np.minimum(clk, np.where(t < c0 + 15 * NS, _step(t, fall, False),
                                       _step(t, rise, True)))
        twl = fall + T_WL * NS
        close = rise + T_WLOFF * NS if write else twl + (T_SE + 1.0) * NS
        wln = np.minimum(wln, np.where(t < twl + 0.5 * NS, _step(t, twl, False),
                                       _step(t, close, True)))
        cyc = (t >= c0) & (t < c0 + 20 * NS)
        ish[cyc] = -I_SH
        icol[cyc] = -(I_COL_W if write else I_COL_R)
        ia[cyc] = -I_A
        if write:
            for n, dt in flips[k].items():
                up = (n in ("q", "s1")) == bool(data)
                cell[n] = np.where(t >= c0 + 10 * NS, _step(t, twl + dt * NS, up), cell[n])
        else:
            tse = twl + T_SE * NS
            wldum = np.minimum(wldum, np.where(t < tse, _step(t, twl + T_WLDUM * NS, False),
                                               _step(t, tse + 1 * NS, True)))
            se = np.maximum(se, np.where(t < tse + 0.5 * NS, _step(t, tse, True),
                                         _step(t, tse + 1.2 * NS, False)))
            i, c = reads[data]
            on = (t >= twl) & (t < twl + 3 * NS)
            drop = np.where(on, i * (t - twl) / c, 0.0)
            if data == 0:
                bl = bl - drop
                ibl[on] = i
            else:
                bln = bln - drop
                ibln[on] = i
    w = {"time": t, "v(clk)": clk, "v(wln15)": wln, "v(wldum)": wldum, "v(se)": se,
         "v(bl)": bl, "v(bln)": bln, "i(vibl)": ibl, "i(vibln)": ibln,
         "i(vdda)": ia, "i(vddsh)": ish, "i(vddcol)": icol}
    for n, v in cell.items():
        w[f"v(xc_15.{n})"] = v
    return w


def test_column_figures_known_answers():
    f = mp.column_figures(column_waves(), VDD)
    assert f["t_wl_ns"] == pytest.approx(T_WL, abs=0.01)
    assert f["t_wloff_ns"] == pytest.approx(T_WLOFF, abs=0.01)
    assert f["t_wldum_ns"] == pytest.approx(T_WLDUM, abs=0.01)
    assert f["t_write_ns"] == pytest.approx(2.0, abs=0.01)            # the slower write
    # the slower read (BL at 0.25 V/ns), not the faster one
    assert f["i_read_ua"] == pytest.approx(I0 * 1e6, rel=0.01)
    assert f["c_bl_ff"] == pytest.approx(C0 * 1e15, rel=0.01)
    assert f["col_t_se_ns"] == pytest.approx(T_SE, abs=0.01)
    assert f["col_split_se_mv"] == pytest.approx(500.0, rel=0.01)     # 0.25 V/ns x 2 ns
    # charge a cycle of the macro: shared once + 16 x (column + cells)
    assert f["q_write_fc"] == pytest.approx(20 + 16 * (40 + 5), rel=0.01)
    assert f["q_read_fc"] == pytest.approx(20 + 16 * (10 + 5), rel=0.01)


def test_column_figures_pick_the_worst_in_either_order():
    a = mp.column_figures(column_waves(), VDD)
    b = mp.column_figures(column_waves(swap=True), VDD)
    for k in ("t_write_ns", "i_read_ua", "c_bl_ff", "col_split_se_mv"):
        assert b[k] == pytest.approx(a[k], rel=0.01), k
    assert a["i_read_0_ua"] == pytest.approx(5.0, rel=0.01)
    assert b["i_read_1_ua"] == pytest.approx(5.0, rel=0.01)


def test_column_write_that_never_flips_gives_the_no_flip_time():
    w = column_waves()
    w["v(xc_15.s0)"] = np.zeros_like(w["time"])          # S0 never rises in the write of 0
    f = mp.column_figures(w, VDD)
    assert f["t_write_ns"] == pytest.approx(mp.NO_FLIP_NS)


def test_column_missing_vector_or_a_bitline_that_does_not_fall_fails():
    w = column_waves()
    del w["v(wldum)"]
    with pytest.raises(mp.ModelParamError, match="wldum"):
        mp.column_figures(w, VDD)
    w = column_waves()
    w["i(vibl)"] = np.zeros_like(w["time"])
    with pytest.raises(mp.ModelParamError, match="did not fall"):
        mp.column_figures(w, VDD)


# ---- offset bound, SE delay, SE setting

@pytest.mark.parametrize("up,dn,least", [(3.0, -1.0, 3.0), (1.0, -3.0, 3.0), (-2.0, 2.0, 0.0),
                                         (0.5, 0.5, 0.5)])
def test_offset_bound_takes_the_worse_trip_point_both_orders(up, dn, least):
    assert mp.os_bound(up, dn, sigma_mv=10.0, k=4.0) == pytest.approx(least + 40.0)


def test_offset_bound_rejects_nan():
    with pytest.raises(mp.ModelParamError):
        mp.os_bound(float("nan"), 0.0)


def test_se_delay_step_and_order():
    f = mp.sed_figures(0.5, 8.0)
    assert f["t_se0_ns"] == 0.5 and f["t_step_ns"] == pytest.approx(0.5)
    with pytest.raises(mp.ModelParamError):
        mp.sed_figures(8.0, 0.5)                          # swapped settings


SES = """* a setting
.subckt ses_setting SES0 SES1 SES2 SES3 VDD VSS
X0 SES0 VDD VSS sg13g2_tie{0}
X1 SES1 VDD VSS sg13g2_tie{1}
X2 SES2 VDD VSS sg13g2_tie{2}
X3 SES3 VDD VSS sg13g2_tie{3}
.ends ses_setting
"""


def test_ses_setting_from_tie_cells():
    assert mp.ses_setting(SES.format("hi", "hi", "lo", "lo")) == 3
    assert mp.ses_setting(SES.format("lo", "lo", "lo", "hi")) == 8
    assert mp.ses_setting((ROOT / "spice" / "ses.sp").read_text()) in range(16)


def test_ses_setting_garbled_fails():
    text = SES.format("hi", "hi", "lo", "lo").replace("X2 SES2", "* X2 SES2")
    with pytest.raises(mp.ModelParamError, match="not SES0..3"):
        mp.ses_setting(text)
    text = SES.format("hi", "hi", "lo", "lo").replace("X3 SES3", "X3 SES1")
    with pytest.raises(mp.ModelParamError, match="twice"):
        mp.ses_setting(text)


# ---- simulator output

def test_parse_figures_good_missing_garbled_and_error():
    out = "Note: x\nsed_d0_ns = 0.5\nsed_d15_ns = 8\n"
    assert mp.parse_figures(out, ("sed_d0_ns", "sed_d15_ns")) == {"sed_d0_ns": 0.5,
                                                                   "sed_d15_ns": 8.0}
    with pytest.raises(mp.ModelParamError, match="missing"):
        mp.parse_figures("sed_d0_ns = 0.5\n", ("sed_d0_ns", "sed_d15_ns"))
    with pytest.raises(mp.ModelParamError, match="not a number"):
        mp.parse_figures("sed_d0_ns = 0.5x\nsed_d15_ns = 8\n", ("sed_d0_ns", "sed_d15_ns"))
    with pytest.raises(mp.ModelParamError, match="not finite"):
        mp.parse_figures("sed_d0_ns = nan\nsed_d15_ns = 8\n", ("sed_d0_ns", "sed_d15_ns"))
    with pytest.raises(mp.ModelParamError, match="ngspice"):
        mp.parse_figures("Error: no such vector tse0\nsed_d0_ns = 1\nsed_d15_ns = 8\n",
                         ("sed_d0_ns", "sed_d15_ns"))
    with pytest.raises(mp.ModelParamError, match="twice"):
        mp.parse_figures("a = 1\na = 2\n", ("a",))


def test_read_wrdata_good_missing_and_garbled(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    w = mp.read_wrdata(p)
    assert list(w) == ["time", "v(a)"] and w["v(a)"][2] == 3.0
    with pytest.raises(mp.ModelParamError, match="no waveform"):
        mp.read_wrdata(tmp_path / "none.dat")
    p.write_text(" time v(a)\n 0 1\n 1e-9\n 2e-9 3\n")
    with pytest.raises(mp.ModelParamError, match="garbled"):
        mp.read_wrdata(p)
    p.write_text(" time v(a)\n")
    with pytest.raises(mp.ModelParamError, match="empty"):
        mp.read_wrdata(p)


def _params():
    return {n: 1.0 + i for i, n in enumerate(mp.PARAMS)}


def test_plusargs_one_a_parameter_and_missing_fails():
    args = mp.plusargs(_params())
    assert args[0] == "+vdd_v=1" and len(args) == len(mp.PARAMS)
    p = _params()
    del p["c_bl_ff"]
    with pytest.raises(mp.ModelParamError, match="c_bl_ff"):
        mp.plusargs(p)
    p = _params()
    p["i_read_ua"] = float("nan")
    with pytest.raises(mp.ModelParamError, match="i_read_ua"):
        mp.plusargs(p)


def test_extract_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(mp.ModelParamError, match="not set"):
        mp.extract(tmp_path)


def test_decks_name_the_blocks_and_the_header():
    level = (ROOT / "spice" / "column16.sp").read_text()
    col = mp.column_deck("H.spice", "N.spice", "w.dat", level)
    assert '.include "H.spice"' in col and '.include "N.spice"' in col
    assert "Vibl BL BLC 0" in col and "Xc_15 BLC BLNC WLN15 VDDA VNW VSS cell12t" in col
    assert ".ic v(vnw)={vnw0}" in col and "Xwb VNW VDDA VSS wellbias" in col
    assert "Xsa BL BLN SE Q VDDCOL VSS senseamp" in col and "wrdata w.dat" in col
    assert "Xctrl CLK WE SE PREN ACT WACT SEEN VDD VSS ctrl" in col
    sa = mp.sa_deck("H.spice", "N.spice", 300.0)
    assert "senseamp" in sa and "alterparam spl" in sa
    with pytest.raises(mp.ModelParamError):
        mp.sa_deck("H.spice", "N.spice", -5.0)
    sed = mp.sed_deck("H.spice", "N.spice")
    assert "sedelay" in sed and "sed_d15_ns" in sed


def test_column_body_from_a_garbled_level_fails():
    level = (ROOT / "spice" / "column16.sp").read_text()
    with pytest.raises(mp.ModelParamError, match="once each"):
        mp.column_body(level.replace("Xc_15 ", "Xc_99 "))
    with pytest.raises(mp.ModelParamError, match="ports"):
        mp.column_body(level.replace("SES3 VDDA VDD VSS", "SES3 VDDA VSS"))
    with pytest.raises(mp.ModelParamError, match="subckt"):
        mp.column_body("* nothing here\n")
    # a slip in the level reaches the deck: the bitline wire as column16 has it
    wire = re.search(r"^XWB BL VSS cparasitic c=\S+$", level, re.M).group(0)
    body = mp.column_body(level.replace(wire, "XWB BL VSS cparasitic c=123.2f"))
    assert "XWB BL VSS cparasitic c=123.2f" in body and wire not in body


def _sa_wave(q_up: bool, t_q_ns, vdd=VDD):
    """SE rising at 6 and T_SA + 6 ns; Q crossing VDD/2 (up or down) at t_q_ns, or never."""
    t = np.arange(0, 2 * mp.T_SA * NS, 0.01 * NS)
    se = np.maximum(_step(t, 6.05 * NS, True) * (t < 7.5 * NS),
                    _step(t, (mp.T_SA + 6.05) * NS, True))
    q0 = 0.0 if q_up else vdd
    q = np.full_like(t, q0) if t_q_ns is None else _step(t, t_q_ns * NS, q_up)
    return {"time": t, "v(se)": se, "v(q)": q}


def test_sa_resolve_known_answer_and_direction():
    t1 = mp.T_SA + 6.05
    assert mp.sa_resolve(_sa_wave(True, t1 + 0.4), VDD, True) == pytest.approx(0.4, abs=0.005)
    assert mp.sa_resolve(_sa_wave(False, t1 + 0.55), VDD, False) == pytest.approx(0.55, abs=0.005)
    # Q that never turns, or turns the other way, is no resolve
    assert mp.sa_resolve(_sa_wave(True, None), VDD, True) == mp.NO_RESOLVE_NS
    assert mp.sa_resolve(_sa_wave(False, t1 + 0.4), VDD, True) == mp.NO_RESOLVE_NS
    with pytest.raises(mp.ModelParamError, match="lack"):
        mp.sa_resolve({"time": np.arange(3.0), "v(q)": np.zeros(3)}, VDD, True)


def test_run_deck_fails_when_the_simulator_fails_or_is_missing(tmp_path, monkeypatch):
    deck = tmp_path / "d.sp"
    deck.write_text("* nothing\n.end\n")
    monkeypatch.setattr(mp, "NGSPICE", "false")               # exits 1
    with pytest.raises(mp.ModelParamError, match="exited 1"):
        mp.run_deck(deck, tmp_path)
    monkeypatch.setattr(mp, "NGSPICE", str(tmp_path / "no_such_ngspice"))
    with pytest.raises(mp.ModelParamError):
        mp.run_deck(deck, tmp_path)


def test_trip_point_at_the_search_edge_counts_as_beyond_any_split():
    assert mp.unclip(0.5, 1.2) == 0.5
    assert mp.unclip(-524.3, 1.08) == -524.3
    assert mp.unclip(-599.927, 1.32) == -1320.0          # the ff fault's search ended at its edge
    assert mp.unclip(599.927, 1.08) == 1080.0
    assert mp.os_bound(mp.unclip(-599.927, 1.32), mp.unclip(-599.927, 1.32), 41.4, 4) > 1320
