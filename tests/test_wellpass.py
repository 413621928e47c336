"""Tests of rhbd.wellpass: the well bias's first pass wrapped around a deck that starts from uic,
run by ngspice on a stand-in circuit (a resistor divider with one slow inner net as the
'generator'), the generator's inner nets read from spice/wellbias.sp, and the decks and
generators it must refuse."""
import os
import shutil
import subprocess

import pytest

from rhbd import wellpass

DECK = """wellpass toy
* supplies
Vdd vdd 0 {vdd}
Xg vnwx vdd 0 wellbias
.tran 10p 1n 0 10p uic
.save v(vnwx) v(xg.m)
.control
let k = 7
run
echo "k_after_run = $&k"
meas tran v_start find v(vnwx) at=10p
meas tran m_start find v(xg.m) at=10p
echo "v_start = $&v_start"
echo "m_start = $&m_start"
.endc
.end
"""

# the stand-in generator: VNW from a 1:3 divider (0.9 V of 1.2 V), and an inner net m at half of
# VNW behind 1 nF, which from 0 V would take milliseconds to get there
GEN = (".subckt wellbias vnw vdd vss\nR1 vdd vnw 1k\nR2 vnw vss 3k\n"
       "Xr1 vnw m vss rpair\n.ends\n")
SUBS = (".param vdd=1.2\n" + GEN
        + ".subckt rpair a m b\nR5 a m 1meg\nR6 m b 1meg\nCm m b 1n\n.ends\n"
        + ".subckt wellload vnw vdd vss ncell=1 nbl=1\nR3 vnw vss 1meg\n.ends\n")


def _wrap(text, held=("vdd",)):
    return wellpass.wrap(text, "vnwx", list(held), gen="xg", gen_text=GEN)


def _run(tmp_path, text):
    head, rest = text.split("\n", 1)
    deck = tmp_path / "toy.sp"
    deck.write_text(head + "\n" + SUBS + rest)
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                       env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)}, timeout=60)
    out = {}
    for ln in r.stdout.splitlines():
        if " = " in ln and ln.split(" = ")[0] in ("v_start", "m_start", "k_after_run"):
            out[ln.split(" = ")[0]] = float(ln.split(" = ")[1])
    assert len(out) == 3, r.stdout + r.stderr
    return out


def test_wrap_places_both_passes():
    lines = _wrap(DECK).splitlines()
    assert lines.index(".if (wellpass == 1)") < lines.index(".else") < lines.index("* supplies")
    assert lines.index(".ic v(vnwx)={vnw0}") < lines.index(".endif") < lines.index(".control")
    assert lines.index(".ic v(xg.m)={wb_m}") < lines.index(".endif")
    assert lines.index(".ic v(vdd)={vdd}") < lines.index(".endif")
    c = lines.index(".control")
    assert lines[c + 1:c + 16].count("reset") == 1 and lines.index("run") > lines.index("reset")
    assert lines.index("alterparam wb_m = $&wb") < lines.index("delete all") < lines.index("reset")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_second_pass_starts_at_first_pass_solution(tmp_path):
    # VNW 0.9 V (3/4 of 1.2 V) and the inner net 0.45 V, from uic, as pass 1 solved them
    got = _run(tmp_path, _wrap(DECK))
    assert got["v_start"] == pytest.approx(0.9, abs=1e-3)
    assert got["m_start"] == pytest.approx(0.45, abs=1e-3)
    # a vector the bench made before its run is still seen after it (the constant plot)
    assert got["k_after_run"] == 7


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_without_the_pass_the_inner_net_starts_at_zero(tmp_path):
    # the same bench unwrapped: the slow inner net starts at 0 V (what the pass is for)
    got = _run(tmp_path, DECK)
    assert abs(got["m_start"]) < 0.05


def test_real_generator_nets():
    nets = wellpass.generator_nets()
    assert nets and not {"vnw", "vdd", "vss"} & set(nets)
    assert len(nets) == len(set(nets))


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace(" uic", ""), "operating point"),
    (lambda t: t.replace("* supplies\n", ""), "supplies"),
    (lambda t: t.replace(".control\n", ""), ".control"),
    (lambda t: t.replace("run\n", ""), "run"),
    (lambda t: t.replace(".tran 10p 1n 0 10p uic\n", ""), ".tran"),
    (lambda t: _wrap(t), "already"),
    (lambda t: "", ".tran"),
])
def test_garbled_deck_is_refused(edit, message):
    with pytest.raises(wellpass.WellPassError, match=message):
        _wrap(edit(DECK))


@pytest.mark.parametrize("gen, message", [
    ("", "no .subckt wellbias"),
    (GEN.replace("vnw vdd vss", "vnw vdd"), "ports"),
    (".subckt wellbias vnw vdd vss\nR1 vdd vnw 1k\n.ends\n", "no inner nets"),
])
def test_garbled_generator_is_refused(gen, message):
    with pytest.raises(wellpass.WellPassError, match=message):
        wellpass.wrap(DECK, "vnwx", ["vdd"], gen="xg", gen_text=gen)


def test_no_held_net_is_refused():
    with pytest.raises(wellpass.WellPassError, match="held"):
        _wrap(DECK, held=())


def test_held_nets_start_at_vdd():
    out = wellpass.wrap(DECK, "vnwx", wellpass.macro_held(), gen="xg", gen_text=GEN)
    ics = [ln for ln in out.splitlines() if ln.startswith(".ic ")]
    held = [w for ln in ics[2:] for w in ln.split()[1:]]
    assert ics[0] == ".ic v(vnwx)={vnw0}" and ics[1] == ".ic v(xg.m)={wb_m}" and len(held) == 49
    assert held[0] == "v(vdda)={vdd}" and "v(xdut.bln15)={vdd}" in held and "v(xdut.wln0)={vdd}" in held
    assert wellpass.column_held()[:3] == ["vdda", "xdut.bl", "xdut.bln"]
