"""carecomp_sc__fa_1: full adder, the 28-transistor mirror adder, fifteen sites (7.2 um).

Two diffusion strips per row; every gate column crosses both rows, the pfet network being the
mirror of the nfet network (the same node at the same column). Left to right (columns c, gates
[signal], '.' an inner node with no contact):

    strip 1  COUT [con] G [A] . [B] con [CIN] x1 [A] G [B] x1          carry stage + COUT inverter
    strip 2  G [CIN] x3 [A] G [B] x3 [con] sn [CIN] . [A] . [B] G [sn] SUM    sum stage + SUM inverter

G is VGND in the nfet row and VPWR in the pfet row (li1 columns to the rail straps). x1 and x3 (y1
and y3 in the pfet row) appear twice each, two gates apart around a G column; a short met1 bar at
the contact height joins the two columns over the G column's li1. The two stage drains con and sn
cross the gap between the rows on a met1 column (n drain - mcon - met1 - mcon - p drain), so the
band between the rows is left to li1:

    T1 (y 1.385-1.555): the CIN pin, a li1 track over the poly contacts of the three CIN gates;
                        the poly contacts of the inverter gates (con, sn) sit on this height too
    T2 (y 1.725-1.895): con from its met1 column to the poly contacts of its two gates (the COUT
                        inverter's, left, and the sum stage's), and sn from its met1 column to the
                        SUM inverter's gate

A and B have no contact in the band: the four A gates run down past the nfet row to a poly bus
under it (y 0.285-0.435) and the four B gates up past the pfet row to a poly bus over it
(y 2.845-2.995); each bus has one poly contact, with a li1 pad that is the pin (A under the
middle gate of the sum stage's chain, B over the carry stage's series B gate, both between
uncontacted nodes so that no li1 column passes beside them). The pfet row starts at y 2.085
(0.24 above the template's row) to make room for T2 and its poly contacts (0.19 from the
diffusion); the nfet row hangs from the template's edge. The output columns COUT and SUM stay on
li1 through the band, where they step out towards the cell edge (0.085 from it) to keep li1
spacing from the inverter gates' poly contacts.
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "fa_1"
SITES = 15

L = 0.15
N_TOP = 1.195                    # nfet row: the template's edge
P_BOT = 2.13                     # pfet row of the stages (raised, see above)
P_INV_BOT = 1.845                # pfet row of the inverters: the template's edge
P_INV_LICON = 2.085              # the inverters' drain licons start above this (li1 off T2)
T1, T2 = 1.47, 1.81              # centres of the band's li1 tracks (poly contact heights)
A_BUS = (0.285, 0.435)           # poly bus of the A gates under the nfet row
B_BUS = (2.89, 3.04)             # poly bus of the B gates over the pfet row
A_CON_Y, B_CON_Y = 0.385, 2.945  # poly contact centres on the buses
PAD_X, PAD_Y = 0.05, 0.08        # poly enclosure of a poly contact (x, y)
MC_ENC_S, MC_ENC_L = 0.03, 0.06  # met1 enclosure of an mcon (short and long side)
EDGE_LI = 0.085                  # li1 kept this far inside the cell edge
LI_SPACE = 0.17                  # li1 spacing (li.3)
STEP_D = 0.25                    # diffusion past a gate before its width steps (poly.7)


def draw(lay: kdb.Layout, n_w: float = 0.42, p_w: float = 0.42, ninv_w: float = 0.55,
         pinv_w: float = 1.0) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    w = P.frame(c, SITES)
    P.body_pins(c, w)
    h = P.LICON / 2

    # gate left edges and contact column centres (see the module docstring)
    g = [None, 0.41, 0.885, 1.285, 1.715, 2.145, 2.575,
         3.525, 3.955, 4.385, 4.815, 5.295, 5.715, 6.115, 6.59]
    col = {"cout": 0.27, "g2": 0.72, "con": 1.575, "x1a": 2.005, "g5": 2.435, "x1b": 2.865,
           "g7": 3.385, "x3a": 3.815, "g9": 4.245, "x3b": 4.675, "sn": 5.13, "g12": 6.43,
           "sum": 6.88}
    gc = [None] + [x + L / 2 for x in g[1:]]
    sig = [None, "con", "A", "B", "CIN", "A", "B", "CIN", "A", "B", "con", "CIN", "A", "B", "sn"]
    e = P.DIFF_ENC_LICON_SIDE + h
    s1 = (round(col["cout"] - e, 4), round(col["x1b"] + e, 4))
    s2 = (round(col["g7"] - e, 4), round(col["sum"] + e, 4))

    # diffusions: the inverters' parts to the shared G column, the stages' parts from it
    def rect_diff(x0, x1, y0, y1):
        P.rect(c, "diff", x0, y0, x1, y1)
        return (y0, y1)
    n_inv = (N_TOP - ninv_w, N_TOP)
    n_st = (N_TOP - n_w, N_TOP)
    p_inv = (P_INV_BOT, P_INV_BOT + pinv_w)
    p_st = (P_BOT, P_BOT + p_w)
    step1 = g[1] + L + STEP_D       # the width steps STEP_D past the inverter gate (poly.7)
    step2 = g[14] - STEP_D
    for inv, st in ((n_inv, n_st), (p_inv, p_st)):
        rect_diff(s1[0], step1, *inv)
        rect_diff(s1[0], s1[1], *st)
        rect_diff(s2[0], s2[1], *st)
        rect_diff(step2, s2[1], *inv)

    # gates: inverter gates over the inverter parts, A gates down to the A bus, B gates up to B's
    for i in range(1, 15):
        inv = i in (1, 14)
        ny0 = (n_inv if inv else n_st)[0] - P.POLY_ENDCAP
        py1 = (p_inv if inv else p_st)[1] + P.POLY_ENDCAP
        if sig[i] == "A":
            ny0 = A_BUS[0]
        if sig[i] == "B":
            py1 = B_BUS[1]
        P.rect(c, "poly", g[i], ny0, g[i] + L, py1)
    a_gates = [i for i in range(1, 15) if sig[i] == "A"]
    b_gates = [i for i in range(1, 15) if sig[i] == "B"]
    P.rect(c, "poly", g[a_gates[0]], A_BUS[0], g[a_gates[-1]] + L, A_BUS[1])
    P.rect(c, "poly", g[b_gates[0]], B_BUS[0], g[b_gates[-1]] + L, B_BUS[1])

    def poly_contact(x, y, npc=True):
        P.contact(c, "licon1", x, y)
        P.rect(c, "poly", x - h - PAD_X, y - h - PAD_Y, x + h + PAD_X, y + h + PAD_Y)
        if npc:
            P.rect(c, "npc", x - h - 0.1, y - h - 0.1, x + h + 0.1, y + h + 0.1)

    # band poly contacts: CIN gates on T1 (centred), con's sum-stage gate on T2, the inverter
    # gates on T1 moved away from their output columns
    inv_off = 0.10 - L / 2          # licon centre from the gate centre, towards the G column
    cin_gates = [i for i in range(1, 15) if sig[i] == "CIN"]
    for i in cin_gates:
        poly_contact(gc[i], T1, npc=False)
    poly_contact(gc[10], T2, npc=False)
    poly_contact(gc[1] + inv_off, T1, npc=False)
    poly_contact(gc[14] - inv_off, T1, npc=False)
    # the template's npc band covers T1; T2's one contact gets its own npc
    P.rect(c, "npc", gc[10] - h - 0.1, T2 - h - 0.1, gc[10] + h + 0.1, T2 + h + 0.1)
    poly_contact(gc[12], A_CON_Y)
    poly_contact(gc[3], B_CON_Y)

    # contact columns
    def licons(x, y0, y1, lo=None, hi=None):
        return P.licon_column(c, x, y0 if lo is None else lo, y1 if hi is None else hi)

    n_ys, p_ys = {}, {}
    for k in ("cout", "sum"):
        n_ys[k] = licons(col[k], *n_inv)
        p_ys[k] = licons(col[k], P_INV_LICON, p_inv[1])
    for k in ("con", "x1a", "g5", "x1b", "g7", "x3a", "g9", "x3b", "sn"):
        n_ys[k] = licons(col[k], *n_st)
        p_ys[k] = licons(col[k], *p_st)
    for k in ("g2", "g12"):          # shared with an inverter: licons over the stage's part, the
        n_ys[k] = licons(col[k], n_st[0], n_st[0] + P.LICON + 2 * P.DIFF_ENC_LICON)   # nfet's low
        p_ys[k] = licons(col[k], *p_st)

    # rails: VGND columns down, VPWR columns up
    for k in ("g2", "g5", "g7", "g9", "g12"):
        P.li_col(c, col[k], 0.0, P.above(n_ys[k]))
        P.li_col(c, col[k], P.below(p_ys[k]), P.ROW_H)
    # every other column: li1 over its licons
    li = {}
    for k in ("cout", "con", "x1a", "x1b", "x3a", "x3b", "sn", "sum"):
        li[k] = (P.li_col(c, col[k], P.below(n_ys[k]), P.above(n_ys[k])),
                 P.li_col(c, col[k], P.below(p_ys[k]), P.above(p_ys[k])))

    # outputs: n and p drain columns joined by li1 through the band, stepped out to the edge
    cout_band = P.li_box(c, EDGE_LI, li["cout"][0][1], EDGE_LI + P.LICON, li["cout"][1][3])
    x_sum = round(gc[14] - (0.10 - L / 2) + h + LI_SPACE, 4)
    sum_band = P.li_box(c, x_sum, li["sum"][0][1], x_sum + P.LICON, li["sum"][1][3])

    # met1: the x1/x3 (y1/y3) bars and the con/sn columns, mcons on the li1 columns
    yn = n_ys["x1a"][0]
    yp = p_ys["x1a"][0]

    def mcon(x, y):
        P.contact(c, "mcon", x, y, P.MCON)

    for a, b in (("x1a", "x1b"), ("x3a", "x3b")):
        for y in (yn, yp):
            mcon(col[a], y)
            mcon(col[b], y)
            P.rect(c, "met1", col[a] - h - MC_ENC_L, y - h - MC_ENC_S,
                   col[b] + h + MC_ENC_L, y + h + MC_ENC_S)
    for k in ("con", "sn"):
        mcon(col[k], yn)
        mcon(col[k], yp)
        P.rect(c, "met1", col[k] - h - MC_ENC_S, yn - h - MC_ENC_L,
               col[k] + h + MC_ENC_S, yp + h + MC_ENC_L)

    # band li1: T1 (CIN), T2 (con, sn), the inverter gates' contacts up to T2
    t = lambda y: (y - h, y + h)  # noqa: E731
    enc = h + P.LI_ENC_LICON
    cin = P.li_box(c, gc[cin_gates[0]] - enc, t(T1)[0], gc[cin_gates[-1]] + enc, t(T1)[1])
    x_g1 = gc[1] + inv_off
    x_g14 = gc[14] - inv_off
    P.li_box(c, x_g1 - h, T1 - enc, x_g1 + h, t(T2)[1])
    P.li_box(c, x_g14 - h, T1 - enc, x_g14 + h, t(T2)[1])
    con_end = gc[10] + enc
    P.li_box(c, x_g1 - h, t(T2)[0], con_end, t(T2)[1])
    mcon(col["con"], T2)
    sn_x = round(con_end + LI_SPACE + h, 4)
    P.li_box(c, sn_x - h, t(T2)[0], x_g14 + h, t(T2)[1])
    mcon(sn_x, T2)
    P.rect(c, "met1", col["sn"] - h - MC_ENC_S, T2 - h - MC_ENC_S, sn_x + h + MC_ENC_L,
           T2 + h + MC_ENC_S)

    # pins: A and B pads on their buses' contacts (reaching up/down for an mcon off the rails)
    a_pad = P.li_box(c, gc[12] - enc, A_CON_Y - h, gc[12] + enc, A_CON_Y + h)
    a_col = P.li_box(c, gc[12] - h, A_CON_Y - h, gc[12] + h, 0.62)
    b_pad = P.li_box(c, gc[3] - enc, B_CON_Y - h, gc[3] + enc, B_CON_Y + h)
    b_col = P.li_box(c, gc[3] - h, 2.675, gc[3] + h, B_CON_Y + h)

    P.pin(c, "A", [a_col, a_pad])
    P.pin(c, "B", [b_col, b_pad])
    P.pin(c, "CIN", [cin])
    P.pin(c, "COUT", [cout_band, li["cout"][0], li["cout"][1]])
    P.pin(c, "SUM", [sum_band, li["sum"][0], li["sum"][1]])
    return c
