"""carecomp_sc__tap_1: well and substrate tie, one site (0.48 um), no devices.

An ntap in the n-well near VPWR (nsdm over it) and a ptap in the substrate near VGND (psdm
over it); the implants are the reverse of a logic cell's and are held back from the implant
edge by the implant spacing (prims.frame, kind "tap"). Each tap has one licon column and a
li1 column up (down) into the VPWR (VGND) strap: VPB is tied to VPWR and VNB to VGND here,
so the cell's only ports are VPWR and VGND.
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "tap_1"
SITES = 1


def draw(lay: kdb.Layout, tap_x0: float = 0.14, tap_x1: float = 0.34) -> kdb.Cell:
    c = P.new_cell(lay, FOLDER)
    P.frame(c, SITES, kind="tap")
    x = round((tap_x0 + tap_x1) / 2, 4)

    # ptap (substrate tie): y inside the held-back psdm with the 0.125 implant enclosure
    P.rect(c, "tap", tap_x0, 0.315, tap_x1, 1.16)
    pt = P.licon_column(c, x, 0.315, 1.16)
    P.li_col(c, x, 0.0, P.above(pt))              # down into the VGND strap

    # ntap (n-well tie): y inside the held-back nsdm
    P.rect(c, "tap", tap_x0, 2.17, tap_x1, 3.015)
    nt = P.licon_column(c, x, 2.17, 3.015)
    P.li_col(c, x, P.below(nt), P.ROW_H)          # up into the VPWR strap
    return c
