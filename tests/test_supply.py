"""Tests of the supply benches' generated parts (scripts/gen_supply.py) and of benches/supply.sp's
own measures: the macro level split by block class with nothing else changed, a level that
differs from the expected one refused with nothing written, the cells' start and checks, and the
deck's .control block run by ngspice on a stand-in circuit with known currents and outputs."""
import os
import re
import sys

import pytest

import decktoy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gen_supply as gs  # noqa: E402



def level():
    with open(os.path.join(ROOT, gs.LEVEL)) as f:
        return f.read()


def test_split_changes_only_the_supplies():
    text, pins = gs.split_level(level())
    assert pins[-8:] == ["VDDA", "VDD_CTRL", "VDD_DEC", "VDD_SED", "VDD_PC", "VDD_WD", "VDD_SA", "VSS"]
    orig = {l.split()[0]: l.split() for l in gs.logical_lines(level()) if l.startswith("X")}
    new = {l.split()[0]: l.split() for l in gs.logical_lines(text) if l.startswith("X")}
    assert set(orig) == set(new) and len(new) == 5 + 3 + 3 * 16
    pin_of = {"ctrl": "VDD_CTRL", "rowdec": "VDD_DEC", "sedelay": "VDD_SED",
              "precharge": "VDD_PC", "wdrv": "VDD_WD", "senseamp": "VDD_SA"}
    for name, tok in orig.items():
        want = [pin_of.get(tok[-1], t) if t == "VDD" else t for t in tok]
        assert new[name] == want, name
    assert not re.search(r"\bVDD\b", text)
    # the committed level is what the generator writes now
    with open(os.path.join(ROOT, gs.SPLIT)) as f:
        assert f.read() == text


def test_wdrv_with_vdd_on_another_port_is_refused():
    # VDD and VSS swapped on one write driver: the split must not take VSS for the supply
    bad = level().replace("Xwd7 BL7 BLN7 D7 PREN WACT VDD VSS wdrv", "Xwd7 BL7 BLN7 D7 PREN WACT VSS VDD wdrv")
    assert bad != level()
    with pytest.raises(gs.SplitError, match="Xwd7"):
        gs.split_level(bad)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("Xsa15 BL15 BLN15 SE Q15 VDD VSS senseamp\n", ""), "missing.*Xsa15"),
    (lambda t: t.replace(".ends", "Xsa16 BL15 BLN15 SE Q15 VDD VSS senseamp\n.ends"), "unexpected instance Xsa16"),
    (lambda t: t.replace(".ends", "Xsa3 BL3 BLN3 SE Q3 VDD VSS senseamp\n.ends"), "twice"),
    (lambda t: t.replace(".ends", "Rleak VDD VSS 1meg\n.ends"), "unexpected element Rleak"),
    (lambda t: t.replace("XWSE SE VSS", "XWSE SE VDD"), "XWSE"),
    (lambda t: t.replace("Xpc4 BL4 BLN4 PREN VDD precharge", "Xpc4 BL4 BLN4 PREN VDD wdrv"), "Xpc4"),
    (lambda t: t.replace("VDDA VDD VSS\n", "VDDA VDD VSS VNEG\n", 1), "ports"),
    (lambda t: "", "not one .subckt"),
])
def test_garbled_level_is_refused(edit, message):
    bad = edit(level())
    assert bad != level()
    with pytest.raises(gs.SplitError, match=message):
        gs.split_level(bad)


def test_main_writes_nothing_on_a_bad_level(tmp_path):
    bad = tmp_path / "sram16x16.sp"
    bad.write_text(level().replace("Xctrl ", "Xctrl2 "))
    outs = [os.path.join(ROOT, p) for p in (gs.SPLIT, gs.SUPPLY_CELLS, gs.SIM_CELLS)]
    before = [os.stat(p).st_mtime_ns for p in outs]
    assert gs.main([str(bad)]) == 1
    assert gs.main([str(tmp_path / "missing.sp")]) == 1
    assert [os.stat(p).st_mtime_ns for p in outs] == before


# ---------------------------------------------------------------- the cells' start and checks
def test_committed_includes_are_current():
    for rel, text in ((gs.SUPPLY_CELLS, gs.supply_cells()), (gs.SIM_CELLS, gs.sim_cells())):
        with open(os.path.join(ROOT, rel)) as f:
            assert f.read() == text, rel


def instances(rel):
    with open(os.path.join(ROOT, rel)) as f:
        return {i.lower() for i in re.findall(r"^(X\S+)", f.read(), re.M)}


@pytest.mark.parametrize("which, array, count", [
    ("supply", "spice/array.sp", 256), ("sim", "spice/array_crit.sp", 88)])
def test_every_cell_of_the_array_starts_once(which, array, count):
    text = gs.supply_cells() if which == "supply" else gs.sim_cells()
    insts = instances(array)
    ics = re.findall(r"^\.ic .*$", text, re.M)
    assert len(ics) == count and len(set(ics)) == count
    for line in ics:
        nets = re.findall(r"v\((\S+?)\)=", line)
        assert len(nets) == 4
        # each names an instance of the bench's array under its xdut.xarr
        assert nets[0].split(".")[2] in insts, line
    # the other array's schematic cells are not in array_crit
    if which == "sim":
        assert "xc_0_0" not in insts


@pytest.mark.parametrize("r, c", [(0, 0), (0, 1), (3, 14), (5, 2), (14, 15), (15, 15)])
def test_supply_start_is_the_inverse_checkerboard(r, c):
    text = gs.supply_cells()
    n = gs.cell_nets(r, c)
    hi, lo = "{vdd}", "0"
    want = 1 - (r + c) % 2
    q, qn = (hi, lo) if want else (lo, hi)
    assert f".ic v({n['q']})={q} v({n['qn']})={qn} v({n['s1']})={q} v({n['s0']})={qn}\n" in text


def test_written_cells_are_checked_against_the_flip():
    text = gs.supply_cells()
    for r in range(8):
        for c in range(16):
            n = gs.cell_nets(r, c)
            # words 0-3 must end at the checkerboard (the start's inverse), words 4-7 at the start
            one = (r + c) % 2 if r < 4 else 1 - (r + c) % 2
            hq, lq, hs, ls = (("q", "qn", "s1", "s0") if one else ("qn", "q", "s0", "s1"))
            assert (f"Bok_{r}_{c} ok_{r}_{c} 0 v = min(v({n[hq]}) - v({n[lq]}), v({n[hs]}) - v({n[ls]}))\n"
                    in text), (r, c)
    assert "Bok_8_" not in text
    sim = gs.sim_cells()
    assert sim.count("\nBok_15_") == 16 and "Bok_14_" not in sim
    # sim: word 15 starts at b mod 2 and is written 1 - b mod 2
    n = gs.cell_nets(15, 15)
    assert f".ic v({n['q']})={{vdd}} v({n['qn']})=0" in sim
    assert f"Bok_15_15 ok_15_15 0 v = min(v({n['qn']}) - v({n['q']})" in sim


# ---------------------------------------------------------------- the deck's measures
CLASSES = ["array", "ctrl", "rowdec", "sedelay", "precharge", "wdrv", "senseamp"]


def control_block(deck):
    with open(os.path.join(ROOT, deck)) as f:
        return decktoy.control_block(f.read())


def step_pwl(levels, cycle=20e-9):
    """PWL of a value that is levels[k] in cycle k (100 ps steps that end at each cycle's start)."""
    pts = [f"0 {levels[0]:g}"]
    for k in range(1, len(levels)):
        t = k * cycle
        pts += [f"{t - 1e-10:.4e} {levels[k - 1]:g}", f"{t:.4e} {levels[k]:g}"]
    return "pwl(" + " ".join(pts) + ")"


def run_supply_control(tmp_path, t_end_ns=180, flip_q=None, bad_cell=None):
    """benches/supply.sp's .control block on a stand-in: supply k draws a known current in each
    cycle, the outputs read what the reads should, every ok_ node is 0.4 V (one may be -0.1)."""
    # currents in uA over cycles 0..8: start, 4 writes, 4 reads; each class its own
    cur = {}
    for k, s in enumerate(CLASSES):
        start, w, r = 1000.0 * (k + 1), 10.0 * (k + 1), 3.0 * (k + 1) + 0.5
        cur[s] = [start] + [w] * 4 + [r] * 4
    cur["array"][1:5] = [8.0, 12.0, 8.0, 12.0]        # unequal cycles: the average is over all 4
    L = ["supply control stand-in\n"]
    for s in CLASSES:
        L.append(f"V{s} vdd_{s} 0 1.2\n")
        L.append(f"I{s} vdd_{s} 0 " + step_pwl([x * 1e-6 for x in cur[s]]) + "\n")
    save = ["i(v%s)" % s for s in CLASSES] + ["v(vdd_array)"]
    for b in range(16):
        lv = [0.0] * 9
        for k in range(5, 9):
            w = k - 1
            lv[k] = 1.2 * (1 - (w + b) % 2)
        if flip_q == b:
            lv[8] = 1.2 - lv[8]
        L.append(f"Vq{b} q{b} 0 " + step_pwl(lv) + "\n")
        save.append(f"v(q{b})")
    for w in range(8):
        for b in range(16):
            v = -0.1 if bad_cell == (w, b) else 0.4
            L.append(f"Vok_{w}_{b} ok_{w}_{b} 0 {v}\n")
            save.append(f"v(ok_{w}_{b})")
    L.append(f".tran 0.1n {t_end_ns}n 0 1n\n")
    L.append(".save " + " ".join(save) + "\n")
    L.append(control_block("benches/supply.sp"))
    L.append(".end\n")
    vals, out = decktoy.run_toy(tmp_path, "s.sp", "".join(L), timeout=120)
    return vals, cur, out


def test_supply_measures_known_currents(tmp_path):
    v, cur, out = run_supply_control(tmp_path)
    tw = tr = 0.0
    for s in CLASSES:
        w, r = sum(cur[s][1:5]) / 4, sum(cur[s][5:9]) / 4
        assert v[f"i_{s}_w_ua"] == pytest.approx(w, rel=2e-3), s
        assert v[f"i_{s}_r_ua"] == pytest.approx(r, rel=2e-3), s
        tw, tr = tw + w, tr + r
    assert v["i_total_w_ua"] == pytest.approx(tw, rel=2e-3)
    assert v["i_total_r_ua"] == pytest.approx(tr, rel=2e-3)
    assert v["i_avg_ua"] == pytest.approx((tw + tr) / 2, rel=2e-3)
    assert v["i_start_ua"] == pytest.approx(sum(cur[s][0] for s in CLASSES), rel=2e-2)
    assert v["errors"] == 0 and v["errors_output"] == 0 and v["errors_cells"] == 0
    for k in range(9):
        assert v[f"i_cycle{k}_ua"] == pytest.approx(sum(cur[s][k] for s in CLASSES), rel=2e-2), k


def test_supply_counts_a_wrong_output_and_a_wrong_cell(tmp_path):
    v, _, _ = run_supply_control(tmp_path, flip_q=9, bad_cell=(2, 13))
    assert (v["errors_output"], v["errors_cells"], v["errors"]) == (1, 1, 2)


def test_supply_prints_nothing_when_the_run_stops_early(tmp_path):
    v, _, out = run_supply_control(tmp_path, t_end_ns=150)
    assert "stopped early" in out
    assert not any(k.startswith("i_") or k.startswith("errors") for k in v)


def run_sim_control(tmp_path, t_end_ns=60, flip_q=None, bad_cell=None):
    """benches/sim.sp's .control block on a stand-in: VDDA draws 5 uA in the write cycle and 2 in
    the read, VDD 40 and 30; WLN15 falls at 52 ns and Q15 at 53.5 ns (1.5 ns access)."""
    L = ["sim control stand-in\n",
         "Vdda vdda 0 1.2\nIdda vdda 0 " + step_pwl([900e-6, 5e-6, 2e-6]) + "\n",
         "Vddp vddp 0 1.2\nIddp vddp 0 " + step_pwl([900e-6, 40e-6, 30e-6]) + "\n",
         "Vwl xdut.wln15 0 pwl(0 1.2 51.9n 1.2 52.1n 0 58n 0 58.2n 1.2)\n"]
    for b in range(16):
        end = 1.2 * (1 - b % 2)
        if flip_q == b:
            end = 1.2 - end
        start = 1.2 * (b % 2)
        L.append(f"Vq{b} q{b} 0 pwl(0 {start} 53.4n {start} 53.6n {end})\n")
    for b in range(16):
        L.append(f"Vok{b} ok_15_{b} 0 {-0.1 if bad_cell == b else 0.4}\n")
    L.append(f".tran 0.1n {t_end_ns}n 0 1n\n")
    L.append(control_block("benches/sim.sp"))
    L.append(".end\n")
    vals, out = decktoy.run_toy(tmp_path, "s.sp", "".join(L), timeout=120)
    return vals, out


def test_sim_measures_known_access_and_currents(tmp_path):
    v, _ = run_sim_control(tmp_path)
    assert v["t_access_ns"] == pytest.approx(1.5, abs=0.02)
    assert v["i_w_ua"] == pytest.approx(45, rel=2e-3)
    assert v["i_r_ua"] == pytest.approx(32, rel=2e-3)
    assert v["i_avg_ua"] == pytest.approx(38.5, rel=2e-3)
    assert v["errors"] == 0


def test_sim_counts_a_wrong_output_and_a_wrong_cell(tmp_path):
    v, _ = run_sim_control(tmp_path, flip_q=3, bad_cell=12)
    assert v["errors"] == 2


def test_sim_prints_nothing_when_the_run_stops_early(tmp_path):
    v, out = run_sim_control(tmp_path, t_end_ns=55)
    assert "stopped early" in out
    assert not any(k in v for k in ("t_access_ns", "i_avg_ua", "errors"))
