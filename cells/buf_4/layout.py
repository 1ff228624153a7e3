"""carecomp_sc__buf_4: buffer of two inverting stages, drive strength 4, eight sites (3.84 um).

Left to right: the input A (li1 strip, poly contact in the poly-contact band); stage 1, one
finger per row  S | gate | D  whose drain column is the inner node n_inner; the inner node's
poly contact just right of that column (a li1 pad joins them) with the poly bar to the four
stage-2 gates; stage 2, four fingers per row  S | g | X | g | S | g | X | g | S  whose two
drain columns are joined by a li1 bar in the band (the output X).
Every contact and wire is listed here; rows, rails, wells and implants are the template's.
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "buf_4"
SITES = 8


def draw(lay: kdb.Layout, n1_w: float = 0.65, p1_w: float = 0.98, n2_w: float = 0.65,
         p2_w: float = 0.98, l: float = 0.15) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    w = P.frame(c, SITES)
    P.body_pins(c, w)

    # ---- stage 1: columns s1 (source), d1 (drain = n_inner); gate g1 (left edge)
    s1, d1, g1 = 0.61, 1.04, 0.75
    nd1 = P.diff(c, "n", 0.465, 1.185, n1_w)
    pd1 = P.diff(c, "p", 0.465, 1.185, p1_w)
    P.gate(c, g1, l, nd1, pd1)
    # input A: poly contact, poly bar to g1, li1 strip (the pin)
    P.poly_bar(c, 0.105, g1 + l)
    P.poly_contact(c, 0.27)
    a = P.li_box(c, 0.10, 0.39, 0.355, 2.95)
    # stage-1 contacts and wires
    n_s1 = P.licon_column(c, s1, nd1.y0, nd1.y1)
    n_d1 = P.licon_column(c, d1, nd1.y0, nd1.y1)
    p_s1 = P.licon_column(c, s1, pd1.y0, pd1.y1)
    p_d1 = P.licon_column(c, d1, pd1.y0, pd1.y1)
    P.li_col(c, s1, 0.0, P.above(n_s1))                 # nfet source to VGND
    P.li_col(c, s1, P.below(p_s1), P.ROW_H)             # pfet source to VPWR
    P.li_col(c, d1, P.below(n_d1), P.above(p_d1))       # n_inner: stage-1 drains

    # ---- n_inner into stage 2: poly contact right of d1, li1 pad from d1 over it
    P.poly_contact(c, 1.275)
    P.li_box(c, 0.955, 1.305, 1.36, 1.635)
    P.poly_bar(c, 1.11, 3.16 + l)

    # ---- stage 2: columns (centres) S, X, S, X, S; gates (left edges)
    s2a, x2a, s2b, x2b, s2c = 1.73, 2.16, 2.59, 3.02, 3.45
    gates2 = (1.87, 2.30, 2.73, 3.16)
    nd2 = P.diff(c, "n", 1.585, 3.595, n2_w)
    pd2 = P.diff(c, "p", 1.585, 3.595, p2_w)
    for g in gates2:
        P.gate(c, g, l, nd2, pd2)
    cols_n = {x: P.licon_column(c, x, nd2.y0, nd2.y1) for x in (s2a, x2a, s2b, x2b, s2c)}
    cols_p = {x: P.licon_column(c, x, pd2.y0, pd2.y1) for x in (s2a, x2a, s2b, x2b, s2c)}
    for s in (s2a, s2b, s2c):
        P.li_col(c, s, 0.0, P.above(cols_n[s]))          # nfet sources to VGND
        P.li_col(c, s, P.below(cols_p[s]), P.ROW_H)      # pfet sources to VPWR
    xa = P.li_col(c, x2a, P.below(cols_n[x2a]), P.above(cols_p[x2a]))   # output X, drains
    xb = P.li_col(c, x2b, P.below(cols_n[x2b]), P.above(cols_p[x2b]))
    xbar = P.li_box(c, 2.075, 1.385, 3.105, 1.655)      # joins the two X columns in the band

    P.pin(c, "A", [a])
    P.pin(c, "X", [xa, xb, xbar])
    return c
