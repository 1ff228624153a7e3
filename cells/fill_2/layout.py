"""carecomp_sc__fill_2: 2-site filler (0.96 um): rails with their li1 straps and mcons, the
n-well and both implant bands continued (so its neighbours' wells and implants stay whole),
the VPB/VNB body labels, no devices.
"""
from __future__ import annotations

import klayout.db as kdb

from carecomp.layout import prims as P

FOLDER = "fill_2"
SITES = 2


def draw(lay: kdb.Layout) -> kdb.Cell:
    return P.filler(lay, FOLDER, SITES)
