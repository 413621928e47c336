#!/usr/bin/env python3
"""tile2x4: the drawn core, 2 rows x 4 columns of the RHBD 12T cell on SG13G2, in klayout.db.

Writes build/gds/tile2x4.gds (top cell tile2x4, one cell drawing rhbd12t_drawn placed eight
times). Run with a Python that has the klayout module:  python3 layout/tile2x4.py [out.gds]

The cell (row 0; row 1 is its mirror about the shared bitline contacts at y = H):

  y = H      BL contact (P6) .... VNW rail (M3), shared with the mirrored row .... BLN contact (P5)
             ............................ WLN poly (P5, P6) ............................
             Q link (M1)      ntap (VNW)                        ntap (VNW)   QN link (M1)
             S1 poly (P8 gate) <- S1 contact   S0 contact -> S0 poly (P7 gate)
             VDD line (M1) and VDD rail (M3) over the P row's top
  P row      P8 | P4 | VDD ....... | P1: S1 | VDD | S1 | VDD (axis) | P3: S0 | VDD | S0 | ....... VDD | P2 | P7
                                   (with ROWS = 2, P1's and P3's second strip above the first)
             Q track (M1), QN track (M1), S1 -> N3 gate (M1), S0 -> N1 gate (M1)
  N row      N4 | N1 (long) S1 || S0 (long) N3 | N2
  y = 0      VSS rail (M1 on ptap)

Q's drains (P6, P4, P8) sit at the left end and QN's (P5, P2, P7) at the right end; S0's and S1's
drains (P1, P3, N1, N3) sit in the middle: the VDD diffusion between P4 and P1's first gate (P2 and
P3's) is as long as Q_S_MIN (QN_S_MIN) asks, and the long N1/N3 gates keep the N row's S drains
further off. A folded device (NG fingers, each W / NG wide) runs S-D-S-D-S along x with a 0.38 um
contacted diffusion between two fingers, in ROWS Activ strips stacked along y (0.21 um apart,
Act.b) under the same gates; with an even number of fingers a strip, P1 and P3 end on a VDD source
shared on the cell's axis. Their S drains are joined on Metal2 (a bar to the S link), their
sources by Metal1 strips up to the VDD line, which runs over the P row's top, 0.18 um above the
drain strips' ends (the drains carry fewer contacts than the sources); their gates meet on a poly
bar on the QN (Q) track. Bitlines BL/BLN on Metal2 (vertical), S0/S1/M0/M1 links and the QN drop
on Metal2, VDD rail on Metal3, VSS strap on Metal4.

The n-well: the pMOS bodies are on VNW, the array's n-well, which a bias generator holds below
VDD (forward body bias), so the well has its own ntaps and its own rail. The NWell covers the P
row and the access devices and runs on to y = H, where it merges with the mirrored row's and,
past the cell's ends, with the neighbours': one well for both rows of the tile. Each half has an
ntap, an Activ island of its own between the S poly line and WLN, over the middle of the VDD
diffusion, outside every pSD and clear of every p+ diffusion (the P row's, P6's): with the
sources on VDD and the well below it, an ntap butted to a source (pSD.e-g) would short VNW to VDD
through the silicide, which neither DRC nor LVS sees, so check_taps stops the script if an ntap
lies within 30 nm of pSD or touches a p+ diffusion. A Metal2 strip takes each ntap up to y = H,
where a Via2 meets the VNW rail (Metal3, along the row on y = H, shared by both rows). That rail
crosses the place of the Metal3 bar that joined the two rows' VDD rails in the cell's middle: a
Metal4 strap beside the VSS strap joins them instead. Metal3 thus carries VDD (a rail in each
row) and VNW (one on y = H), Metal4 the VSS and VDD straps across both rows.

What sets the pitch: along the wordline (x), per half, the P row: the Activ margin (0.105 um), P8
(0.81), Act.b to P4 (0.21), P4's Q pad (0.37), the 1.55 um from P4's Q drain to P1's first S1
drain (the specification's 1.5 um and a 50 nm margin), P1's remaining three finger pitches in a
strip (3 x 0.51) and half the shared source (0.19): 4.765 um. Along the bitlines (y): the VSS rail
and ptap, the N row, four Metal1 tracks (S0, S1, QN, Q), the P row (one 0.75 um strip),
the S poly line over the P gates' end caps, the ntap (VNW), WLN and half the bitline contact:
4.925 um (46.9 um2). P1/P3's four 0.75 um fingers (3.0 um) sit in one strip; with four 1.0 um
fingers (4.0 um) the cell was 9.53 x 5.175 um (49.3 um2), and with the eight fingers of an
earlier sizing, two strips made it 9.53 x 6.385 um (60.9 um2).

The sizes below are the schematic's (spice/cell12t.sp). LVS fails when w or l differ, but it
matches a folded device's fingers as one device of total width W and never compares ng, so the
script stops unless its w, l and ng equal the schematic's (check_sizes); the geometry follows
them (x from the lengths and fingers, y from the finger widths; no stacks). Every size and
placement is in nm; the rules used are the kit's ordinary logic rules (Act.a/b/c, Gat.a-d,
Cnt.a-f, M1.a-d, V1.a-c, Mn.a-d, NW.c-e, pSD.c-g), quoted where they set a distance.
"""
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------- device sizes (nm), = cell12t.sp
# W is a device's total width; NG its fingers (the schematic's ng), each W / NG wide
W = {"P1": 3000, "P2": 150, "P3": 3000, "P4": 150, "P5": 450, "P6": 450, "P7": 600,
     "N2": 600, "P8": 600, "N4": 600, "N1": 150, "N3": 150}
NG = {"P1": 4, "P3": 4}
# stripes of a folded device: its fingers in ROWS Activ strips stacked along y (Act.b apart),
# NG / ROWS fingers a strip, the strips' gates one poly line each across all of them
ROWS = {"P1": 1, "P3": 1}
L = {"P1": 130, "P2": 130, "P3": 130, "P4": 130, "P5": 130, "P6": 130, "P7": 130,
     "N2": 130, "P8": 130, "N4": 130, "N1": 2000, "N3": 2000}
# least distance from Q's drains (left half) and from QN's drains (right half) to S0's and S1's
# drains, with a margin over the specification's 1.5 um: the length of the VDD diffusion between
# P4 and P1 (P2 and P3) follows from it
Q_S_MIN = 1550
QN_S_MIN = 1550


def wf(dev):
    """Width of one finger of a device (nm): W / NG, which must come out whole."""
    ng = NG.get(dev, 1)
    assert W[dev] % ng == 0, f"{dev}: {W[dev]} nm in {ng} fingers is no whole nm a finger"
    return W[dev] // ng

# ---------------------------------------------------------------- kit rules used (nm)
ACT_SP = 210      # Act.b
SD_C = 340        # gate to end of a contacted diffusion: 110 (Cnt.f) + 160 (Cnt.a) + 70 (Cnt.c)
SD_IN = 380       # contacted diffusion between two fingers: 110 (Cnt.f) + 160 (Cnt.a) + 110
SD_PAD = 370      # narrow device: 70 strip (Gat.d to the pad) + 300 pad
GEXT = 180        # Gat.c: poly end cap over Activ
CNT = 160         # Cnt.a
CNT_SP = 180      # Cnt.b
M1W = 210         # Metal1 tracks and pads: 160 (M1.a), wide enough to enclose a Via1 (V1.c)
M2W = 200         # Mn.a
BLW = 240         # bitline width
VIA = 190         # V1.a, Vn.a
PAD = 300         # Metal1/poly contact pad: Cont + 2 x 70 (Cnt.d), M1 area >= 0.09 um2 (M1.d)
M2PAD = 380       # isolated Metal2/Metal3 pad: area >= 0.144 um2 (Mn.d)
NW_ENC = 310      # NW.c
PSD_ENC = 300     # pSD.c (180) and pSD over a pMOS gate (300)
TRACK = 390       # Metal1 track pitch: 210 + 180 (M1.b)
ENDV = 150        # Metal1 beyond a contact or via centre: 80 + 50 (M1.c1), 95 + 50 (V1.c1)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0)}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}


def ncont(width):
    """Contacts along a diffusion of this width (Cnt.b pitch 340, Cnt.c enclosure 70)."""
    return max(1, (width - 2 * 70 - CNT) // (CNT + CNT_SP) + 1)


class Cell:
    """Shapes by layer, in nm; mirrored() gives the right half from the left."""

    def __init__(self):
        self.shapes = {k: [] for k in LAYERS}

    def box(self, layer, x0, y0, x1, y1):
        self.shapes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def sq(self, layer, x, y, size_x, size_y=None):
        size_y = size_x if size_y is None else size_y
        self.box(layer, x - size_x // 2, y - size_y // 2, x + size_x // 2, y + size_y // 2)

    def cont(self, x, y):
        self.sq("Cont", x, y, CNT)

    def via(self, n, x, y):
        self.sq({1: "Via1", 2: "Via2", 3: "Via3"}[n], x, y, VIA)

    def mirrored(self, width):
        out = Cell()
        for layer, boxes in self.shapes.items():
            out.shapes[layer] = [(width - x1, y0, width - x0, y1) for x0, y0, x1, y1 in boxes]
        return out

    def add(self, other):
        for layer, boxes in other.shapes.items():
            self.shapes[layer] += boxes


# the left half's devices and their mirror images in the right half (Q <-> QN, S1 <-> S0)
LEFT = {"P8": "P8", "P4": "P4", "P1": "P1", "P6": "P6", "N4": "N4", "N1": "N1"}
RIGHT = {"P8": "P7", "P4": "P2", "P1": "P3", "P6": "P5", "N4": "N2", "N1": "N3"}


def x_plan(spacing, dev):
    """x positions of one half (left-half coordinates) for a given drain spacing, before the
    middle is known; dev names the half's devices (LEFT or RIGHT)."""
    m = ACT_SP // 2   # Activ margin to the cell edge
    L_ = {k: L[v] for k, v in dev.items()}
    g = {"m": m, "dev": dev}
    # P row. P8: M1-node | gate S1 | Q ; P4: Q pad | gate QN | VDD (P1's source) ;
    # P1: VDD | gate QN | S1
    g["p8_g0"] = m + SD_C
    g["p8_g1"] = g["p8_g0"] + L_["P8"]
    g["p8_end"] = g["p8_g1"] + SD_C
    g["x_m1"] = m + 70 + CNT // 2                 # P8's M1-node contact (and N4's)
    g["x_q8"] = g["p8_g1"] + 110 + CNT // 2       # P8's Q contact
    g["p4_a"] = g["p8_end"] + ACT_SP              # P4's Q pad
    g["x_bl"] = g["p4_a"] + PAD // 2              # P4's Q contact, P6 and the bitline above it
    g["p4_g0"] = g["p4_a"] + SD_PAD
    g["p4_g1"] = g["p4_g0"] + L_["P4"]
    # P1's S1 drain starts `spacing` after P4's Q drain ends (at P4's gate)
    g["p1_g1"] = g["p4_g0"] + spacing
    g["p1_g0"] = g["p1_g1"] - L_["P1"]
    # P1's fingers, S-D-S-D-..., one contacted diffusion (SD_IN) between two: the diffusion after
    # finger k is S1 (a drain) for even k and VDD (a source) for odd k
    rows = ROWS.get(dev["P1"], 1)
    assert NG.get(dev["P1"], 1) % rows == 0, f"{dev['P1']}: {NG[dev['P1']]} fingers in {rows} strips"
    ng = NG.get(dev["P1"], 1) // rows                 # fingers along x
    g["p1_f"] = [(g["p1_g0"] + k * (L_["P1"] + SD_IN), g["p1_g1"] + k * (L_["P1"] + SD_IN))
                 for k in range(ng)]
    after = [g1 + 110 + CNT // 2 for _, g1 in g["p1_f"]]
    g["x_sd"] = after[0::2]                         # P1's S1 contact columns
    g["x_src"] = after[1::2]                        # P1's VDD contact columns past its first gate
    if ng % 2:
        # the last diffusion is a drain: it ends at the middle, clear of the mirrored half's
        g["p_end"] = g["p1_f"][-1][1] + SD_C
        g["p_mid"] = g["p_end"] + m
    else:
        # the last diffusion is VDD: shared with the mirrored half's, its contact column on the axis
        g["p_end"] = g["p_mid"] = after[-1]
    # N row. N4: M1-node | gate QN | VSS (shared with N1) ; N1: VSS | gate S0 (long) | S1 pad
    g["n4_g0"] = m + SD_C
    g["n4_g1"] = g["n4_g0"] + L_["N4"]
    g["x_vss"] = g["n4_g1"] + 110 + CNT // 2
    g["n1_g0"] = g["n4_g1"] + SD_C + 70           # narrow N1: 140 from the VSS contact (Gat.d)
    g["n1_g1"] = g["n1_g0"] + L_["N1"]
    g["n_end"] = g["n1_g1"] + SD_PAD
    return g


def y_plan():
    y = {}
    y["rail"] = 150                                # VSS rail centre; rail 0..300
    y["n_b"] = 700                                 # N row bottom (ptap pSD at 330; pSD to nMOS gate 300)
    y["n_c"] = y["n_b"] + 150                      # N row contact row
    y["n1"] = y["n_b"] + PAD // 2                  # N1/N3 strip centre
    y["n_t"] = y["n_b"] + max(W["N4"], W["N2"], PAD)
    y["a"] = max(y["n_t"], y["n_c"] + 150 + 180 + M1W // 2)   # S0 -> N1 gate line
    y["b"] = y["a"] + TRACK                        # S1 -> N3 gate line
    y["qn"] = y["b"] + TRACK                       # QN track
    y["q"] = y["qn"] + TRACK                       # Q track
    y["p_b"] = y["q"] + M1W // 2 + 180 + ENDV - 150  # P row bottom: its Metal1 180 over the Q track
    y["c0"] = y["p_b"] + 150                       # P row bottom contact row
    # P1's (P3's) strips, Act.b apart; the P row's top is the upper strip's
    rows = max(ROWS.get("P1", 1), ROWS.get("P3", 1))
    assert ROWS.get("P1", 1) == ROWS.get("P3", 1) and wf("P1") == wf("P3"), "P1 and P3 drawn alike"
    y["strips"] = [(y["p_b"] + k * (wf("P1") + ACT_SP), y["p_b"] + k * (wf("P1") + ACT_SP) + wf("P1"))
                   for k in range(rows)]
    y["p_t"] = max(y["strips"][-1][1], y["p_b"] + max(wf("P8"), wf("P7"), PAD))
    # VDD line (M1) and rail (M3): over the P row's top, 180 (M1.b) above the drain strips' ends
    y["v"] = y["p_t"] - 70
    y["ps"] = y["p_t"] + GEXT + 180 + PAD // 2 + 20   # S0/S1 poly line to the P7/P8 gates
    y["nt_b"] = y["ps"] + 65 + 70                  # ntap (350 x 350: Act area >= 0.122 um2)
    y["nt_t"] = y["nt_b"] + 350
    y["w"] = y["nt_t"] + 70 + 65                   # WLN poly centre
    y["h"] = y["w"] + 270                          # the axis: bitline contacts
    return y


def draw_half(g, y, c):
    """One half in left-half coordinates: Q side (or, mirrored, QN side), middle at c."""
    half = Cell()
    W_ = {k: wf(v) for k, v in g["dev"].items()}    # finger widths
    m, h = g["m"], y["h"]
    # P row's end: at the axis when P1 ends on a source (shared with the mirrored P3's)
    shared = NG.get(g["dev"]["P1"], 1) % 2 == 0
    p_end = c if shared else g["p_end"]
    x_src = g["x_src"][:-1] + [c] if shared else g["x_src"]
    x_s = c - m - 150                              # the S link: S1 pad of the N row, P1's drain
    shift_n = c - m - g["n_end"]                   # N row stretched to the middle (VSS region)
    n1_g0, n1_g1 = g["n1_g0"] + shift_n, g["n1_g1"] + shift_n
    # ------------------------------------------------------------ N row
    half.box("Activ", m, y["n_b"], g["n4_g1"] + SD_C, y["n_b"] + W_["N4"])
    half.box("Activ", g["n4_g1"] + SD_C, y["n1"] - W_["N1"] // 2, n1_g1 + 70, y["n1"] + W_["N1"] // 2)
    half.box("Activ", n1_g1 + 70, y["n_b"], c - m, y["n_b"] + PAD)
    half.box("GatPoly", n1_g0, y["n1"] - W_["N1"] // 2 - GEXT, n1_g1, y["n1"] + W_["N1"] // 2 + GEXT)
    for x in (g["x_m1"], g["x_vss"], x_s):
        half.cont(x, y["n_c"])
    half.box("Metal1", g["x_vss"] - M1W // 2, y["rail"], g["x_vss"] + M1W // 2, y["n_c"] + ENDV)
    half.sq("Metal1", g["x_m1"], y["n_c"], PAD)
    half.via(1, g["x_m1"], y["n_c"])
    half.sq("Metal1", x_s, y["n_c"], PAD)
    half.via(1, x_s, y["n_c"])
    # ------------------------------------------------------------ P row
    yp, yc0 = y["p_b"], y["c0"]
    half.box("Activ", m, yp, g["p8_end"], yp + W_["P8"])                          # P8
    half.box("Activ", g["p4_a"], yp, g["p4_a"] + PAD, yp + PAD)                  # P4's Q pad
    half.box("Activ", g["p4_a"] + PAD, yp, g["p4_g1"] + 70, yp + W_["P4"])        # P4's strip
    half.box("Activ", g["p4_g1"] + 70, yp, p_end, yp + W_["P1"])             # VDD + P1's fingers
    for y0, y1 in y["strips"][1:]:                                              # P1's upper strips
        half.box("Activ", g["p1_g0"] - SD_C, y0, p_end, y1)
    # contact rows of P1's strips
    cys = [y0 + 150 + 340 * k for y0, _ in y["strips"] for k in range(ncont(W_["P1"]))]
    half.box("GatPoly", g["p8_g0"], yp - GEXT, g["p8_g1"], y["ps"] + 65)         # P8 gate (S1)
    half.box("GatPoly", g["p8_g0"], y["ps"] - 65, x_s, y["ps"] + 65)             # S1 poly line
    half.sq("GatPoly", x_s, y["ps"], PAD)
    half.cont(x_s, y["ps"])
    half.sq("Metal1", x_s, y["ps"], PAD)
    half.via(1, x_s, y["ps"])
    n8 = ncont(W_["P8"])
    for k in range(n8):
        half.cont(g["x_m1"], yc0 + 340 * k)
        half.cont(g["x_q8"], yc0 + 340 * k)
    half.cont(g["x_bl"], yc0)
    top8 = yc0 + 340 * (n8 - 1)
    half.box("Metal1", g["x_m1"] - PAD // 2, yc0 - ENDV, g["x_m1"] + PAD // 2, top8 + ENDV)
    half.box("Metal1", g["x_q8"] - M1W // 2, yc0 - ENDV, g["x_q8"] + M1W // 2, top8 + ENDV)
    half.via(1, g["x_m1"], yc0)
    half.box("Metal1", g["x_q8"] - M1W // 2, yc0 - ENDV, g["x_bl"] + M1W // 2, yc0 + 105)  # Q bar
    # VDD: two contact columns in the VDD diffusion and one in each of P1's sources past its first
    # gate (the last on the axis when P1 ends on a source), strips up to the VDD line over them
    x_vdd = [g["p4_g1"] + 140 + CNT // 2, g["p1_g0"] - 110 - CNT // 2]
    for x in x_vdd + x_src:
        # the first VDD column lies before the upper strips begin
        for cy in (cys if x != x_vdd[0] else cys[:ncont(W_["P1"])]):
            half.cont(x, cy)
        half.box("Metal1", x - M1W // 2, yc0 - ENDV, x + M1W // 2, y["v"])
    x_vend = max(x_vdd + x_src)
    half.box("Metal1", x_vdd[0] - M1W // 2, y["v"] - M1W // 2, x_vend + M1W // 2, y["v"] + M1W // 2)
    # P1's S1 drains: contact columns whose strips end 180 (M1.b) under the VDD line (at least one
    # contact fewer than the sources), a Via1 each, and a Metal2 bar to the S link
    dys = [cy for cy in cys if cy + ENDV + 180 <= y["v"] - M1W // 2]
    assert dys and dys[0] == yc0, "no room for the S1 drain contacts under the VDD line"
    top1 = dys[-1]
    sw = M1W if len(dys) > 1 else PAD              # a lone contact's Metal1: M1.d
    for x in g["x_sd"]:
        for cy in dys:
            half.cont(x, cy)
        half.box("Metal1", x - sw // 2, yc0 - ENDV, x + sw // 2, top1 + ENDV)
        half.via(1, x, yc0)
    half.box("Metal2", min(g["x_sd"]) - 145, yc0 - 145, max(g["x_sd"] + [x_s]) + 145, yc0 + 145)
    # M1-node link (N4's drain to P8's source) and S link (N1's pad to the S poly), Metal2
    half.box("Metal2", g["x_m1"] - M2W // 2, y["n_c"] - 145, g["x_m1"] + M2W // 2, yc0 + 145)
    half.box("Metal2", x_s - M2W // 2, y["n_c"] - 145, x_s + M2W // 2, y["ps"] + 145)
    # the VDD stack from the VDD line to the Metal3 rail, over the middle of the VDD diffusion
    x_nt = (x_vdd[0] + x_vdd[1]) // 2
    half.via(1, x_nt, y["v"])
    half.sq("Metal2", x_nt, y["v"], M2PAD)
    half.via(2, x_nt, y["v"])
    # ntap on VNW, above the stack: its own Activ island between the S poly line and WLN, 0.665 um
    # above the P row's VDD strips, 0.61 um beside P6's diffusion, outside every pSD (pSD.d1
    # 0.03; the pSD grown from P6 ends 0.31 um before it), so that no p+ diffusion touches it: an
    # ntap butted to a VDD source (pSD.e-g) would short VNW to VDD through the silicide. Its
    # Metal1 is a pad on its contact alone, 0.655 um clear of the VDD line; a Via1 and a Metal2
    # strip up to y = h (joined there with the mirrored row's), where a Via2 meets the VNW rail
    y_nt = (y["nt_b"] + y["nt_t"]) // 2
    half.box("Activ", x_nt - 175, y["nt_b"], x_nt + 175, y["nt_t"])
    half.cont(x_nt, y_nt)
    half.sq("Metal1", x_nt, y_nt, PAD)
    half.via(1, x_nt, y_nt)
    half.box("Metal2", x_nt - BLW // 2, y_nt - 145, x_nt + BLW // 2, h)   # 0.24 wide: M2.d alone
    half.via(2, x_nt, h)
    half.x_nt = x_nt
    # ------------------------------------------------------------ access device P6 and BL
    x_bl = g["x_bl"]
    half.box("Activ", x_bl - W_["P6"] // 2, h - 675, x_bl + W_["P6"] // 2, h + 150)
    half.cont(x_bl, h)
    half.cont(x_bl, h - 525)
    half.sq("Metal1", x_bl, h, PAD)
    half.via(1, x_bl, h)
    half.box("Metal2", x_bl - BLW // 2, 0, x_bl + BLW // 2, 2 * h)     # bitline, both rows
    # Q link: P6's drain down to P4's Q pad (on the right half: QN's)
    half.box("Metal1", x_bl - M1W // 2, yc0 - ENDV, x_bl + M1W // 2, h - 525 + ENDV)
    # pMOS diffusions, for pSD
    half.pact = [(g["m"], yp, p_end, yp + max(W_["P8"], W_["P4"], W_["P1"], PAD))] + \
        [(g["p1_g0"] - SD_C, y0, p_end, y1) for y0, y1 in y["strips"][1:]] + [
                 (x_bl - W_["P6"] // 2, h - 675, x_bl + W_["P6"] // 2, h + 150)]
    half.n1 = (n1_g0, n1_g1)
    return half


def draw_cell():
    """The row-0 cell: returns (Cell, width, height)."""
    gl, gr = x_plan(Q_S_MIN, LEFT), x_plan(QN_S_MIN, RIGHT)
    y = y_plan()
    h = y["h"]
    m = gl["m"]
    c = max(gl["p_mid"], gr["p_mid"], gl["n_end"] + m, gr["n_end"] + m)
    width = 2 * c
    xr = lambda x: width - x     # noqa: E731  (right half: mirror of a left-half x)
    left = draw_half(gl, y, c)
    right = draw_half(gr, y, c)
    cell = Cell()
    cell.add(left)
    cell.add(right.mirrored(width))
    extra = Cell()
    x_s1 = c - m - 150
    x_s0 = xr(x_s1)
    yqn, yq, ya, yb, yc0 = y["qn"], y["q"], y["a"], y["b"], y["c0"]
    # N4 (QN) and N2 (Q) gates: N4's straight up to its pad on the QN track; N2's up to the QN
    # track's height, then in, then up to its pad on the Q track (clear of P7's gate above)
    x_n4g = (gl["n4_g0"] + gl["n4_g1"]) // 2
    extra.box("GatPoly", gl["n4_g0"], y["n_b"] - GEXT, gl["n4_g1"], yqn)
    x_n2g = xr((gr["n4_g0"] + gr["n4_g1"]) // 2)
    x_n2j = x_n2g - 490
    extra.box("GatPoly", xr(gr["n4_g1"]), y["n_b"] - GEXT, xr(gr["n4_g0"]), yqn + 65)
    extra.box("GatPoly", x_n2j, yqn - 65, xr(gr["n4_g0"]), yqn + 65)
    extra.box("GatPoly", x_n2j - PAD // 2, yqn - 65, x_n2j + PAD // 2, yq)
    # P4/P1 gates (QN) from the QN track up; P2/P3 gates (Q) from the Q track up
    x_p4g, x_p1g = (gl["p4_g0"] + gl["p4_g1"]) // 2, (gl["p1_g0"] + gl["p1_g1"]) // 2
    x_p2g, x_p3g = xr((gr["p4_g0"] + gr["p4_g1"]) // 2), xr((gr["p1_g0"] + gr["p1_g1"]) // 2)
    top4 = y["p_b"] + max(wf("P4"), wf("P2")) + GEXT
    top1 = y["strips"][-1][1] + GEXT
    extra.box("GatPoly", gl["p4_g0"], yqn, gl["p4_g1"], top4)
    extra.box("GatPoly", xr(gr["p4_g1"]), yq, xr(gr["p4_g0"]), top4)
    # P1's (P3's) fingers down to a poly bar on the QN (Q) track, its contact at the first finger
    for g0, g1 in gl["p1_f"]:
        extra.box("GatPoly", g0, yqn - 65, g1, top1)
    extra.box("GatPoly", gl["p1_f"][0][0], yqn - 65, gl["p1_f"][-1][1], yqn + 65)
    for g0, g1 in gr["p1_f"]:
        extra.box("GatPoly", xr(g1), yq - 65, xr(g0), top1)
    extra.box("GatPoly", xr(gr["p1_f"][-1][1]), yq - 65, xr(gr["p1_f"][0][0]), yq + 65)
    for x, yy in ((x_n4g, yqn), (x_p4g, yqn), (x_p1g, yqn), (x_n2j, yq), (x_p2g, yq), (x_p3g, yq)):
        extra.sq("GatPoly", x, yy, PAD)
        extra.cont(x, yy)
    # QN track: N4, P4, P1 gates and the QN drop (Metal2 from P7's QN contact, right end)
    x_qnd = xr(gr["x_q8"])
    extra.box("Metal1", x_n4g - 150, yqn - M1W // 2, x_qnd + 150, yqn + M1W // 2)
    extra.via(1, x_qnd, yqn)
    extra.via(1, x_qnd, yc0)
    extra.box("Metal2", x_qnd - M2W // 2, yqn - 145, x_qnd + M2W // 2, yc0 + 145)
    # Q track: the Q drop (Metal1, left) and the P3, P2, N2 gates
    x_bl = gl["x_bl"]
    extra.box("Metal1", x_bl - M1W // 2, yq - M1W // 2, x_n2j + 150, yq + M1W // 2)
    extra.box("Metal1", x_bl - M1W // 2, yq, x_bl + M1W // 2, yc0)
    # N1's gate (S0) pad on the S0 line at ya; N3's gate (S1) pad on the S1 line at yb
    n1_g1 = left.n1[1]
    n3_g1 = xr(right.n1[1])
    x_n1p, x_n3p = n1_g1 - PAD // 2, n3_g1 + PAD // 2
    extra.box("GatPoly", n1_g1 - PAD, y["n1"], n1_g1, ya)
    extra.box("GatPoly", n3_g1, y["n1"], n3_g1 + PAD, yb)
    for x, yy in ((x_n1p, ya), (x_n3p, yb)):
        extra.sq("GatPoly", x, yy, PAD)
        extra.cont(x, yy)
    extra.box("Metal1", x_n1p - 150, ya - M1W // 2, x_s0 + 150, ya + M1W // 2)   # S0 line
    extra.via(1, x_s0, ya)
    extra.box("Metal1", x_s1 - 150, yb - M1W // 2, x_n3p + 150, yb + M1W // 2)   # S1 line
    extra.via(1, x_s1, yb)
    # WLN: poly across the row, contact pad in the middle
    yw = y["w"]
    extra.box("GatPoly", 0, yw - 65, width, yw + 65)
    extra.sq("GatPoly", c, yw, PAD)
    extra.cont(c, yw)
    extra.sq("Metal1", c, yw, PAD)
    # VSS: ptap under the Metal1 rail, contacts every 520 nm
    extra.box("Activ", 0, 0, width, 300)
    extra.box("pSD", -30, -30, width + 30, 330)     # pSD.c1
    extra.box("Metal1", 0, 0, width, 300)
    for k in range(width // 520):
        extra.cont(260 + 520 * k, y["rail"])
    # VDD rail (Metal3) over the VDD lines. VNW rail (Metal3) on y = h, shared with the mirrored
    # row, over both rows' ntap stacks: it runs along the row as the VDD rail does, so that the
    # well bias reaches every cell's ntaps on metal, not through the well. 0.3 um wide (the well
    # draws junction currents only; narrower than the 0.4 um rails, less coupling to the bitlines
    # under it), 1.14 um from the VDD rails (Mn.b 0.21). It crosses the middle, where a
    # Metal3 bar once joined the two rows' VDD rails: a Metal4 strap joins them instead, a Via3 on
    # each rail, halfway between the VNW stack and the VSS strap (Metal4 has only the VSS strap
    # besides, 0.84 um away)
    yv = y["v"]
    x_nt = left.x_nt
    x_vdd4 = (x_nt + c) // 2
    extra.box("Metal3", 0, yv - 200, width, yv + 200)
    extra.box("Metal3", 0, h - 150, width, h + 150)
    extra.via(3, x_vdd4, yv)
    extra.box("Metal4", x_vdd4 - 200, yv - 200, x_vdd4 + 200, 2 * h - yv + 200)
    # VSS strap (Metal4) from this row's rail to the mirrored row's, in the middle
    extra.via(1, c, y["rail"])
    extra.sq("Metal2", c, y["rail"], M2PAD)
    extra.via(2, c, y["rail"])
    extra.sq("Metal3", c, y["rail"], M2PAD)
    extra.via(3, c, y["rail"])
    extra.box("Metal4", c - 200, 0, c + 200, 2 * h)
    # NWell over the P row and the access devices (merges with the mirrored row's)
    extra.box("NWell", -(m + NW_ENC), y["p_b"] - NW_ENC, width + m + NW_ENC, h)
    cell.add(extra)
    # pSD: every pMOS diffusion grown by 300 (pSD.c, and over the gates), small gaps closed
    pact = left.pact + [(width - x1, y0, width - x0, y1) for x0, y0, x1, y1 in right.pact]
    reg = db.Region()
    for b in pact:
        reg.insert(db.Box(*b))
    cell.psd = reg.sized(PSD_ENC).merged().sized(160).sized(-160)
    # labels of the inner nets, on the Metal1 that carries them
    cell.inner = {"Q": ("Metal1", (x_bl + x_p4g) // 2, yq),
                  "QN": ("Metal1", (x_p4g + x_p1g) // 2, yqn),
                  "S0": ("Metal1", (x_n1p + x_s1) // 2, ya),
                  "S1": ("Metal1", (x_s0 + x_n3p) // 2, yb)}
    cell.ports = {"BL": ("Metal2", x_bl, h // 2), "BLN": ("Metal2", xr(x_bl), h // 2),
                  "WLN": ("Metal1", c, yw), "VDD": ("Metal3", c // 2, yv),
                  "VSS": ("Metal1", c // 2, y["rail"]),
                  # on the VNW rail, between the ntap stack's Via2 and the VDD strap's crossing
                  "VNW": ("Metal3", (x_nt + x_vdd4) // 2, h)}
    return cell, width, h


SCHEMATIC = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice", "cell12t.sp")


def schematic_sizes(path=SCHEMATIC):
    """{device: (w nm, l nm, ng)} of the cell's schematic; LVS merges fingers and so never
    compares ng, hence this check."""
    def nm(v):
        assert v.endswith("u"), f"{path}: size {v} not in um"
        return round(float(v[:-1]) * 1000)
    sizes = {}
    with open(path) as f:
        for line in f:
            tok = line.split()
            if tok and tok[0][0] in "Xx" and tok[0][1:] in W:
                kv = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
                sizes[tok[0][1:]] = (nm(kv["w"]), nm(kv["l"]), int(kv.get("ng", 1)))
    return sizes


def check_sizes(path=SCHEMATIC):
    """Fails unless every device's w, l and ng here equal the schematic's."""
    sch = schematic_sizes(path)
    here = {d: (W[d], L[d], NG.get(d, 1)) for d in W}
    wrong = [f"{d}: drawn {here[d]}, schematic {sch.get(d)}" for d in here if sch.get(d) != here[d]]
    if wrong or set(sch) != set(here):
        raise SystemExit("tile2x4: sizes (w nm, l nm, ng) differ from the schematic's: "
                         + "; ".join(wrong or [f"devices {sorted(set(sch) ^ set(here))}"]))


def check_taps(ly, top, cells=8):
    """Fails unless the tile has two ntaps a cell (n+ Activ: Activ outside pSD, inside NWell),
    each an island that touches no p+ diffusion and lies 30 nm or more from pSD (pSD.d1). The well
    is on VNW and the pMOS sources on VDD: a butted tie would short the two through the silicide,
    and neither DRC (butted ties are legal) nor LVS (no silicide in the extraction) would say so."""
    def region(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()
    act, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    ntap = (act - psd).inside(nwell)
    errors = []
    if ntap.count() != 2 * cells:
        errors.append(f"{ntap.count()} ntaps, not {2 * cells}")
    if not ntap.interacting(psd.sized(30)).is_empty():
        errors.append("an ntap within 30 nm of pSD (pSD.d1), or butted to a p+ diffusion")
    if not ntap.interacting(act & psd).is_empty():
        errors.append("an ntap touches a p+ diffusion")
    if errors:
        raise SystemExit("tile2x4: " + "; ".join(errors))


def build(path):
    check_sizes()
    cell, width, h = draw_cell()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tile2x4")
    sub = ly.create_cell("rhbd12t_drawn")
    for name, (num, dt) in LAYERS.items():
        li = ly.layer(num, dt)
        reg = db.Region()
        for x0, y0, x1, y1 in cell.shapes[name]:
            reg.insert(db.Box(x0, y0, x1, y1))
        if name == "pSD":
            reg = reg + cell.psd
        sub.shapes(li).insert(reg.merged())
    for row in range(2):
        for col in range(4):
            # row 1 is row 0 mirrored about y = h (the shared bitline contacts)
            t = db.Trans(db.Trans.R0, col * width, 0) if row == 0 else \
                db.Trans(db.Trans.M0, col * width, 2 * h)
            top.insert(db.CellInstArray(sub.cell_index(), t))
            for net, (layer, x, y) in cell.inner.items():
                p = t * db.Point(x, y)
                top.shapes(ly.layer(*LABEL[layer])).insert(db.Text(f"X{row}_{col}_{net}", p.x, p.y))
    for col in range(4):
        # BL, BLN and the VNW rail (on y = h: one label serves both rows)
        for port in ("BL", "BLN", "VNW"):
            layer, x, y = cell.ports[port]
            top.shapes(ly.layer(*LABEL[layer])).insert(
                db.Text(port if port == "VNW" else f"{port}{col}", col * width + x, y))
    for row in range(2):
        for col in range(4):
            t = db.Trans(db.Trans.R0, col * width, 0) if row == 0 else \
                db.Trans(db.Trans.M0, col * width, 2 * h)
            for port in ("WLN", "VDD", "VSS"):
                layer, x, y = cell.ports[port]
                p = t * db.Point(x, y)
                text = f"WLN{row}" if port == "WLN" else port
                top.shapes(ly.layer(*LABEL[layer])).insert(db.Text(text, p.x, p.y))
    check_taps(ly, top)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    ly.write(path)
    # the n-well (VNW) as drawn, merged over the tile: its junction to the substrate follows it
    well = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["NWell"]))).merged()
    print(f"tile2x4: cell pitch {width / 1000:.3f} um x {h / 1000:.3f} um "
          f"({width * h / 1e6:.2f} um2), tile {4 * width / 1000:.3f} um x {2 * h / 1000:.3f} um; "
          f"n-well {well.area() / 1e6:.2f} um2, perimeter {well.perimeter() / 1000:.2f} um "
          f"({well.count()} region); wrote {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tile2x4.gds")
