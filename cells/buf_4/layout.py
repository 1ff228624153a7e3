"""carecomp_sc__buf_4: buffer of two inverting stages, drive strength 4, seven sites (3.36 um).

Left to right: the input A (a li1 pad around its poly contact in the poly-contact band); then
one diffusion per row shared by both stages,
    D1 | gA | S | g | X | g | S | g | X | g | S
stage 1 is the finger gA between the drain column D1 (the inner node n_inner) and the first
source column S, which it shares with stage 2's first finger; stage 2 is the four fingers g
whose two drain columns X are joined by a li1 bar in the band (the output X). The stage-2
poly bar has its contact in the band over that shared source column (whose wires stop short
of the band), and a li1 bar in the band joins it to D1; the stage-1 gate keeps the poly
spacing to that contact, which sets the distance D1 | S. The n-diffusion is drawn as two
rectangles meeting at the shared source column (stage 1's width left of it, stage 2's right),
so each stage's width is its own parameter.
Every contact and wire is listed here; rows, rails, wells and implants are the template's.
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "buf_4"
SITES = 7

# the input pad of A (li1): the poly contact's column, from y=1.21 to 1.75 (two met1 track heights)
A_PAD = (0.10, 1.21, 0.355, 1.75)


def draw(lay: kdb.Layout, n1_w: float = 0.65, p1_w: float = 0.98, n2_w: float = 0.65,
         p2_w: float = 0.98, l: float = 0.15) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    w = P.frame(c, SITES)
    P.body_pins(c, w)

    # columns (centres): d1 = n_inner, s = the shared source, then stage 2's X, S, X, S
    d1, s = 0.685, 1.35
    x2a, s2b, x2b, s2c = 1.78, 2.21, 2.64, 3.07
    ga = 0.825                                  # stage-1 gate (left edge)
    gates2 = (1.49, 1.92, 2.35, 2.78)           # stage-2 gates (left edges)
    x0, x1 = 0.54, 3.215                        # diffusion ends (0.145 inside the right edge)

    # diffusions: stage 1 from x0 to the shared column's centre, stage 2 from there to x1
    nd1 = P.diff(c, "n", x0, s, n1_w)
    pd1 = P.diff(c, "p", x0, s, p1_w)
    nd2 = P.diff(c, "n", s, x1, n2_w)
    pd2 = P.diff(c, "p", s, x1, p2_w)
    P.gate(c, ga, l, nd1, pd1)
    for g in gates2:
        P.gate(c, g, l, nd2, pd2)

    # input A: poly contact, poly bar to gA, li1 pad (the pin) over the band only, so that little
    # of it runs beside the d1 column (n_inner, which swings against A)
    P.poly_bar(c, 0.105, ga + l)
    P.poly_contact(c, 0.27)
    a = P.li_box(c, *A_PAD)

    # contacts: each column over the rows it sits on (the shared column over the narrower)
    def col(x: float, nd: P.Diff, pd: P.Diff) -> tuple:
        return P.licon_column(c, x, nd.y0, nd.y1), P.licon_column(c, x, pd.y0, pd.y1)

    nw_s = nd2 if nd2.y0 >= nd1.y0 else nd1
    pw_s = pd2 if pd2.y1 <= pd1.y1 else pd1
    cols = {d1: col(d1, nd1, pd1), s: col(s, nw_s, pw_s)}
    cols.update({x: col(x, nd2, pd2) for x in (x2a, s2b, x2b, s2c)})
    for x in (s, s2b, s2c):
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
