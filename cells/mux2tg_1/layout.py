"""carecomp_sc__mux2tg_1: two transmission gates, no select inverter, five sites (2.40 um).

One diffusion per row with two fingers and three contact columns c1 | g1 | c2 | g2 | c3, the
gates straight through both rows as in inv_2: g1 is S (the nfet of TG1 and the pfet of TG0),
g2 is SN (the nfet of TG0 and the pfet of TG1). The shared drain column c2 is X in both rows;
the outer columns carry the data inputs crossed between the rows:
    nfet row  A1 | S | X | SN | A0
    pfet row  A0 | S | X | SN | A1
The poly contact of S sits in the poly-contact band over c1 and that of SN over c3 (each with a
poly bar to its gate), so c1 and c3 do not cross the band; their contacts are held clear of the
pads (the nfet ones low, the pfet ones high), and X's column c2 runs straight between the pads.

Every signal pin is on li1 alone (the rule table's pin_layer); A0 and A1 cross once, A1 under
A0 on a poly jumper in the field right of the diffusion (the fifth site holds it):
 - A1 runs on li1 from the nfet c1 column down to a bar under the nfet row and along it to the
   jumper column JX; a licon1 there lands on a vertical poly strip over field (no diffusion under
   it), which rises to a second licon1 below the poly-contact band; from there A1 goes on li1 up
   the JX column and across a bridge to the pfet c3 column. Both licons on the strip are enclosed
   by an npc rectangle joined to the band's npc. A1 is labelled on the li1 above the jumper only,
   so the R+C extraction puts the pin there and the nfet's path runs through the jumper (two
   labels would join both pieces at the pin node and hide the jumper); Magic still writes both
   li1 pieces into A1's PORT, as one net through the poly.
 - A0 runs on li1 from the nfet c3 column right over the poly strip (between the strip's two
   licons) to the column XRR at the right, up XRR to a track over the pfet row (under the VPWR
   strap) and along it to the pfet c1 column. The X and A1 columns of the pfet row end below
   that track.
Every contact and wire is listed here; rows, rails, wells and implants are the template's.
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "mux2tg_1"
SITES = 5

C1, C2, C3 = 0.29, 0.72, 1.15    # contact column centres
G1, G2 = 0.43, 0.86              # gate left edges: S, SN
S_PAD = (0.105, 1.21, 0.455, 1.75)     # li1 pad of S in the band over c1 (as inv_2's A)
SN_PAD = (0.985, 1.21, 1.335, 1.75)    # li1 pad of SN in the band over c3
N_LOW_TOP = 0.98                 # nfet c1 contacts below this y (clear of S's pad)
N_C2_BOT = 0.66                  # nfet c2 contacts above this y (clear of the A1 bar)
N_C3_SPAN = (0.66, 1.02)         # nfet c3 contacts within this y span (clear of the bar and of SN's pad)
P_HIGH_BOT = 1.94                # pfet c1 and c3 contacts above this y (clear of the pads)
P_TOP = 2.67                     # pfet c2 and c3 contacts below this y (clear of A0's track)
A1_BAR = (0.30, 0.47)            # y of A1's li1 bar under the nfet row (0.17 above the VGND strap)
JX = 1.66                        # centre of the poly jumper and of A1's JX column
J_LO, J_HI = 0.52, 1.36          # centres of the jumper's two licons (y)
NPC_ENC = 0.10                   # npc past a poly licon
POLY_ENC, POLY_ENC_END = 0.05, 0.08    # poly past a licon across / along the strip
A1_BRIDGE = (2.285, 2.455)       # y of the li1 bridge from JX to the pfet c3 column
A0_CROSS = (0.855, 1.025)        # y of A0's li1 from the nfet c3 column over the strip to XRR
XRR = 2.05                       # centre of A0's li1 column right of the jumper
A0_TRACK = (2.86, 3.03)          # y of A0's li1 track over the pfet row (0.17 below the VPWR strap)


def draw(lay: kdb.Layout, nfet_w: float = 0.64, pfet_w: float = 0.96, l: float = 0.15) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    w = P.frame(c, SITES)
    P.body_pins(c, w)
    h = P.LICON / 2

    x0, x1 = round(C1 - h - 0.06, 4), round(C3 + h + 0.06, 4)
    nd = P.diff(c, "n", x0, x1, nfet_w)
    pd = P.diff(c, "p", x0, x1, pfet_w)
    P.gate(c, G1, l, nd, pd)
    P.gate(c, G2, l, nd, pd)

    # S: poly contact over c1, bar to g1; SN: poly contact over c3, bar from g2
    P.poly_bar(c, C1 - h - 0.08, G1 + l)
    P.poly_contact(c, C1)
    s = P.li_box(c, *S_PAD)
    P.poly_bar(c, G2, C3 + h + 0.08)
    P.poly_contact(c, C3)
    sn = P.li_box(c, *SN_PAD)

    # diffusion contacts
    n1 = P.licon_column(c, C1, nd.y0, N_LOW_TOP)
    n2 = P.licon_column(c, C2, N_C2_BOT, nd.y1)
    n3 = P.licon_column(c, C3, *N_C3_SPAN)
    p1 = P.licon_column(c, C1, P_HIGH_BOT, pd.y1)
    p2 = P.licon_column(c, C2, pd.y0, P_TOP)
    p3 = P.licon_column(c, C3, P_HIGH_BOT, P_TOP)

    # X: the c2 column from the nfet drain to the pfet drain, straight between the pads
    xx = P.li_col(c, C2, P.below(n2), P.above(p2))

    # the poly jumper of A1: a vertical strip over field with a licon1 at each end, in npc
    P.rect(c, "poly", JX - h - POLY_ENC, J_LO - h - POLY_ENC_END, JX + h + POLY_ENC, J_HI + h + POLY_ENC_END)
    P.contact(c, "licon1", JX, J_LO)
    P.contact(c, "licon1", JX, J_HI)
    band = P.device_rows()["npc"]
    P.rect(c, "npc", JX - h - NPC_ENC, J_LO - h - NPC_ENC, JX + h + NPC_ENC, float(band[1]))

    # A1, below the jumper: nfet c1 down to the bar, the bar to JX, the pad of the lower licon
    a1_n = P.li_col(c, C1, A1_BAR[0], P.above(n1))
    a1_bar = P.li_box(c, C1 - h, A1_BAR[0], JX + h, A1_BAR[1])
    a1_lo = P.li_col(c, JX, A1_BAR[0], P.above([J_LO]))
    # A1, above the jumper: the pad of the upper licon up JX, the bridge to the pfet c3 column
    a1_up = P.li_col(c, JX, P.below([J_HI]), A1_BRIDGE[1])
    a1_br = P.li_box(c, C3 - h, A1_BRIDGE[0], JX + h, A1_BRIDGE[1])
    a1_p = P.li_col(c, C3, P.below(p3), P.above(p3))

    # A0: nfet c3 right over the strip to XRR, up XRR, the track over the pfet row to pfet c1
    a0_n = P.li_col(c, C3, P.below(n3), A0_CROSS[1])
    a0_x = P.li_box(c, C3 - h, A0_CROSS[0], XRR + h, A0_CROSS[1])
    a0_r = P.li_col(c, XRR, A0_CROSS[0], A0_TRACK[1])
    a0_t = P.li_box(c, C1 - h, A0_TRACK[0], XRR + h, A0_TRACK[1])
    a0_p = P.li_col(c, C1, P.below(p1), A0_TRACK[1])

    P.pin(c, "S", [s])
    P.pin(c, "SN", [sn])
    P.pin(c, "X", [xx])
    P.pin(c, "A1", [a1_up, a1_br, a1_p])           # the li1 above the jumper (below it: no label)
    P.pin(c, "A0", [a0_x, a0_n, a0_r, a0_t, a0_p])
    return c
