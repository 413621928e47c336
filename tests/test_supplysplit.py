"""Tests of the supply split (scripts/gen_supplysplit.py): the macro level split by block class
with nothing else changed, a level that differs from the expected one refused with nothing
written, and the bench's current measure on a small ngspice run with known currents."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gen_supplysplit as gs  # noqa: E402

NGSPICE = shutil.which("ngspice")


def level():
    with open(os.path.join(ROOT, gs.LEVEL)) as f:
        return f.read()


def test_split_changes_only_the_supplies():
    text, pins = gs.split_level(level())
    assert pins[-8:] == ["VDDA", "VDD_CTRL", "VDD_DEC", "VDD_SED", "VDD_PC", "VDD_WD", "VDD_SA", "VSS"]
    orig = {l.split()[0]: l.split() for l in gs.logical_lines(level()) if l.startswith("X")}
    new = {l.split()[0]: l.split() for l in gs.logical_lines(text) if l.startswith("X")}
    assert set(orig) == set(new) and len(new) == 4 + 3 + 3 * 16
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
    outs = [os.path.join(ROOT, p) for p in (gs.SPLIT, gs.BENCH)]
    before = [os.stat(p).st_mtime_ns for p in outs]
    assert gs.main([str(bad)]) == 1
    assert gs.main([str(tmp_path / "missing.sp")]) == 1
    assert [os.stat(p).st_mtime_ns for p in outs] == before


def run_measure(tmp_path, t_end_ns):
    """Two 1.2 V supplies with current sinks that step at 90 ns: a draws 1 mA then 3 mA, b 2 mA
    then 0.5 mA; measured over 20-80 ns (writes) and 100-160 ns (reads)."""
    deck = ["measure test\n", "Va a 0 1.2\n", "Vb b 0 1.2\n",
            "Ia a 0 pwl(0 1m 90n 1m 90.1n 3m)\n", "Ib b 0 pwl(0 2m 90n 2m 90.1n 0.5m)\n",
            f".tran 0.1n {t_end_ns}n\n", ".control\n", "run\n"]
    deck += ["let tlast = time[length(time) - 1]\n", "if tlast lt 159.99e-9\n  set stopped\nend\n"]
    deck += gs.measure_lines([("a", "va"), ("b", "vb")], (20.0, 80.0), (100.0, 160.0))
    deck += ['echo "ran = 1"\n', ".endc\n", ".end\n"]
    p = tmp_path / "m.sp"
    p.write_text("".join(deck))
    assert NGSPICE, "ngspice is not on PATH"
    r = subprocess.run([NGSPICE, "-b", str(p)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    return dict((m.group(1), float(m.group(2)))
                for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", r.stdout, re.M))


def test_measure_known_currents(tmp_path):
    v = run_measure(tmp_path, 160)
    assert v.get("ran") == 1
    want = {"i_w_a_ua": 1000, "i_w_b_ua": 2000, "i_w_total_ua": 3000,
            "i_r_a_ua": 3000, "i_r_b_ua": 500, "i_r_total_ua": 3500, "i_mean_ua": 3250}
    for k, x in want.items():
        assert v[k] == pytest.approx(x, rel=1e-3), k


def test_measure_prints_nothing_when_the_run_stops_early(tmp_path):
    v = run_measure(tmp_path, 120)
    assert v.get("ran") == 1
    assert not any(k.startswith("i_") for k in v)
