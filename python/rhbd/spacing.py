"""Least distance between QN's (and Q's) drain diffusions and S0's and S1's, in each cell of a GDS.

The specification keeps QN's drains at least 1.5 um from S0's and S1's drains in every cell (the
cell's source paper, "Novel Radiation-Hardened-by-Design (RHBD) 12T Memory Cell for Aerospace
Applications in Nanoscale CMOS Technology", Section III-B: the S0-QN and S1-QN pairs cannot
recover from a shared strike), and by the cell's symmetry Q's likewise.

The layout is flattened and its nets traced with klayout.db's LayoutToNetlist: source/drain
diffusion (Activ not under GatPoly) - Cont - Metal1 - Via1 - Metal2 - Via2 - Metal3 - Via3 -
Metal4, with GatPoly on Cont as well, and the top cell's labels (purpose 25 on each metal) naming
the nets. A cell is the set of labels <CELL>_Q, <CELL>_QN, <CELL>_S0, <CELL>_S1 (X0_0_QN, ...).
A drain diffusion of a net is its share of the source/drain layer; the distance between two nets
is the least distance between any of their diffusion polygons (0 when they touch).

    python3 -m rhbd.spacing build/gds/tile2x4.gds [--top tile2x4] [--cells 8]

prints qn_min_um and q_min_um (with the cell that sets each) and exits non-zero, printing no
figure, when a layer, a cell's label, a net's diffusion or the expected number of cells is
missing, or when two of a cell's four nets are one net.
"""

from __future__ import annotations

import argparse
import math
import re
import sys

import klayout.db as db

# SG13G2 GDS layers (layer, datatype)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
          "Metal4": (50, 0)}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
REQUIRED = ("Activ", "GatPoly", "Cont", "Metal1")
NETS = ("Q", "QN", "S0", "S1")
LABEL_RE = re.compile(r"^(?P<cell>.+)_(?P<net>QN|Q|S0|S1)$", re.IGNORECASE)


class SpacingError(RuntimeError):
    """A layout that cannot give the figure."""


def _point_edge(p: db.Point, e: db.Edge) -> float:
    """Distance in dbu from a point to a segment."""
    ax, ay, bx, by = e.p1.x, e.p1.y, e.p2.x, e.p2.y
    dx, dy = bx - ax, by - ay
    if dx == 0 and dy == 0:
        return math.hypot(p.x - ax, p.y - ay)
    t = max(0.0, min(1.0, ((p.x - ax) * dx + (p.y - ay) * dy) / (dx * dx + dy * dy)))
    return math.hypot(p.x - (ax + t * dx), p.y - (ay + t * dy))


def polygon_distance(a: db.Polygon, b: db.Polygon) -> float:
    """Least distance in dbu between two polygons: 0 when they overlap or touch."""
    if not (db.Region(a) & db.Region(b)).is_empty() or db.Region(a).interacting(db.Region(b)).count():
        return 0.0
    ea, eb = list(a.each_edge()), list(b.each_edge())
    best = math.inf
    for pa in a.each_point_hull():
        for e in eb:
            best = min(best, _point_edge(pa, e))
    for pb in b.each_point_hull():
        for e in ea:
            best = min(best, _point_edge(pb, e))
    return best


def region_distance(a: db.Region, b: db.Region) -> float:
    """Least distance in dbu between any polygon of a and any of b."""
    if a.is_empty() or b.is_empty():
        raise SpacingError("an empty region has no distance")
    best = math.inf
    for pa in a.each_merged():
        for pb in b.each_merged():
            # boxes further apart than the best so far cannot lower it
            ba, bb = pa.bbox(), pb.bbox()
            gap_x = max(0, max(ba.left, bb.left) - min(ba.right, bb.right))
            gap_y = max(0, max(ba.bottom, bb.bottom) - min(ba.top, bb.top))
            if math.hypot(gap_x, gap_y) >= best:
                continue
            best = min(best, polygon_distance(pa, pb))
    return best


def diffusion_by_net(path: str, top: str | None = None):
    """{label text (upper case): Region of that net's drain/source diffusion} and the dbu."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise SpacingError(f"cannot read {path}: {exc}") from exc
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise SpacingError(f"{path} has no cell {top!r}")
    cell.flatten(True)
    for name in REQUIRED:
        idx = layout.find_layer(*LAYERS[name])
        if idx is None or cell.shapes(idx).is_empty():
            raise SpacingError(f"{path}: layer {name} {LAYERS[name]} is missing or empty")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regs = {name: l2n.make_layer(layout.layer(*num), name) for name, num in LAYERS.items()}
    sd = regs["Activ"] - regs["GatPoly"]          # source/drain diffusion
    l2n.register(sd, "sd")
    texts = {name: l2n.make_text_layer(layout.layer(*num), name + "_lbl")
             for name, num in LABELS.items()}
    chain = [sd, regs["Cont"], regs["Metal1"], regs["Via1"], regs["Metal2"], regs["Via2"],
             regs["Metal3"], regs["Via3"], regs["Metal4"]]
    for layer in chain:
        l2n.connect(layer)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(regs["GatPoly"])
    l2n.connect(regs["GatPoly"], regs["Cont"])
    for name, text in texts.items():
        l2n.connect(regs[name], text)
    l2n.extract_netlist()
    found = {}
    for lname, (num, dt) in LABELS.items():
        idx = layout.find_layer(num, dt)
        if idx is None:
            continue
        for shape in cell.shapes(idx).each():
            if not shape.is_text():
                continue
            text = shape.text.string.upper()
            if not LABEL_RE.match(text):
                continue
            net = l2n.probe_net(regs[lname], db.DPoint(shape.text.x * layout.dbu,
                                                        shape.text.y * layout.dbu))
            if net is None:
                raise SpacingError(f"label {text} at ({shape.text.x * layout.dbu:.3f}, "
                                   f"{shape.text.y * layout.dbu:.3f}) is on no {lname} shape")
            if text in found and found[text].cluster_id != net.cluster_id:
                raise SpacingError(f"label {text} names two nets")
            found[text] = net
    regions = {text: l2n.shapes_of_net(net, sd, True) for text, net in found.items()}
    ids = {text: net.cluster_id for text, net in found.items()}
    return regions, ids, layout.dbu


def measure(path: str, top: str | None = None, cells: int | None = None):
    """(qn_min_um, qn_cell, q_min_um, q_cell) over every labelled cell of the layout."""
    regions, ids, dbu = diffusion_by_net(path, top)
    groups = {}
    for text in regions:
        m = LABEL_RE.match(text)
        groups.setdefault(m.group("cell"), {})[m.group("net").upper()] = text
    if not groups:
        raise SpacingError(f"{path}: no labels <cell>_Q, _QN, _S0, _S1")
    if cells is not None and len(groups) != cells:
        raise SpacingError(f"{path}: {len(groups)} labelled cells, {cells} expected")
    qn_best, q_best = (math.inf, None), (math.inf, None)
    for name, nets in sorted(groups.items()):
        missing = [n for n in NETS if n not in nets]
        if missing:
            raise SpacingError(f"cell {name}: no label for {', '.join(missing)}")
        seen = {}
        for n in NETS:
            key = ids[nets[n]]
            if key in seen:
                raise SpacingError(f"cell {name}: {seen[key]} and {n} are one net")
            seen[key] = n
        for n in NETS:
            if regions[nets[n]].is_empty():
                raise SpacingError(f"cell {name}: net {n} has no drain diffusion")
        s = regions[nets["S0"]] + regions[nets["S1"]]
        d_qn = region_distance(regions[nets["QN"]], s) * dbu
        d_q = region_distance(regions[nets["Q"]], s) * dbu
        if d_qn < qn_best[0]:
            qn_best = (d_qn, name)
        if d_q < q_best[0]:
            q_best = (d_q, name)
    return qn_best[0], qn_best[1], q_best[0], q_best[1]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top", default=None, help="top cell (default: the layout's top cell)")
    ap.add_argument("--cells", type=int, default=None, help="number of cells expected")
    args = ap.parse_args(argv)
    try:
        qn, qn_cell, q, q_cell = measure(args.gds, args.top, args.cells)
    except SpacingError as exc:
        print(f"spacing: {exc}; no figure", file=sys.stderr)
        return 1
    print(f"qn_min_um = {qn:.4f}")
    print(f"q_min_um = {q:.4f}")
    print(f"* least QN distance in cell {qn_cell}, least Q distance in cell {q_cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
