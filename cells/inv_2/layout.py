"""carecomp_sc__inv_2: static CMOS inverter, drive 2, three sites (1.44 um).

One diffusion per row with two fingers  S | gate | D | gate | S :  the sources go to the
rails, the shared drain column is the output Y (it runs through the poly-contact band).
The input A has no column of its own: its poly contact sits in the band over the left source
column, whose contacts are kept out of the band's reach (one licon on the nfet side at the
foot of the diffusion, three on the pfet side at its head) so that the li1 pad of A can span
the band from y=1.21 to 1.75 (two met1 track heights, 1.295 and 1.665) with li1 spacing to
both source wires. Every contact and wire is listed here; the rows, rails, wells and
implants are the template's (carecomp/template.yaml, drawn by prims.frame).
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "inv_2"
SITES = 3

# the input pad of A (li1) in the poly-contact band, and the reach of the left source contacts
A_PAD = (0.105, 1.21, 0.455, 1.75)
N_S1_TOP = 0.98          # the left nfet source's licons are placed below this y
P_S1_BOT = 1.94          # the left pfet source's licons are placed above this y


def draw(lay: kdb.Layout, nfet_w: float = 0.74, pfet_w: float = 1.12, l: float = 0.15) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    w = P.frame(c, SITES)
    P.body_pins(c, w)

    # diffusions and gates (x): contact columns s1, y, s2 (centres), gates g1, g2 (left edges)
    s1, y, s2 = 0.29, 0.72, 1.15
    g1, g2 = 0.43, 0.86
    nd = P.diff(c, "n", 0.145, 1.295, nfet_w)
    pd = P.diff(c, "p", 0.145, 1.295, pfet_w)
    P.gate(c, g1, l, nd, pd)
    P.gate(c, g2, l, nd, pd)

    # input A: poly contact over the s1 column in the band, poly bar to both gates, li1 pad (the pin)
    P.poly_bar(c, 0.125, g2 + l)
    P.poly_contact(c, s1)
    a = P.li_box(c, *A_PAD)

    # nfet contacts: sources s1 (held low, clear of A's pad), s2 down to VGND, drain y
    n_s1 = P.licon_column(c, s1, nd.y0, N_S1_TOP)
    n_y = P.licon_column(c, y, nd.y0, nd.y1)
    n_s2 = P.licon_column(c, s2, nd.y0, nd.y1)
    P.li_col(c, s1, 0.0, P.above(n_s1))
    P.li_col(c, s2, 0.0, P.above(n_s2))
    # pfet contacts: sources s1 (held high, clear of A's pad), s2 up to VPWR, drain y
    p_s1 = P.licon_column(c, s1, P_S1_BOT, pd.y1)
    p_y = P.licon_column(c, y, pd.y0, pd.y1)
    p_s2 = P.licon_column(c, s2, pd.y0, pd.y1)
    P.li_col(c, s1, P.below(p_s1), P.ROW_H)
    P.li_col(c, s2, P.below(p_s2), P.ROW_H)
    # output Y: the drain column from the nfet drain to the pfet drain
    yy = P.li_col(c, y, P.below(n_y), P.above(p_y))

    P.pin(c, "A", [a])
    P.pin(c, "Y", [yy])
    return c
