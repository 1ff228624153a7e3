"""carecomp_sc__buf_4: buffer of two inverting stages, drive strength 4, seven sites (3.36 um).

One diffusion per row shared by both stages, left to right
    S0 | gA | D1 | gA | S | g | X | g | S | g | X | g | S
stage 1 is the two fingers gA around the drain column D1 (the inner node n_inner), between the
source column S0 and the first source column S, which it shares with stage 2's first finger;
stage 2 is the four fingers g whose two drain columns X are joined by a li1 bar in the band
(the output X). The input A has no column of its own: as in inv_2, its poly contact sits in the
poly-contact band over S0, whose contacts are kept out of the band's reach (one licon on the
nfet side at the foot of the diffusion, three on the pfet side at its head), so that the li1
pad of A can span the band from y=1.21 to 1.75 (two met1 track heights). The stage-2 poly bar
has its contact in the band over the shared column S (whose wires stop short of the band), and
a li1 bar in the band joins it to D1; the second stage-1 gate keeps the poly spacing (0.21) to
that contact's poly, which sets the distance D1 | S. The outer columns S0 and the last S have
the 0.04 diffusion enclosure in x (0.06 in y, at the column ends), which keeps both diffusion
ends 0.145 / 0.15 inside the cell edges. Each row is drawn as two rectangles meeting at the
shared column (stage 1's width left of it, stage 2's right), so each stage's width is its own
parameter. Every contact and wire is listed here; rows, rails, wells and implants are the
template's.
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "buf_4"
SITES = 7

# the input pad of A (li1) in the poly-contact band over S0, and the reach of S0's contacts
A_PAD = (0.105, 1.21, 0.435, 1.75)
N_S0_TOP = 0.98          # S0's nfet licons are placed below this y
P_S0_BOT = 1.94          # S0's pfet licons are placed above this y
END_ENC = P.DIFF_ENC_LICON_SIDE   # diffusion past the outer contact columns in x


def draw(lay: kdb.Layout, n1_w: float = 0.74, p1_w: float = 1.12, n2_w: float = 0.74,
         p2_w: float = 1.12, l: float = 0.15) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    w = P.frame(c, SITES)
    P.body_pins(c, w)

    # columns (centres): s0, d1 = n_inner, s = the shared source, then stage 2's X, S, X, S
    s0, d1, s = 0.27, 0.70, 1.365
    x2a, s2b, x2b, s2c = 1.795, 2.225, 2.655, 3.085
    gates1 = (0.41, 0.84)                       # stage-1 gates (left edges)
    gates2 = (1.505, 1.935, 2.365, 2.795)       # stage-2 gates (left edges)
    x0 = round(s0 - P.LICON / 2 - END_ENC, 4)   # diffusion ends: 0.145 and 3.21
    x1 = round(s2c + P.LICON / 2 + END_ENC, 4)

    # diffusions: stage 1 from x0 to the shared column's centre, stage 2 from there to x1
    nd1 = P.diff(c, "n", x0, s, n1_w)
    pd1 = P.diff(c, "p", x0, s, p1_w)
    nd2 = P.diff(c, "n", s, x1, n2_w)
    pd2 = P.diff(c, "p", s, x1, p2_w)
    for g in gates1:
        P.gate(c, g, l, nd1, pd1)
    for g in gates2:
        P.gate(c, g, l, nd2, pd2)

    # input A: poly contact over s0 in the band, poly bar to both stage-1 gates, li1 pad (the pin)
    P.poly_bar(c, s0 - P.LICON / 2 - 0.08, gates1[-1] + l)
    P.poly_contact(c, s0)
    a = P.li_box(c, *A_PAD)

    # contacts: each column over the rows it sits on (the shared column over the narrower);
    # s0 held low on the nfet side and high on the pfet side, clear of A's pad
    def col(x: float, nd: P.Diff, pd: P.Diff) -> tuple:
        return P.licon_column(c, x, nd.y0, nd.y1), P.licon_column(c, x, pd.y0, pd.y1)

    nw_s = nd2 if nd2.y0 >= nd1.y0 else nd1
    pw_s = pd2 if pd2.y1 <= pd1.y1 else pd1
    cols = {s0: (P.licon_column(c, s0, nd1.y0, N_S0_TOP), P.licon_column(c, s0, P_S0_BOT, pd1.y1)),
            d1: col(d1, nd1, pd1), s: col(s, nw_s, pw_s)}
    cols.update({x: col(x, nd2, pd2) for x in (x2a, s2b, x2b, s2c)})
    for x in (s0, s, s2b, s2c):
        n_ys, p_ys = cols[x]
        P.li_col(c, x, 0.0, P.above(n_ys))                # nfet sources to VGND
        P.li_col(c, x, P.below(p_ys), P.ROW_H)            # pfet sources to VPWR
    drain = {x: P.li_col(c, x, P.below(cols[x][0]), P.above(cols[x][1])) for x in (d1, x2a, x2b)}

    # n_inner into stage 2: poly contact over the shared column in the band, poly bar to the
    # four stage-2 gates, li1 bar from the d1 column over the contact (0.08 past it in x)
    P.poly_contact(c, s)
    P.poly_bar(c, s - P.LICON / 2 - 0.08, gates2[-1] + l)
    P.li_box(c, d1 - P.LICON / 2, 1.385, s + P.LICON / 2 + 0.08, 1.555)

    # output X: the two drain columns joined by a li1 bar in the band
    xbar = P.li_box(c, x2a - P.LICON / 2, 1.385, x2b + P.LICON / 2, 1.655)

    P.pin(c, "A", [a])
    P.pin(c, "X", [drain[x2a], drain[x2b], xbar])
    return c
