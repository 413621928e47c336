"""Tests of the tile script's size check (layout/tile2x4.py): LVS merges a folded device's
fingers, so the drawn ng is compared with the schematic's here."""

from __future__ import annotations

import os
import re
import sys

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


def _drawn(tmp_path):
    """The tile as the script draws it: (layout, top cell, cell width, cell height, plan)."""
    import klayout.db as db
    path = str(tmp_path / "tile2x4.gds")
    tile2x4.build(path)
    ly = db.Layout()
    ly.read(path)
    _, width, h = tile2x4.draw_cell()
    return ly, ly.top_cell(), width, h, tile2x4.y_plan()


def _region(ly, top, layer):
    import klayout.db as db
    return db.Region(top.begin_shapes_rec(ly.layer(*tile2x4.LAYERS[layer]))).merged()


def test_wordline_strap_spans_each_row(tmp_path):
    """Each row's WLN has one Metal3 line over the whole tile's width, at the strap's height."""
    import klayout.db as db
    ly, top, width, h, y = _drawn(tmp_path)
    m3 = _region(ly, top, "Metal3")
    ys0 = y["w"] - tile2x4.WLS_DY
    for ys in (ys0, 2 * h - ys0):
        line = db.Region(db.Box(0, ys - tile2x4.WLS // 2, 4 * width, ys + tile2x4.WLS // 2))
        assert (line - m3).is_empty(), f"no Metal3 strap along the row at y = {ys} nm"
    # the two rows' straps are separate nets: no Metal3 joins them
    pieces = [p for p in m3.each() if p.bbox().width() >= 4 * width]
    assert len(pieces) == 4, "VDD rails and WLN straps of two rows: four full-width Metal3 lines"


def test_wordline_strap_reaches_every_cell(tmp_path):
    """A Cont, Via1 and Via2 on the WLN poly in each of the eight cells, and the poly under the
    contact; labels WLN0 and WLN1 on Metal3 over the straps."""
    import klayout.db as db
    ly, top, width, h, y = _drawn(tmp_path)
    layers = {k: _region(ly, top, k) for k in ("GatPoly", "Cont", "Via1", "Via2", "Metal3")}
    c = width // 2
    for row, yw in ((0, y["w"]), (1, 2 * h - y["w"])):
        for col in range(4):
            at = db.Region(db.Box(col * width + c - 10, yw - 10, col * width + c + 10, yw + 10))
            for k in ("GatPoly", "Cont", "Via1", "Via2", "Metal3"):
                assert not (at & layers[k]).is_empty(), f"cell {row},{col}: no {k} on the WLN stack"
    texts = {t.text.string: t.text for t in top.shapes(ly.layer(*tile2x4.LABEL["Metal3"])).each()
             if t.is_text()}
    for name in ("WLN0", "WLN1"):
        assert name in texts, f"{name} not labelled on Metal3"
        p = texts[name].trans.disp
        assert layers["Metal3"].interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count() >= 1
    assert texts["WLN0"].trans.disp.y < h < texts["WLN1"].trans.disp.y, "WLN0 is row 0's, WLN1 row 1's"
