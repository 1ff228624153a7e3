"""carecomp_sc__xnx2_1: 6-transistor complementary XOR-XNOR, sixteen sites (7.68 um).

Two sections side by side, left to right.

Pass section: one diffusion per row, seven contact columns and six gates
    A | gB | X | gA | B | gA | X | gB | A | gB | X | gA | B
The p row is the two pfet passes (gate A passing B to X, gate B passing A to X, three fingers
each), the n row the two nfet passes (same gates, same columns; their drains are XN). The
columns A and B run in li1 through the poly-contact band from the n row to the p row; the drain
columns are X above the band and XN below it. Each gate has its own poly contact in the band,
in the gap of the drain column next to it (the drain columns are widened to 0.71 um between
the gates so that the two contacts of a gap keep the poly spacing 0.21 and their 0.08 poly
enclosure in x; each licon sits on its gate's edge); the XN columns' licons are held below y=1.12 to keep the li1 spacing to the
pads.

Restoring section: the pfet restorer (three fingers, VPWR | gX | XN | gX | VPWR | gX | XN, p row
only) and the nfet restorer (three fingers, VGND | gXN | X | gXN | VGND | gXN | X, n row only),
the nfet one shifted right by three columns so that its first VGND column lies under the pfet
one's last XN column (XN joins its other drain column by met1 at the A bus height, where the A
bus has ended). The pfet restorer's gate contact sits in the band over its first VPWR column
(whose li1 stays above the band), the nfet restorer's over its second VGND column (li1 below
the band); the drain columns XN (pfet) and X (nfet) cross the band in li1 over the poly bars.

Wiring: four horizontal met1 buses, bottom to top XN, B, A, X, with mcons onto the li1 columns
and pads of their nets; the gate pads reach the bus next to the band by a short met1 stub
(A pads up to A, B pads down to B, the restorers' pads to X above and XN below, where the A
and B buses have ended). Rows, rails, wells and implants are the template's.
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "xnx2_1"
SITES = 16

GAP = 0.71                # gate to gate across a drain column holding two poly contacts
PAD_EXT = 0.25            # a pad's poly beyond its gate: licon 0.17 + 0.08 enclosure
PAD_OFF = 0.085           # licon centre from its gate's edge
N_X_TOP = 1.12            # the XN columns' licons are placed below this y (pads above)
N_S_TOP = 0.98            # nfet restorer's last VGND column: licons below this y
P_S_BOT = 1.94            # pfet restorer's first VPWR column: licons above this y
HALF = 0.115              # half width of a met1 wire over an mcon (0.03 enclosure)
END = 0.145               # met1 past an mcon centre at a wire end (0.06 enclosure)
# met1 bus centres (y): XN, B, A, X; pads' mcons at the poly-contact height
BUS = {"XN": 0.495, "B": 1.07, "A": 1.87, "X": 2.24}


def _mcon(c: kdb.Cell, x: float, y: float) -> None:
    P.contact(c, "mcon", x, y, P.MCON)


def _stub(c: kdb.Cell, x: float, y_pad: float, y_bus: float) -> None:
    """mcon on a pad at (x, y_pad) and a vertical met1 wire to the bus centred on y_bus."""
    _mcon(c, x, y_pad)
    lo, hi = min(y_pad, y_bus), max(y_pad, y_bus)
    P.rect(c, "met1", x - HALF, lo - (END if lo == y_pad else HALF), x + HALF,
           hi + (END if hi == y_pad else HALF))


def _bus(c: kdb.Cell, net: str, xs: list) -> None:
    y = BUS[net]
    P.rect(c, "met1", min(xs) - END, y - HALF, max(xs) + END, y + HALF)


def draw(lay: kdb.Layout, wpp: float = 1.12, wnp: float = 0.74, wpr: float = 0.93,
         wnr: float = 0.74, l: float = 0.15) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    w = P.frame(c, SITES)
    P.body_pins(c, w)
    pitch = round(P.LICON / 2 + P.GATE_TO_LICON, 4)       # column centre to gate edge: 0.14
    rp = P.device_rows()

    # ---- pass section: columns c1..c7 (A X B X A X B), gates g1..g6 (B A A B B A)
    c1 = 0.27
    gates, cols = [], [c1]
    x = c1 + pitch
    for k in range(6):
        gates.append(round(x, 4))
        right = x + l
        if k % 2 == 0:                                     # next column is a drain: the wide gap
            cols.append(round(right + GAP / 2, 4))
            x = right + GAP
        else:
            cols.append(round(right + pitch, 4))
            x = right + 2 * pitch
    c1, c2, c3, c4, c5, c6, c7 = cols
    x0 = round(c1 - P.LICON / 2 - P.DIFF_ENC_LICON_SIDE, 4)
    x1 = round(c7 + P.LICON / 2 + P.DIFF_ENC_LICON_SIDE, 4)
    nd = P.diff(c, "n", x0, x1, wnp)
    pd = P.diff(c, "p", x0, x1, wpp)
    for g in gates:
        P.gate(c, g, l, nd, pd)
    gate_net = ["B", "A", "A", "B", "B", "A"]
    pads = {"A": [], "B": []}
    for k, g in enumerate(gates):
        if k % 2 == 0:      # the drain gap is to the right: pad right of the gate
            P.poly_bar(c, g, g + l + PAD_EXT)
            px = round(g + l + PAD_OFF, 4)
        else:               # the drain gap is to the left
            P.poly_bar(c, g - PAD_EXT, g + l)
            px = round(g - PAD_OFF, 4)
        P.poly_contact(c, px)
        yc0 = float(rp["poly_contact_y"])
        P.li_box(c, px - P.LICON / 2, yc0 - P.LICON / 2 - P.LI_ENC_LICON,
                 px + P.LICON / 2, yc0 + P.LICON / 2 + P.LI_ENC_LICON)
        pads[gate_net[k]].append(px)

    # columns A and B: full height li1 through the band; X above, XN below the band
    li = {}
    for cx in (c1, c3, c5, c7):
        n_ys = P.licon_column(c, cx, nd.y0, nd.y1)
        p_ys = P.licon_column(c, cx, pd.y0, pd.y1)
        li[cx] = P.li_col(c, cx, P.below(n_ys), P.above(p_ys))
    x_li, xn_li = [], []
    for cx in (c2, c4, c6):
        n_ys = P.licon_column(c, cx, nd.y0, N_X_TOP)
        p_ys = P.licon_column(c, cx, pd.y0, pd.y1)
        xn_li.append(P.li_col(c, cx, min(P.below(n_ys), BUS["XN"] - P.MCON / 2), P.above(n_ys)))
        x_li.append(P.li_col(c, cx, P.below(p_ys), P.above(p_ys)))

    # ---- restoring section
    r0 = round(x1 + 0.27 + P.LICON / 2 + P.DIFF_ENC_LICON_SIDE, 4)   # diffusion spacing 0.27
    r1, r2, r3 = (round(r0 + k * (2 * pitch + l), 4) for k in (1, 2, 3))
    s0 = r3
    s1, s2, s3 = (round(s0 + k * (2 * pitch + l), 4) for k in (1, 2, 3))
    end = P.LICON / 2 + P.DIFF_ENC_LICON_SIDE
    prd = P.diff(c, "p", r0 - end, r3 + end, wpr)
    nrd = P.diff(c, "n", s0 - end, s3 + end, wnr)
    bar = rp["poly_bar"]
    for g in (r0 + pitch, r1 + pitch, r2 + pitch):       # pfet restorer gates: band to above the p row
        P.rect(c, "poly", g, float(bar[0]), g + l, prd.y1 + P.POLY_ENDCAP)
    for g in (s0 + pitch, s1 + pitch, s2 + pitch):       # nfet restorer gates: below the n row to the band
        P.rect(c, "poly", g, nrd.y0 - P.POLY_ENDCAP, g + l, float(bar[1]))
    P.poly_bar(c, r0 - P.LICON / 2 - 0.08, r2 + pitch + l)
    P.poly_contact(c, r0)
    P.poly_bar(c, s0 + pitch, s2 + pitch + l)
    P.poly_contact(c, s2)
    yc = float(rp["poly_contact_y"])
    pad_h = P.LICON / 2 + P.LI_ENC_LICON
    P.li_box(c, r0 - P.LICON / 2, yc - pad_h, r0 + P.LICON / 2, yc + pad_h)     # gate X
    P.li_box(c, s2 - P.LICON / 2, yc - pad_h, s2 + P.LICON / 2, yc + pad_h)     # gate XN
    # pfet restorer: VPWR columns r0 (held above the band) and r2; drains XN: r1 crosses the band
    # down to the XN bus, r3 (over the nfet restorer's first VGND column) joins r1 by met1 at y(A)
    ys = P.licon_column(c, r0, P_S_BOT, prd.y1)
    P.li_col(c, r0, P.below(ys), P.ROW_H)
    ys = P.licon_column(c, r2, prd.y0, prd.y1)
    P.li_col(c, r2, P.below(ys), P.ROW_H)
    ys = P.licon_column(c, r1, prd.y0, prd.y1)
    xn_r = P.li_col(c, r1, BUS["XN"] - P.MCON / 2, P.above(ys))
    ys = P.licon_column(c, r3, prd.y0, prd.y1)
    P.li_col(c, r3, min(P.below(ys), BUS["A"] - P.MCON / 2), P.above(ys))
    # nfet restorer: VGND columns s0 and s2 (s2 held below the band), drains X (s1, s3) up to the X bus
    ys = P.licon_column(c, s0, nrd.y0, nrd.y1)
    P.li_col(c, s0, 0.0, P.above(ys))
    ys = P.licon_column(c, s2, nrd.y0, N_S_TOP)
    P.li_col(c, s2, 0.0, P.above(ys))
    x_r = []
    for sx in (s1, s3):
        ys = P.licon_column(c, sx, nrd.y0, nrd.y1)
        x_r.append(P.li_col(c, sx, P.below(ys), BUS["X"] + P.MCON / 2))

    # ---- met1: buses and stubs
    for cx in (c1, c5):
        _mcon(c, cx, BUS["A"])
    for cx in (c3, c7):
        _mcon(c, cx, BUS["B"])
    for cx in (c2, c4, c6):
        _mcon(c, cx, BUS["X"])
        _mcon(c, cx, BUS["XN"])
    _mcon(c, r1, BUS["XN"])
    _mcon(c, r1, BUS["A"])
    _mcon(c, r3, BUS["A"])
    P.rect(c, "met1", r1 - END, BUS["A"] - HALF, r3 + END, BUS["A"] + HALF)   # XN: r1 to r3
    _mcon(c, s1, BUS["X"])
    _mcon(c, s3, BUS["X"])
    for px in pads["A"]:
        _stub(c, px, yc, BUS["A"])
    for px in pads["B"]:
        _stub(c, px, yc, BUS["B"])
    _stub(c, r0, yc, BUS["X"])
    _stub(c, s2, yc, BUS["XN"])
    _bus(c, "A", [c1, c5] + pads["A"])
    _bus(c, "B", [c3, c7] + pads["B"])
    _bus(c, "X", [c2, c4, c6, r0, s1, s3])
    _bus(c, "XN", [c2, c4, c6, r1, s2])

    P.pin(c, "A", [li[c1], li[c5]])
    P.pin(c, "B", [li[c3], li[c7]])
    P.pin(c, "X", x_r + x_li)
    P.pin(c, "XN", [xn_r] + xn_li)
    return c
