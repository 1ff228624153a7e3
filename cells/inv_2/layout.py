"""carecomp_sc__inv_2: static CMOS inverter, drive 2, four sites (1.92 um).

Columns, left to right: the input A (a li1 strip with the poly contact in the poly-contact
band), then one diffusion per row with two fingers  S | gate | D | gate | S :  the sources
go to the rails, the shared drain column is the output Y (it runs through the band).
Every contact and wire is listed here; the rows, rails, wells and implants are the template's
(carecomp/template.yaml, drawn by prims.frame).
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "inv_2"
SITES = 4


def draw(lay: kdb.Layout, nfet_w: float = 0.65, pfet_w: float = 0.98, l: float = 0.15) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    w = P.frame(c, SITES)
    P.body_pins(c, w)

    # diffusions and gates (x): contact columns s1, y, s2 (centres), gates g1, g2 (left edges)
    s1, y, s2 = 0.77, 1.20, 1.63
    g1, g2 = 0.91, 1.34
    nd = P.diff(c, "n", 0.625, 1.775, nfet_w)
    pd = P.diff(c, "p", 0.625, 1.775, pfet_w)
    P.gate(c, g1, l, nd, pd)
    P.gate(c, g2, l, nd, pd)

    # input A: poly contact and its poly bar to both gates, li1 strip (the pin)
    P.poly_bar(c, 0.105, g2 + l)
    P.poly_contact(c, 0.27)
    a = P.li_box(c, 0.10, 0.39, 0.355, 2.95)

    # nfet contacts: sources s1, s2 down to VGND, drain y
    n_s1 = P.licon_column(c, s1, nd.y0, nd.y1)
    n_y = P.licon_column(c, y, nd.y0, nd.y1)
    n_s2 = P.licon_column(c, s2, nd.y0, nd.y1)
    P.li_col(c, s1, 0.0, P.above(n_s1))
    P.li_col(c, s2, 0.0, P.above(n_s2))
    # pfet contacts: sources s1, s2 up to VPWR, drain y
    p_s1 = P.licon_column(c, s1, pd.y0, pd.y1)
    p_y = P.licon_column(c, y, pd.y0, pd.y1)
    p_s2 = P.licon_column(c, s2, pd.y0, pd.y1)
    P.li_col(c, s1, P.below(p_s1), P.ROW_H)
    P.li_col(c, s2, P.below(p_s2), P.ROW_H)
    # output Y: the drain column from the nfet drain to the pfet drain
    yy = P.li_col(c, y, P.below(n_y), P.above(p_y))

    P.pin(c, "A", [a])
    P.pin(c, "Y", [yy])
    return c
