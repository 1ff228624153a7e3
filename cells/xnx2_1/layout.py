"""carecomp_sc__xnx2_1: 6-transistor complementary XOR-XNOR, thirteen sites (6.24 um).

Every net is on li1 (the signal pins on li1 alone, the rule table's pin_layer) and poly; no met1
but the rails. Two sections side by side, left to right.

Pass section: one diffusion per row, seven contact columns and six gates, the gates straight
through both rows, grouped by net:
    c1 B | A | c2 D | A | c3 B | A | c4 D | B | c5 A | B | c6 D | B | c7 A
The p row is the two pfet passes (three fingers of gate A passing B to X, three of gate B passing
A to X), the n row the two nfet passes (same gates and columns; their drains are XN). The drain
columns D are X in the p row and XN in the n row; the source columns c1 c3 (B) and c5 c7 (A)
run in li1 from the n row through the poly-contact band to the p row.
 - X: a track over the p row (under the VPWR strap) joins the X columns; the p-row source
   columns end below it. XN: a track under the n row (over the VGND strap) joins the XN columns;
   the n-row source columns end above it (one contact each where the track passes).
 - A and B in the band: a thin li1 strip at the poly-contact height joins c1 to c3 (B) over the
   A gates' poly bar, another c5 to c7 (A) over the B gates' bar. The gates' poly contacts sit in
   the widened gap of c4 (A's right of its third gate, B's left of its fourth), and the two nets
   cross there: A rises from its contact to a lane at the bottom of the p row and runs over B's
   contact and the fourth gate to c5; B drops from its contact to a lane at the top of the n row
   and runs under A's contact and over the third gate to c3. c4's X column starts above the A
   lane and its XN column ends below the B lane.

Restoring section, right of the pass section: the pfet restorer (three fingers, VPWR | gX | XN |
gX | VPWR | gX | XN, p row) over the nfet restorer (three fingers, VGND | gXN | X | gXN | VGND |
gXN | X, n row), same columns. Their gates are split: the pfet gates hang from a poly strip
above the p row, the nfet gates stand on a poly strip under the n row.
 - XN: the XN track under the n row ends on a poly contact of the nfet strip (npc around it)
   and rises in li1 (column XV, in the field between the sections) through the band to a lane at
   the bottom of the p row that takes the pfet restorer's XN columns.
 - X: the X track over the p row ends on two poly contacts of a poly plate (npc around them) in
   the field between the sections, which joins the pfet strip and reaches down into the band;
   a poly contact there (column XJ) takes X on li1 along a lane in the band to the nfet
   restorer's X columns. The plate passes under the XN column XV: X's li1 is in two pieces
   joined through the plate, and X is labelled on the piece of the passes only (the R+C
   extraction keeps the plate in the nfet restorer's path).
 - VPWR columns start above the XN lane, VGND columns end below the X lane.
Rows, rails, wells, implants and the band's npc are the template's.
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "xnx2_1"
SITES = 13

H = P.LICON / 2                  # 0.085
PAD_PX = 0.165                   # poly (and li1 along a lane) past a poly licon's centre: 0.085 + 0.08
POLY_SP = 0.21                   # poly to poly
GAP = 0.71                       # third to fourth gate: two poly contacts 0.21 apart
C1 = 0.27                        # first contact column
TOP = (2.86, 3.03)               # X track over the p row (0.17 below the VPWR strap)
BOT = (0.30, 0.47)               # XN track under the n row (0.17 above the VGND strap)
LO = (1.385, 1.555)              # thin li1 at the poly-contact height (band strips, the X lane)
A_LANE = (1.805, 1.975)          # A from its contact to c5, at the bottom of the p row
B_LANE = (0.965, 1.135)          # B from c3 to its contact, at the top of the n row
XN_LANE = (1.725, 1.895)         # XN to the pfet restorer's drains
P_SRC_TOP = 2.67                 # p-row columns under the X track: diffusion window for licons
N_SRC_BOT = 0.66                 # n-row columns over the XN track: diffusion window for licons
C4_P_BOT = 2.165                 # c4's X contacts above the A lane
C4_N_TOP = 0.775                 # c4's XN contacts below the B lane
VPWR_BOT = 2.085                 # pfet restorer's VPWR contacts above the XN lane
XV_DX = 0.40                     # c7 to the XN column XV (its poly contact 0.19 from the n diffusion)
TOP_LICON_DX = (0.05, 0.39)      # X's plate contacts, from XV
XJ_DX = 0.42                     # XV to the X lane's band contact XJ
R0_DX = 0.875                    # XV to the restorers' first column
PLATE = 0.075                    # the plate's poly 0.075 from the diffusions beside it
STRIP_P = (2.85, 3.08)           # pfet restorer's gate strip (0.075 over the p diffusion)
STRIP_N = (0.23, 0.38)           # nfet restorer's gate strip (0.075 under the n diffusion)
NPC_ENC = 0.10


def _poly_licon(c: kdb.Cell, x: float, y: float) -> None:
    """licon1 on poly with its poly pad (0.08 past it along x, 0.05 along y) and npc."""
    P.contact(c, "licon1", x, y)
    P.rect(c, "poly", x - PAD_PX, y - H - 0.05, x + PAD_PX, y + H + 0.05)


def draw(lay: kdb.Layout, wpp: float = 1.12, wnp: float = 0.74, wpr: float = 0.93,
         wnr: float = 0.74, l: float = 0.15) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    w = P.frame(c, SITES)
    P.body_pins(c, w)
    pitch = round(H + P.GATE_TO_LICON, 4)                 # column centre to gate edge: 0.14
    step = round(2 * pitch + l, 4)                        # column to column across a gate: 0.43
    rows = P.device_rows()
    yc = float(rows["poly_contact_y"])

    # ---- pass section
    c1, c2, c3 = C1, round(C1 + step, 4), round(C1 + 2 * step, 4)
    g3r = round(c3 + pitch + l, 4)
    c4, g4 = round(g3r + GAP / 2, 4), round(g3r + GAP, 4)
    c5 = round(g4 + l + pitch, 4)
    c6, c7 = round(c5 + step, 4), round(c5 + 2 * step, 4)
    gates = [round(x + pitch, 4) for x in (c1, c2, c3)] + [g4] + [round(x + pitch, 4) for x in (c5, c6)]
    la, lb = round(g3r + H, 4), round(g4 - H, 4)          # A's and B's poly contacts
    nd = P.diff(c, "n", c1 - H - P.DIFF_ENC_LICON_SIDE, c7 + H + P.DIFF_ENC_LICON_SIDE, wnp)
    pd = P.diff(c, "p", c1 - H - P.DIFF_ENC_LICON_SIDE, c7 + H + P.DIFF_ENC_LICON_SIDE, wpp)
    for g in gates:
        P.gate(c, g, l, nd, pd)
    P.poly_bar(c, gates[0], la + PAD_PX)                  # A gates and A's contact
    P.poly_bar(c, lb - PAD_PX, gates[5] + l)              # B's contact and B gates
    P.poly_contact(c, la)
    P.poly_contact(c, lb)

    # source columns: c1 full height (no track passes it), c3 c5 c7 held clear of both tracks
    n_ys = P.licon_column(c, c1, nd.y0, nd.y1)
    p_ys = P.licon_column(c, c1, pd.y0, pd.y1)
    src = {c1: P.li_col(c, c1, P.below(n_ys), P.above(p_ys))}
    for cx in (c3, c5, c7):
        n_ys = P.licon_column(c, cx, N_SRC_BOT, nd.y1)
        p_ys = P.licon_column(c, cx, pd.y0, P_SRC_TOP)
        lo, hi = P.below(n_ys), P.above(p_ys)
        assert lo >= BOT[1] + 0.17 - 1e-9 and hi <= TOP[0] - 0.17 + 1e-9, (cx, lo, hi)
        src[cx] = P.li_col(c, cx, lo, hi)
    # drain columns: X up to the X track, XN down to the XN track
    x_li, xn_li = [], []
    for cx in (c2, c4, c6):
        p_ys = P.licon_column(c, cx, C4_P_BOT if cx == c4 else pd.y0, pd.y1)
        n_ys = P.licon_column(c, cx, nd.y0, C4_N_TOP if cx == c4 else nd.y1)
        x_li.append(P.li_col(c, cx, P.below(p_ys), TOP[1]))
        xn_li.append(P.li_col(c, cx, BOT[0], P.above(n_ys)))
        if cx == c4:
            assert P.below(p_ys) >= A_LANE[1] + 0.17 - 1e-9 and P.above(n_ys) <= B_LANE[0] - 0.17 + 1e-9
        else:
            assert P.below(p_ys) >= LO[1] + 0.17 - 1e-9 and P.above(n_ys) <= LO[0] - 0.17 + 1e-9
    b_link = P.li_box(c, c1 - H, LO[0], c3 + H, LO[1])
    a_link = P.li_box(c, c5 - H, LO[0], c7 + H, LO[1])
    a_pad = P.li_box(c, la - H, yc - H - P.LI_ENC_LICON, la + H, A_LANE[1])
    a_lane = P.li_box(c, la - H, A_LANE[0], c5 + H, A_LANE[1])
    b_pad = P.li_box(c, lb - H, B_LANE[0], lb + H, yc + H + P.LI_ENC_LICON)
    b_lane = P.li_box(c, c3 - H, B_LANE[0], lb + H, B_LANE[1])

    # ---- restoring section
    xv = round(c7 + XV_DX, 4)
    xj = round(xv + XJ_DX, 4)
    t1, t2 = (round(xv + d, 4) for d in TOP_LICON_DX)
    r = [round(xv + R0_DX + k * step, 4) for k in range(4)]
    end = H + P.DIFF_ENC_LICON_SIDE
    prd = P.diff(c, "p", r[0] - end, r[3] + end, wpr)
    nrd = P.diff(c, "n", r[0] - end, r[3] + end, wnr)
    rg = [round(r[k] + pitch, 4) for k in range(3)]
    for g in rg:
        P.rect(c, "poly", g, prd.y0 - P.POLY_ENDCAP, g + l, STRIP_P[1])       # pfet: from its strip
        P.rect(c, "poly", g, STRIP_N[0], g + l, nrd.y1 + P.POLY_ENDCAP)       # nfet: from its strip
    ty = round((TOP[0] + TOP[1]) / 2, 4)
    by = round((BOT[0] + BOT[1]) / 2, 4)
    # X: the plate (between the sections' p diffusions), its top contacts, the pfet strip, XJ
    px0, px1 = round(pd.x1 + PLATE, 4), round(prd.x0 - PLATE, 4)
    P.rect(c, "poly", px0, yc - H - 0.05, px1, STRIP_P[1])
    P.rect(c, "poly", px0, STRIP_P[0], rg[2] + l, STRIP_P[1])
    P.rect(c, "poly", px0, yc - H - 0.05, xj + PAD_PX, yc + H + 0.05)
    for tx in (t1, t2):
        _poly_licon(c, tx, ty)
    P.rect(c, "npc", t1 - H - NPC_ENC, ty - H - NPC_ENC, t2 + H + NPC_ENC, ty + H + NPC_ENC)
    _poly_licon(c, xj, yc)
    # XN: the nfet strip and its contact on the XN track
    P.rect(c, "poly", xv - PAD_PX, STRIP_N[0], rg[2] + l, STRIP_N[1])
    _poly_licon(c, xv, by)
    P.rect(c, "npc", xv - H - NPC_ENC, by - H - NPC_ENC, xv + H + NPC_ENC, by + H + NPC_ENC)

    x_top = P.li_box(c, c2 - H, TOP[0], t2 + PAD_PX, TOP[1])
    P.li_box(c, c2 - H, BOT[0], xv + PAD_PX, BOT[1])                      # XN track
    xn_col = P.li_col(c, xv, BOT[0], XN_LANE[1])
    xn_lane = P.li_box(c, xv - H, XN_LANE[0], r[3] + H, XN_LANE[1])
    P.li_box(c, xj - PAD_PX, LO[0], r[3] + H, LO[1])                      # X lane
    for k, rx in enumerate(r):
        if k % 2 == 0:     # VPWR over VGND
            ys = P.licon_column(c, rx, VPWR_BOT, prd.y1)
            assert P.below(ys) >= XN_LANE[1] + 0.17 - 1e-9
            P.li_col(c, rx, P.below(ys), P.ROW_H)
            ys = P.licon_column(c, rx, nrd.y0, nrd.y1)
            assert P.above(ys) <= LO[0] - 0.17 + 1e-9
            P.li_col(c, rx, 0.0, P.above(ys))
        else:              # XN over X
            ys = P.licon_column(c, rx, prd.y0, prd.y1)
            P.li_col(c, rx, XN_LANE[0], P.above(ys))
            ys = P.licon_column(c, rx, nrd.y0, nrd.y1)
            P.li_col(c, rx, P.below(ys), LO[1])
    assert r[3] + end <= w - 0.135 + 1e-9, (r[3], w)

    P.pin(c, "A", [src[c5], src[c7], a_link, a_lane, a_pad])
    P.pin(c, "B", [src[c1], src[c3], b_link, b_lane, b_pad])
    P.pin(c, "X", [x_top] + x_li)                 # the passes' piece (not the X lane past the plate)
    P.pin(c, "XN", xn_li + [xn_col, xn_lane])
    return c
