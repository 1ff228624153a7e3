"""carecomp_sc__tie_1: tie cell, HI = 1 and LO = 0, three sites (1.44 um).

One diffusion per row with two gates  L | gate hg | rail | gate lg | R :  the middle column is
the source of all four devices (VGND in the nfet row, VPWR in the pfet row). Gate hg (left)
is held at VGND by the diode-connected nfet of the left nfet column (its drain): that column's
li1 runs up into the poly-contact band to hg's poly contact; over it, the left pfet column is
the pfet's drain, HI. Gate lg (right) is held at VPWR by the diode-connected pfet of the right
pfet column: that column's li1 runs down into the band to lg's poly contact; under it, the
right nfet column is the nfet's drain, LO, whose licons are held low (below N_LO_TOP) for li1
spacing to lg's pad. HI's li1 runs up and LO's down toward the rails (one li1 space short of
the rail straps) so that both cross several met1 tracks. The rows, rails, wells and implants
are the template's (carecomp/template.yaml, drawn by prims.frame).
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "tie_1"
SITES = 3

N_LO_TOP = 1.115        # the LO column's licons are placed below this y (li1 space to lg's pad)
LI_SPACE = 0.17         # li1 to li1 (the kit's li.3)


def draw(lay: kdb.Layout, nfet_w: float = 0.55, pfet_w: float = 0.84, l: float = 0.15) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    w = P.frame(c, SITES)
    P.body_pins(c, w)
    strap = float(P.rails()["li1_width"]) / 2          # the rails' li1 straps reach this far into the cell

    # contact columns (x centres): left, middle (rails), right; gates (left edges)
    cl, cm, cr = 0.29, 0.72, 1.15
    g1, g2 = 0.43, 0.86
    nd = P.diff(c, "n", 0.145, 1.295, nfet_w)
    pd = P.diff(c, "p", 0.145, 1.295, pfet_w)
    P.gate(c, g1, l, nd, pd)
    P.gate(c, g2, l, nd, pd)

    # gate hg: poly contact over the left column, poly bar to gate 1; gate lg: over the right column
    P.poly_bar(c, 0.125, g1 + l)
    hg_pad = P.poly_contact(c, cl)
    P.poly_bar(c, g2, w - 0.125)
    lg_pad = P.poly_contact(c, cr)

    # middle column: the sources, to the rails
    n_m = P.licon_column(c, cm, nd.y0, nd.y1)
    p_m = P.licon_column(c, cm, pd.y0, pd.y1)
    P.li_col(c, cm, 0.0, P.above(n_m))
    P.li_col(c, cm, P.below(p_m), P.ROW_H)

    # left: the diode nfet's drain up into hg's pad; the HI pfet drain above it, up toward VPWR
    n_hg = P.licon_column(c, cl, nd.y0, nd.y1)
    P.li_col(c, cl, P.below(n_hg), hg_pad[3])
    p_hi = P.licon_column(c, cl, pd.y0, pd.y1)
    hi = P.li_col(c, cl, P.below(p_hi), round(P.ROW_H - strap - LI_SPACE, 4))

    # right: the diode pfet's drain down into lg's pad; the LO nfet drain under it, down toward VGND
    p_lg = P.licon_column(c, cr, pd.y0, pd.y1)
    P.li_col(c, cr, lg_pad[1], P.above(p_lg))
    n_lo = P.licon_column(c, cr, nd.y0, N_LO_TOP)
    lo = P.li_col(c, cr, round(strap + LI_SPACE, 4), P.above(n_lo))

    P.pin(c, "HI", [hi])
    P.pin(c, "LO", [lo])
    return c
