"""Tests of the tile script (layout/tile2x4.py): its size check (LVS merges a folded device's
fingers, so the drawn ng is compared with the schematic's here), its ports, and the n-well's own
net VNW: the ntaps on VNW, apart from VDD and from every p+ diffusion (a butted tie would short
VNW to VDD through the silicide, which neither DRC nor LVS sees)."""

from __future__ import annotations

import os
import re
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))
import tile2x4  # noqa: E402


def _copy(tmp_path, old=None, new=None):
    text = open(tile2x4.SCHEMATIC).read()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "cell12t.sp"
    path.write_text(text)
    return str(path)


def test_reads_folded_device(tmp_path):
    path = tmp_path / "cell12t.sp"
    path.write_text("* two devices\n"
                    "XP1 S1 QN VDD VDD sg13_lv_pmos w=8.0u l=0.13u ng=8 ad=1.52p as=1.82p\n"
                    "XN1 S1 S0 VSS VSS sg13_lv_nmos w=0.15u l=2.0u ad=0.051p\n")
    sizes = tile2x4.schematic_sizes(str(path))
    assert sizes == {"P1": (8000, 130, 8), "N1": (150, 2000, 1)}


def test_project_sizes_agree():
    tile2x4.check_sizes()


def test_other_ng_fails(tmp_path):
    line = next(l for l in open(tile2x4.SCHEMATIC) if l.startswith("XP1 "))
    ng = int(re.search(r"ng=(\d+)", line).group(1))
    path = _copy(tmp_path, line, line.replace(f"ng={ng}", f"ng={ng // 2}"))
    with pytest.raises(SystemExit, match="P1"):
        tile2x4.check_sizes(path)


def test_swapped_w_and_l_fails(tmp_path):
    path = _copy(tmp_path, "XN1 S1 S0 VSS VSS sg13_lv_nmos w=0.15u l=2.0u",
                 "XN1 S1 S0 VSS VSS sg13_lv_nmos w=2.0u l=0.15u")
    with pytest.raises(SystemExit, match="N1"):
        tile2x4.check_sizes(path)


def test_missing_device_fails(tmp_path):
    text = open(tile2x4.SCHEMATIC).read()
    path = tmp_path / "cell12t.sp"
    path.write_text("\n".join(l for l in text.splitlines() if not l.startswith("XP8 ")))
    with pytest.raises(SystemExit, match="P8"):
        tile2x4.check_sizes(str(path))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(OSError):
        tile2x4.check_sizes(str(tmp_path / "nothing.sp"))


def test_ports():
    cell, _, h = tile2x4.draw_cell()
    assert set(cell.ports) == {"BL", "BLN", "WLN", "VDD", "VNW", "VSS"}
    layer, _, y = cell.ports["VNW"]
    assert layer == "Metal3" and y == h      # on the rail shared with the mirrored row


def _nets(path):
    """The built tile's nets as the silicon joins them: n+ and p+ diffusion apart, the NWell
    joined to its ntaps only. Returns (l2n, regions, {label: net} of the port labels)."""
    ly = db.Layout()
    ly.read(path)
    top = ly.cell("tile2x4")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regs = {name: l2n.make_layer(ly.layer(*num), name) for name, num in tile2x4.LAYERS.items()}
    ntap = (regs["Activ"] - regs["pSD"]) & regs["NWell"]
    pdiff = (regs["Activ"] & regs["pSD"]) - regs["GatPoly"]
    ndiff = regs["Activ"] - regs["pSD"] - regs["NWell"] - regs["GatPoly"]
    for name, reg in (("ntap", ntap), ("pdiff", pdiff), ("ndiff", ndiff)):
        l2n.register(reg, name)
        regs[name] = reg
    chain = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
    for name in chain + ["ntap", "pdiff", "ndiff", "GatPoly", "NWell"]:
        l2n.connect(regs[name])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(regs[a], regs[b])
    for name in ("ntap", "pdiff", "ndiff", "GatPoly"):
        l2n.connect(regs[name], regs["Cont"])
    l2n.connect(regs["NWell"], regs["ntap"])
    labels = {}
    for name, num in tile2x4.LABEL.items():
        text = l2n.make_text_layer(ly.layer(*num), name + "_lbl")
        l2n.connect(regs[name], text)
        labels[name] = num
    l2n.extract_netlist()
    nets = {}
    for name, num in labels.items():
        for shape in top.shapes(ly.layer(*num)).each():
            if shape.is_text() and shape.text.string in ("VDD", "VNW", "VSS"):
                point = db.DPoint(shape.text.x * ly.dbu, shape.text.y * ly.dbu)
                net = l2n.probe_net(regs[name], point)
                assert net is not None, f"label {shape.text.string} on no {name}"
                nets.setdefault(shape.text.string, set()).add(net.cluster_id)
    return l2n, regs, nets


def test_ntaps_on_vnw(tmp_path):
    path = str(tmp_path / "tile2x4.gds")
    tile2x4.build(path)
    l2n, regs, nets = _nets(path)
    # each supply's labels name one net (the rows' VDD rails joined by the Metal4 straps, the VNW
    # rail shared by both rows), and the three nets differ
    assert all(len(ids) == 1 for ids in nets.values()) and set(nets) == {"VDD", "VNW", "VSS"}
    vdd, vnw, vss = (next(iter(nets[k])) for k in ("VDD", "VNW", "VSS"))
    assert len({vdd, vnw, vss}) == 3
    circuit = l2n.netlist().top_circuit()
    on = {key: circuit.net_by_cluster_id(cid) for key, cid in (("VDD", vdd), ("VNW", vnw))}
    assert l2n.shapes_of_net(on["VNW"], regs["ntap"], True).count() == 16    # two a cell
    assert l2n.shapes_of_net(on["VDD"], regs["ntap"], True).is_empty()
    well = regs["NWell"].merged()
    assert l2n.shapes_of_net(on["VNW"], regs["NWell"], True).area() == well.area()
    # the pMOS sources stay on VDD
    assert not l2n.shapes_of_net(on["VDD"], regs["pdiff"], True).is_empty()


def test_butted_tap_fails():
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    shapes = lambda name: top.shapes(ly.layer(*tile2x4.LAYERS[name]))   # noqa: E731
    shapes("NWell").insert(db.Box(0, 0, 4000, 2000))
    shapes("Activ").insert(db.Box(500, 500, 1500, 1500))     # p+ source
    shapes("pSD").insert(db.Box(200, 200, 1500, 1800))
    shapes("Activ").insert(db.Box(1500, 500, 1850, 850))     # ntap butted to it
    shapes("Activ").insert(db.Box(3000, 500, 3350, 850))     # ntap apart
    with pytest.raises(SystemExit, match="pSD"):
        tile2x4.check_taps(ly, top, cells=1)
