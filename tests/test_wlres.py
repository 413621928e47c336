"""Tests of the wordline poly measure (python/rhbd/wlres.py): known answers on small drawn rows,
unequal cells in both orders, and layouts and files that must fail."""

from __future__ import annotations

import os
import subprocess
import sys

import klayout.db as db
import pytest

from rhbd import wlres

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _row(path, cells=3, pitch=10000, w=190, pad=490, widths=None, labels=None, strap=False,
         branch=False, label_layer=(8, 25), poly=True):
    """A row of `cells` cells: a GatPoly strip `w` wide across each cell, a square pad with one
    contact and a Metal1 pad on each cell's axis, labelled WLN0 on Metal1. widths overrides the
    strip's width cell by cell."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("row")
    gp, ct, m1 = ly.layer(5, 0), ly.layer(6, 0), ly.layer(8, 0)
    lab = ly.layer(*label_layer)
    yc = 5000
    for k in range(cells):
        x0 = k * pitch
        c = x0 + pitch // 2
        wk = (widths or [w] * cells)[k]
        if poly:
            top.shapes(gp).insert(db.Box(x0, yc - wk // 2, x0 + pitch, yc + wk // 2))
            top.shapes(gp).insert(db.Box(c - pad // 2, yc - pad // 2, c + pad // 2, yc + pad // 2))
        top.shapes(ct).insert(db.Box(c - 80, yc - 80, c + 80, yc + 80))
        top.shapes(m1).insert(db.Box(c - 150, yc - 150, c + 150, yc + 150))
        if labels is None or k < labels:
            top.shapes(lab).insert(db.Text("WLN0", c, yc))
    if strap:   # Metal1 from cell 0's contact to cell 1's
        top.shapes(m1).insert(db.Box(pitch // 2, yc - 150, pitch + pitch // 2, yc + 150))
    if branch:  # a poly stub along y off cell 1's strip, away from the pad
        top.shapes(gp).insert(db.Box(pitch + 1000, yc, pitch + 1190, yc + 2000))
    ly.write(str(path))
    return str(path)


def test_known_answer(tmp_path):
    r = wlres.measure(_row(tmp_path / "a.gds"), "row", 0, 3)
    # (10 - 0.49) um at 0.19 + 0.01 um, plus 0.49 um at 0.49 + 0.01 um: 47.55 + 0.98 squares
    assert r["squares_cell"] == pytest.approx(9.51 / 0.2 + 0.49 / 0.5, abs=1e-6)
    assert r["pitch_um"] == pytest.approx(10.0)
    assert r["poly_um_cell"] == pytest.approx(10.0)
    assert r["contacts_cell"] == 1
    assert [round(s[2], 3) for s in r["segments"]] == [0.19, 0.49, 0.19]


def test_line_width_delta_is_added_not_taken_off(tmp_path):
    # at dw = 0 the same row has more squares: 9.51/0.19 + 1
    segs = [(0, 9510, 190)]
    assert wlres.squares(segs, 10.0) == pytest.approx(9.51 / 0.2)
    assert wlres.squares(segs, 0.0) == pytest.approx(9.51 / 0.19)


@pytest.mark.parametrize("widths", [[190, 190, 390], [390, 190, 190]])
def test_unequal_cells_fail_in_both_orders(tmp_path, widths):
    with pytest.raises(wlres.WlresError, match="differs"):
        wlres.measure(_row(tmp_path / "u.gds", widths=widths), "row", 0, 3)


def test_metal_strap_fails(tmp_path):
    with pytest.raises(wlres.WlresError, match="shorts"):
        wlres.measure(_row(tmp_path / "s.gds", strap=True), "row", 0, 3)


def test_branch_fails(tmp_path):
    with pytest.raises(wlres.WlresError, match="intervals|differs"):
        wlres.measure(_row(tmp_path / "b.gds", branch=True), "row", 0, 3)


def test_missing_label_fails(tmp_path):
    with pytest.raises(wlres.WlresError, match="no label"):
        wlres.measure(_row(tmp_path / "l.gds", label_layer=(9, 25)), "row", 0, 3)


def test_wrong_cell_count_fails(tmp_path):
    with pytest.raises(wlres.WlresError, match="expected 3"):
        wlres.measure(_row(tmp_path / "c.gds", labels=2), "row", 0, 3)


def test_missing_poly_fails(tmp_path):
    with pytest.raises(wlres.WlresError, match="GatPoly"):
        wlres.measure(_row(tmp_path / "p.gds", poly=False), "row", 0, 3)


def test_garbled_or_missing_file_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout at all")
    with pytest.raises(wlres.WlresError):
        wlres.measure(str(bad), "row", 0, 3)
    with pytest.raises(wlres.WlresError):
        wlres.measure(str(tmp_path / "none.gds"), "row", 0, 3)


def test_command_prints_no_figure_on_failure(tmp_path):
    env = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "python"))
    p = subprocess.run([sys.executable, "-m", "rhbd.wlres", str(tmp_path / "none.gds")],
                       capture_output=True, text=True, env=env)
    assert p.returncode != 0 and "squares_cell" not in p.stdout
