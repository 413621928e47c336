"""Writes the small GDS layouts that tests/test_spacing.py measures, with known answers.

Each net is a diffusion box (Activ, 1/0) with a contact (Cont, 6/0) and a Metal1 pad (8/0) at its
centre, labelled <CELL>_<NET> on Metal1's label purpose (8/25), as the tile labels its cells.
Sizes are in um; the layouts use a 1 nm database unit.

    python3 tests/cases/spacing_cases.py OUTDIR     writes every case into OUTDIR
"""
import os
import sys

import klayout.db as db


def _box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))


def write(path, nets, gates=(), skip_layers=(), labels=True, straps=()):
    """nets: [(label, (x0, y0, x1, y1))]: a diffusion with a contact, a Metal1 pad and a label.
    gates: GatPoly boxes. straps: Metal1 boxes that join nets. skip_layers: layers not written."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("T")
    draw = {k: v for k, v in {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
                              "Metal1": (8, 0)}.items() if k not in skip_layers}
    for label, (x0, y0, x1, y1) in nets:
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        if "Activ" in draw:
            _box(top, layout, draw["Activ"], x0, y0, x1, y1)
        if "Cont" in draw:
            _box(top, layout, draw["Cont"], cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        if "Metal1" in draw:
            _box(top, layout, draw["Metal1"], cx - 0.13, cy - 0.13, cx + 0.13, cy + 0.13)
        if labels and label:
            top.shapes(layout.layer(8, 25)).insert(
                db.DText(label, db.DTrans(cx, cy)).to_itype(layout.dbu))
    # every layout has gates: one away from the diffusions when the case names none
    for g in gates or [(-2.0, -2.0, -1.87, -1.0)]:
        if "GatPoly" in draw:
            _box(top, layout, draw["GatPoly"], *g)
    for s in straps:
        _box(top, layout, (8, 0), *s)
    layout.write(path)
    return path


def one_cell(name, qn, q, s0, s1):
    return [(f"{name}_QN", qn), (f"{name}_Q", q), (f"{name}_S0", s0), (f"{name}_S1", s1)]


# One cell: QN 1.234 um from S0 and 2.5 from S1; Q 0.5 um from S1 across a diagonal (0.3, 0.4).
KNOWN = one_cell("XA", qn=(0, 0, 0.3, 0.3), s0=(1.534, 0, 1.834, 0.3), s1=(1.534, 2.8, 1.834, 3.1),
                 q=(1.834 + 0.3, 3.1 + 0.4, 1.834 + 0.6, 3.1 + 0.7))


def cases():
    """{file name: (nets, options, known answer or None)}"""
    c = {}
    c["known.gds"] = (KNOWN, {}, (1.234, 0.5))
    # the nearer S node first, then the other: S0 nearer, then S1 nearer (same 0.8 um)
    c["s0_nearer.gds"] = (one_cell("XB", (0, 0, 0.3, 0.3), (0, 4.0, 0.3, 4.3),
                                   (1.1, 0, 1.4, 0.3), (0, 2.0, 0.3, 2.3)), {}, (0.8, 1.7))
    c["s1_nearer.gds"] = (one_cell("XB", (0, 0, 0.3, 0.3), (0, 4.0, 0.3, 4.3),
                                   (0, 2.0, 0.3, 2.3), (1.1, 0, 1.4, 0.3)), {}, (0.8, 1.7))
    # two cells, each first or last: QN's least (0.7) is in XN, Q's least (0.9) in XF
    near = one_cell("XN", (0, 0, 0.3, 0.3), (0, 3, 0.3, 3.3), (1.0, 0, 1.3, 0.3), (0, 1.5, 0.3, 1.8))
    far = one_cell("XF", (10, 0, 10.3, 0.3), (10, 3, 10.3, 3.3), (11.9, 0, 12.2, 0.3),
                   (10, 1.8, 10.3, 2.1))
    c["near_first.gds"] = (near + far, {}, (0.7, 0.9))
    c["near_last.gds"] = (far + near, {}, (0.7, 0.9))
    # one diffusion strip split by a 0.13 um gate: QN left of it, S0 right of it
    strip = [("XG_QN", (0, 0, 0.4, 0.3)), ("XG_S0", (0.53, 0, 0.93, 0.3)),
             ("XG_S1", (0, 3, 0.3, 3.3)), ("XG_Q", (3, 3, 3.3, 3.3))]
    c["gate.gds"] = (strip, {"gates": [(0.4, -0.18, 0.53, 0.48)]}, (0.13, None))
    # inputs that must fail
    c["no_gatpoly.gds"] = (KNOWN, {"skip_layers": ("GatPoly",)}, None)
    c["no_activ.gds"] = (KNOWN, {"skip_layers": ("Activ",)}, None)
    c["no_s1_label.gds"] = ([n for n in KNOWN if not n[0].endswith("_S1")]
                            + [(None, (1.534, 2.8, 1.834, 3.1))], {}, None)
    c["shorted.gds"] = (KNOWN, {"straps": [(0.0, 0.02, 1.7, 0.28)]}, None)
    return c


def main(outdir):
    os.makedirs(outdir, exist_ok=True)
    for name, (nets, opts, _) in cases().items():
        write(os.path.join(outdir, name), nets, **opts)
    with open(os.path.join(outdir, "garbled.gds"), "wb") as f:
        f.write(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
