"""Resistance of a row's wordline poly, one cell at a time, from the drawn tile's GDS.

The tile's wordline WLN<row> runs in gate poly (GatPoly) across every cell, with a poly pad, one
contact and a Metal1 pad on each cell's axis (the port label sits on that Metal1), and no metal
strap. This measure finds the poly polygon under the row's labels, cuts it at the cell pitch
(the row's poly length over the number of labels), and in each cell integrates along x
(the wordline's direction) over the poly's cross-section w(x):

    squares = sum over segments of  length / (w + dw)          R = rsh x squares

with dw the kit's line-width delta of salicided GatPoly (the kit's rsil model takes the same:
weff = w + 10 nm). A cross-section that is not one interval (a branch along y) and a Metal1
shape on two or more of the row's contacts (metal shorting part of the poly) are cases this
one-dimensional sum does not hold for: the measure stops on them.

    python3 -m rhbd.wlres build/gds/tile2x4.gds [--top tile2x4] [--row 0] [--cells 4]

prints pitch_um, poly_um_cell (poly length a cell along the row), squares_cell (at dw = 10 nm),
contacts_cell and the segments, and exits non-zero, printing no figure, when the file, a layer,
the row's labels or its poly are missing, when the count of cells differs from --cells, or in the
two cases above.
"""

from __future__ import annotations

import argparse
import sys

import klayout.db as db

LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0)}
LABEL = (8, 25)          # Metal1 label: the tile's WLN<row> port labels
DW_NM = 10.0             # salicided GatPoly line-width delta, target (SG13G2 Process
#                          Specification, section 2.7 Rsil: DWRSIL 10 nm; the kit's rsil model
#                          likewise takes weff = w + 0.01 um)


class WlresError(RuntimeError):
    """A layout that cannot give the figure."""


def _region(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    li = layout.find_layer(*LAYERS[name])
    if li is None:
        raise WlresError(f"layer {name} {LAYERS[name]} not in the layout")
    reg = db.Region(top.begin_shapes_rec(li)).merged()
    if reg.is_empty():
        raise WlresError(f"layer {name} is empty")
    return reg


def _labels(layout: db.Layout, top: db.Cell, text: str) -> list[db.Point]:
    li = layout.find_layer(*LABEL)
    pts = []
    if li is not None:
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text() and sh.text_string.upper() == text.upper():
                p = it.trans() * sh.text_pos
                pts.append(db.Point(p.x, p.y))
            it.next()
    if not pts:
        raise WlresError(f"no label {text} on Metal1")
    return sorted(pts, key=lambda p: p.x)


def cross_section(poly: db.Region, x: float, y0: int, y1: int) -> int:
    """Width in dbu of `poly` on the vertical line at x (between y0 and y1); fails unless the
    cut is one interval."""
    xi = int(round(x))
    cut = (poly & db.Region(db.Box(xi, y0, xi + 1, y1))).merged()
    n = cut.count()
    if n != 1:
        raise WlresError(f"the poly's cross-section at x = {x / 1000:.3f} um is {n} intervals, not one "
                         "(a branch along y: a one-dimensional sum does not hold)")
    return cut.bbox().height()


def segments(poly: db.Region, x0: int, x1: int) -> list[tuple[int, int, int]]:
    """[(xa, xb, width)] in dbu: the poly between x0 and x1 cut where its width changes."""
    box = poly.bbox()
    clip = poly & db.Region(db.Box(x0, box.bottom, x1, box.top))
    xs = {x0, x1}
    for p in clip.each():
        for pt in p.each_point_hull():
            if x0 < pt.x < x1:
                xs.add(pt.x)
    xs = sorted(xs)
    out = []
    for a, b in zip(xs, xs[1:]):
        w = cross_section(clip, (a + b) / 2, box.bottom - 1, box.top + 1)
        if out and out[-1][2] == w and out[-1][1] == a:
            out[-1] = (out[-1][0], b, w)
        else:
            out.append((a, b, w))
    return out


def squares(segs: list[tuple[int, int, int]], dw_nm: float = DW_NM, dbu_nm: float = 1.0) -> float:
    """Number of squares along the segments, each width grown by dw_nm."""
    total = 0.0
    for a, b, w in segs:
        weff = w * dbu_nm + dw_nm
        if b <= a or weff <= 0:
            raise WlresError(f"segment {a}..{b} width {w}: no length or no width")
        total += (b - a) * dbu_nm / weff
    return total


def measure(path: str, top_name: str = "tile2x4", row: int = 0, cells: int | None = 4) -> dict:
    """The row's poly cut into cells: pitch, poly length, squares and contacts a cell, and each
    cell's segments (um). Every cell's figures must agree (the row is one cell repeated)."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:    # klayout raises RuntimeError with the reader's message
        raise WlresError(f"cannot read {path}: {e}") from e
    top = layout.cell(top_name)
    if top is None:
        raise WlresError(f"no cell {top_name} in {path}")
    dbu_nm = layout.dbu * 1000.0
    poly = _region(layout, top, "GatPoly")
    cont = _region(layout, top, "Cont")
    m1 = _region(layout, top, "Metal1")
    pts = _labels(layout, top, f"WLN{row}")
    if cells is not None and len(pts) != cells:
        raise WlresError(f"{len(pts)} WLN{row} labels, expected {cells} cells")
    row_poly = None
    for p in poly.each():
        if all(p.inside(pt) for pt in pts):
            row_poly = db.Region(p)
            break
    if row_poly is None:
        raise WlresError(f"no single poly polygon under every WLN{row} label")
    box = row_poly.bbox()
    n = len(pts)
    if box.width() % n:
        raise WlresError(f"row poly {box.width()} dbu long does not split into {n} equal cells")
    pitch = box.width() // n
    for k, pt in enumerate(pts):
        if not (box.left + k * pitch < pt.x < box.left + (k + 1) * pitch):
            raise WlresError(f"label {k} at x = {pt.x * dbu_nm / 1000:.3f} um is outside cell {k}")
    # contacts on the row's poly, and Metal1 that joins two of them (a strap: not modelled)
    row_cont = cont.interacting(row_poly)
    for m in m1.each():
        if row_cont.interacting(db.Region(m)).count() > 1:
            raise WlresError("a Metal1 shape sits on two or more of the row's contacts: the metal "
                             "shorts part of the poly, which this measure does not model")
    per_cell = []
    for k in range(n):
        x0, x1 = box.left + k * pitch, box.left + (k + 1) * pitch
        segs = segments(row_poly, x0, x1)
        win = db.Region(db.Box(x0, box.bottom, x1, box.top))
        ncont = sum(1 for c in row_cont.each() if c.bbox().center().x >= x0 and c.bbox().center().x < x1)
        per_cell.append({"segments": [((a - x0) * dbu_nm / 1000, (b - x0) * dbu_nm / 1000, w * dbu_nm / 1000)
                                      for a, b, w in segs],
                         "poly_um": sum(b - a for a, b, _ in segs) * dbu_nm / 1000,
                         "squares": squares(segs, DW_NM, dbu_nm),
                         "contacts": ncont,
                         "area_um2": (row_poly & win).area() * (dbu_nm / 1000) ** 2})
    first = per_cell[0]
    for k, c in enumerate(per_cell[1:], 1):
        if abs(c["squares"] - first["squares"]) > 1e-9 or c["contacts"] != first["contacts"]:
            raise WlresError(f"cell {k} differs from cell 0 ({c['squares']:.4f} against "
                             f"{first['squares']:.4f} squares): the row is not one cell repeated")
    return {"pitch_um": pitch * dbu_nm / 1000, "cells": n, "poly_um_cell": first["poly_um"],
            "squares_cell": first["squares"], "contacts_cell": first["contacts"],
            "segments": first["segments"]}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("--top", default="tile2x4")
    ap.add_argument("--row", type=int, default=0)
    ap.add_argument("--cells", type=int, default=4)
    a = ap.parse_args(argv)
    try:
        r = measure(a.gds, a.top, a.row, a.cells)
    except WlresError as e:
        print(f"wlres: {e}", file=sys.stderr)
        return 1
    for a_, b_, w in r["segments"]:
        print(f"segment {a_:.3f}..{b_:.3f} um: {b_ - a_:.3f} um long, {w:.3f} um wide")
    print(f"pitch_um = {r['pitch_um']:.4f}")
    print(f"poly_um_cell = {r['poly_um_cell']:.4f}")
    print(f"squares_cell = {r['squares_cell']:.4f}")
    print(f"contacts_cell = {r['contacts_cell']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
