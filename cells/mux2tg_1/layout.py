"""carecomp_sc__mux2tg_1: two transmission gates, no select inverter, four sites (1.92 um).

One diffusion per row with two fingers and three contact columns c1 | g1 | c2 | g2 | c3, the
gates straight through both rows as in inv_2: g1 is S (the nfet of TG1 and the pfet of TG0),
g2 is SN (the nfet of TG0 and the pfet of TG1). The shared drain column c2 is X in both rows;
the outer columns carry the data inputs crossed between the rows:
    nfet row  A1 | S | X | SN | A0
    pfet row  A0 | S | X | SN | A1
The poly contact of S sits in the poly-contact band over c1 and that of SN over c3 (each with a
poly bar to its gate), so c1 and c3 do not cross the band; their contacts are held clear of the
pads (the nfet ones low, the pfet ones high), and X's column c2 runs straight between the pads.
A1 runs on li1 from the nfet c1 column down to a bar under the nfet row, along it to a column
right of the diffusion (x = XR), up that column and across to the pfet c3 column. A0 cannot cross
X and A1 on li1: it goes on met1 from an mcon on the nfet c3 contact, right to XR, up over the
A1 column and left to an mcon on the pfet c1 column (the one met1 shape inside the cell, clear
of the S and SN pads). The X column's nfet contact and the nfet c3 contact are held above the A1
bar. Every contact and wire is listed here; rows, rails, wells and implants are the template's.
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "mux2tg_1"
SITES = 4

C1, C2, C3 = 0.29, 0.72, 1.15    # contact column centres
G1, G2 = 0.43, 0.86              # gate left edges: S, SN
XR = 1.61                        # centre of A1's li1 column right of the diffusion
S_PAD = (0.105, 1.21, 0.455, 1.75)     # li1 pad of S in the band over c1 (as inv_2's A)
SN_PAD = (0.985, 1.21, 1.335, 1.75)    # li1 pad of SN in the band over c3
A1_BAR = (0.30, 0.47)            # y of A1's li1 bar under the nfet row (0.17 above the VGND strap)
N_LOW_TOP = 0.98                 # nfet c1 contacts below this y (clear of S's pad)
N_C3_SPAN = (0.66, 1.02)         # nfet c3 contacts within this y span (clear of the bar and of SN's pad)
N_C2_BOT = 0.66                  # nfet c2 contacts above this y (clear of the bar)
P_HIGH_BOT = 1.94                # pfet c1 and c3 contacts above this y (clear of the pads)
A1_BRIDGE = (2.285, 2.455)       # y of the li1 bridge from the pfet c3 column to XR
M1_HALF = 0.115                  # met1 half-height around an mcon (0.03 enclosure)
M1_END = 0.06 + P.MCON / 2       # met1 past an mcon centre along the wire (0.06 enclosure)
A0_TOP_Y = 2.37                  # y of A0's upper mcon on the pfet c1 column


def draw(lay: kdb.Layout, nfet_w: float = 0.64, pfet_w: float = 0.96, l: float = 0.15) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    w = P.frame(c, SITES)
    P.body_pins(c, w)

    x0, x1 = round(C1 - P.LICON / 2 - 0.06, 4), round(C3 + P.LICON / 2 + 0.06, 4)
    nd = P.diff(c, "n", x0, x1, nfet_w)
    pd = P.diff(c, "p", x0, x1, pfet_w)
    P.gate(c, G1, l, nd, pd)
    P.gate(c, G2, l, nd, pd)

    # S: poly contact over c1, bar to g1; SN: poly contact over c3, bar from g2
    P.poly_bar(c, C1 - P.LICON / 2 - 0.08, G1 + l)
    P.poly_contact(c, C1)
    s = P.li_box(c, *S_PAD)
    P.poly_bar(c, G2, C3 + P.LICON / 2 + 0.08)
    P.poly_contact(c, C3)
    sn = P.li_box(c, *SN_PAD)

    # diffusion contacts
    n1 = P.licon_column(c, C1, nd.y0, N_LOW_TOP)
    n2 = P.licon_column(c, C2, N_C2_BOT, nd.y1)
    n3 = P.licon_column(c, C3, *N_C3_SPAN)
    p1 = P.licon_column(c, C1, P_HIGH_BOT, pd.y1)
    p2 = P.licon_column(c, C2, pd.y0, pd.y1)
    p3 = P.licon_column(c, C3, P_HIGH_BOT, pd.y1)

    # X: the c2 column from the nfet drain to the pfet drain, straight between the pads
    xx = P.li_col(c, C2, P.below(n2), P.above(p2))

    # A1: nfet c1 down to the bar, the bar to XR, up XR, the bridge to the pfet c3 column
    h = P.LICON / 2
    a1_n = P.li_col(c, C1, A1_BAR[0], P.above(n1))
    a1_bar = P.li_box(c, C1 - h, A1_BAR[0], XR + h, A1_BAR[1])
    a1_r = P.li_col(c, XR, A1_BAR[0], A1_BRIDGE[1])
    a1_br = P.li_box(c, C3 - h, A1_BRIDGE[0], XR + h, A1_BRIDGE[1])
    a1_p = P.li_col(c, C3, P.below(p3), P.above(p3))

    # A0: li1 on the nfet c3 and pfet c1 columns, joined on met1 through two mcons
    a0_n = P.li_col(c, C3, P.below(n3), P.above(n3))
    a0_p = P.li_col(c, C1, P.below(p1), P.above(p1))
    yn = n3[0]
    P.contact(c, "mcon", C3, yn, P.MCON)
    P.contact(c, "mcon", C1, A0_TOP_Y, P.MCON)
    P.rect(c, "met1", C3 - M1_END, yn - M1_HALF, XR + h, yn + M1_HALF)
    P.rect(c, "met1", XR - h, yn - M1_HALF, XR + h, A0_TOP_Y + M1_HALF)
    P.rect(c, "met1", C1 - M1_END, A0_TOP_Y - M1_HALF, XR + h, A0_TOP_Y + M1_HALF)

    P.pin(c, "S", [s])
    P.pin(c, "SN", [sn])
    P.pin(c, "X", [xx])
    P.pin(c, "A1", [a1_bar, a1_n, a1_r, a1_br, a1_p])
    P.pin(c, "A0", [a0_p, a0_n])
    return c
