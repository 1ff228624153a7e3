"""Shared drawing primitives of the carecomp cell generators (klayout.db, lengths in um).

Every cell's cells/<folder>/layout.py draws with these: the cell frame of the template
(boundary, area id, n-well, implants, rails with their li1 straps and mcons), rectangles,
contact columns, gates, pins and labels. Layers come from the rule table through
carecomp.tech; the fixed y edges (rails, n-well, implants, device rows) come from the
rule table too, so every cell shares them and any two cells abut.

Coordinates are written in um and stored in database units (tech dbu, 0.001 um). Nothing
is snapped: a coordinate off the 5 nm grid is kept as drawn and the gds step's check
(off_grid) reports it, so a mistake shows as a failing verdict, never as a silent fix.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from carecomp import tech

# ---------------------------------------------------------------------------------------
# the rule table

T = tech.template()
DBU = float(T["dbu"])
GRID = float(T["grid"])
ROW_H = float(T["row_height"])
SITE_W = float(T["site"]["width"])

# contact and device rules the generators draw to (the rule table's draw_rules, um)
_R = T["draw_rules"]
LICON = float(_R["licon"])
LICON_SPACE = float(_R["licon_space"])
DIFF_ENC_LICON = float(_R["diff_enc_licon"])
DIFF_ENC_LICON_SIDE = float(_R["diff_enc_licon_side"])
GATE_TO_LICON = float(_R["gate_to_licon"])
POLY_ENDCAP = float(_R["poly_endcap"])
MCON = float(_R["mcon"])
LI_ENC_LICON = float(_R["li_enc_licon"])


def dbu(v: float) -> int:
    """um -> database units (1 nm); rounding only removes float noise below 1 nm."""
    return int(round(v / DBU))


def on_grid(v_dbu: int, grid_dbu: int | None = None) -> bool:
    g = grid_dbu if grid_dbu is not None else dbu(GRID)
    return v_dbu % g == 0


def snap_down(v: float) -> float:
    """Largest multiple of the grid not above v (for centring arrays)."""
    g = dbu(GRID)
    return (dbu(v) // g) * g * DBU


def layer(lay: kdb.Layout, name: str) -> int:
    l, d = tech.layer(name)
    return lay.layer(l, d)


# ---------------------------------------------------------------------------------------
# plain shapes

def rect(cell: kdb.Cell, name: str, x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
    """One rectangle on the named template layer; corners in um in any order."""
    lay = cell.layout()
    b = kdb.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1)))
    if b.width() <= 0 or b.height() <= 0:
        raise ValueError(f"empty rectangle on {name}: ({x0},{y0})-({x1},{y1})")
    cell.shapes(layer(lay, name)).insert(b)
    return b


def label(cell: kdb.Cell, name: str, text: str, x: float, y: float) -> None:
    cell.shapes(layer(cell.layout(), name)).insert(kdb.Text(text, kdb.Trans(dbu(x), dbu(y))))


def contact(cell: kdb.Cell, name: str, x: float, y: float, size: float = LICON) -> None:
    """One square contact (licon1 or mcon) centred on (x, y)."""
    h = size / 2
    rect(cell, name, x - h, y - h, x + h, y + h)


def column_centres(y0: float, y1: float, enc: float = DIFF_ENC_LICON, size: float = LICON,
                   space: float = LICON_SPACE) -> list:
    """Centres of as many contacts as fit in [y0+enc, y1-enc] at pitch size+space, centred
    (the leftover split on the grid)."""
    avail = (y1 - y0) - 2 * enc
    if avail < size - 1e-9:
        raise ValueError(f"no room for a contact between {y0} and {y1}")
    n = int(math.floor((avail - size) / (size + space) + 1e-9)) + 1
    span = n * size + (n - 1) * space
    start = y0 + enc + snap_down((avail - span) / 2)
    return [round(start + size / 2 + i * (size + space), 4) for i in range(n)]


def licon_column(cell: kdb.Cell, x: float, y0: float, y1: float) -> list:
    """licon1 squares centred on x over a diffusion (or tap) running from y0 to y1."""
    ys = column_centres(y0, y1)
    for y in ys:
        contact(cell, "licon1", x, y)
    return ys


# ---------------------------------------------------------------------------------------
# devices

@dataclass
class Diff:
    """One diffusion strip (a row of fingers) and the x centres of its contact columns."""
    kind: str              # "n" | "p"
    x0: float
    x1: float
    y0: float
    y1: float


def device_rows() -> dict:
    return T["device_rows"]


def nfet_y(w: float) -> tuple:
    """An n-diffusion of width w hangs from the fixed top edge of the nfet row."""
    top = float(device_rows()["nfet_top"])
    return top - w, top


def pfet_y(w: float) -> tuple:
    """A p-diffusion of width w stands on the fixed bottom edge of the pfet row."""
    bot = float(device_rows()["pfet_bottom"])
    return bot, bot + w


def diff(cell: kdb.Cell, kind: str, x0: float, x1: float, w: float) -> Diff:
    """A diffusion strip from x0 to x1 of transistor width w (the implant is the frame's band)."""
    y0, y1 = nfet_y(w) if kind == "n" else pfet_y(w)
    rect(cell, "diff", x0, y0, x1, y1)
    return Diff(kind, x0, x1, y0, y1)


def gate(cell: kdb.Cell, x0: float, l: float, nd: Diff, pd: Diff) -> None:
    """One vertical gate poly of length l from x0, across the n-diffusion nd and the
    p-diffusion pd (end caps past both outer edges; it crosses the poly-contact band)."""
    rect(cell, "poly", x0, nd.y0 - POLY_ENDCAP, x0 + l, pd.y1 + POLY_ENDCAP)


def li_col(cell: kdb.Cell, x: float, y0: float, y1: float, width: float = LICON) -> tuple:
    """A vertical li1 wire centred on x from y0 to y1; returns its box."""
    h = width / 2
    rect(cell, "li1", x - h, y0, x + h, y1)
    return (x - h, y0, x + h, y1)


def li_box(cell: kdb.Cell, x0: float, y0: float, x1: float, y1: float) -> tuple:
    rect(cell, "li1", x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def below(ys: list) -> float:
    """li1 end under the lowest licon of a column (LI_ENC_LICON past it)."""
    return round(min(ys) - LICON / 2 - LI_ENC_LICON, 4)


def above(ys: list) -> float:
    """li1 end over the highest licon of a column."""
    return round(max(ys) + LICON / 2 + LI_ENC_LICON, 4)


def poly_contact(cell: kdb.Cell, x: float) -> tuple:
    """licon1 on poly centred on x in the poly-contact band; returns its li1 pad box
    (the pad is the licon widened by LI_ENC_LICON above and below)."""
    r = device_rows()
    y = float(r["poly_contact_y"])
    contact(cell, "licon1", x, y)
    h = LICON / 2
    return (x - h, y - h - LI_ENC_LICON, x + h, y + h + LI_ENC_LICON)


def poly_bar(cell: kdb.Cell, x0: float, x1: float) -> None:
    """Horizontal poly in the poly-contact band joining gates and poly contacts."""
    r = device_rows()
    rect(cell, "poly", x0, float(r["poly_bar"][0]), x1, float(r["poly_bar"][1]))


# ---------------------------------------------------------------------------------------
# the cell frame of the template

def rails() -> dict:
    return T["rails"]


def frame(cell: kdb.Cell, sites: int, kind: str = "logic") -> float:
    """Boundary, area id, n-well, implants, both rails (met1 + li1 strap + mcons) and, for
    logic cells, the npc band of the poly contacts. Returns the cell width in um.
    kind: logic | fill (n-well, nsdm below the edge, psdm above) or tap (implants swapped
    around the taps and held back from the implant edge)."""
    w = round(sites * SITE_W, 4)
    h = ROW_H
    rect(cell, "prBoundary", 0, 0, w, h)
    rect(cell, "areaid_sc", 0, 0, w, h)
    nw = T["nwell"]
    rect(cell, "nwell", -nw["x_ext"], nw["y_bottom"], w + nw["x_ext"], h + nw["y_top_ext"])
    imp = T["implant"]
    e, ext = float(imp["edge_y"]), float(imp["y_ext"])
    if kind == "tap":
        hold = float(imp["tap_holdback"])
        rect(cell, "nsdm", 0, -ext, w, ext)                 # keeps the VGND-line nsdm band going
        rect(cell, "psdm", 0, ext, w, e - hold)             # over the ptap
        rect(cell, "nsdm", 0, e + hold, w, h - ext)         # over the ntap
        rect(cell, "psdm", 0, h - ext, w, h + ext)          # keeps the VPWR-line psdm band going
    else:
        rect(cell, "nsdm", 0, -ext, w, e)
        rect(cell, "psdm", 0, e, w, h + ext)
    if kind == "logic":
        r = device_rows()
        rect(cell, "npc", 0, float(r["npc"][0]), w, float(r["npc"][1]))
    rail(cell, "VGND", 0.0, w)
    rail(cell, "VPWR", h, w)
    return w


def rail(cell: kdb.Cell, net: str, yc: float, w: float) -> None:
    """A met1 rail centred on yc over the full width, its li1 strap, mcons at the rail's own
    x pitch, and the met1 label + pin of the net."""
    r = rails()
    hw, hl = float(r["width"]) / 2, float(r["li1_width"]) / 2
    rect(cell, "met1", 0, yc - hw, w, yc + hw)
    rect(cell, "li1", 0, yc - hl, w, yc + hl)
    x0, pitch = float(r["mcon_x0"]), float(r["mcon_pitch"])
    for k in range(int(w / pitch) + 1):
        x = round(x0 + k * pitch, 4)
        if x + MCON / 2 <= w - float(r["mcon_edge"]) + 1e-9:
            contact(cell, "mcon", x, yc, MCON)
    pin_y0, pin_y1 = (0.0, hw) if yc < ROW_H / 2 else (yc - hw, yc)   # the half inside the cell
    rect(cell, "met1_pin", 0, pin_y0, w, pin_y1)
    label(cell, "met1_label", net, snap_down(w / 2), snap_down((pin_y0 + pin_y1) / 2))


def body_pins(cell: kdb.Cell, w: float) -> None:
    """VPB on the n-well and VNB on the substrate (label + pin), for logic and fill cells."""
    nw = T["nwell"]
    y0 = float(T["body_pins"]["vpb_y0"])
    rect(cell, "nwell_pin", 0, y0, w, ROW_H)
    label(cell, "nwell_label", "VPB", snap_down(w / 2), snap_down((y0 + ROW_H) / 2))
    y1 = float(T["body_pins"]["vnb_y1"])
    rect(cell, "pwell_pin", 0, 0, w, y1)
    label(cell, "pwell_label", "VNB", snap_down(w / 2), snap_down(y1 / 2))
    assert nw["y_bottom"] < y0


def pin(cell: kdb.Cell, net: str, boxes: list) -> None:
    """A signal pin on li1: li1 pin shapes over the given li1 boxes and the label on the first."""
    for (x0, y0, x1, y1) in boxes:
        rect(cell, "li1_pin", x0, y0, x1, y1)
    x0, y0, x1, y1 = boxes[0]
    label(cell, "li1_label", net, snap_down((x0 + x1) / 2), snap_down((y0 + y1) / 2))


def new_cell(lay: kdb.Layout, folder: str) -> kdb.Cell:
    """The cell of that folder, named by the library rule; the layout in tech dbu."""
    lay.dbu = DBU
    return lay.create_cell(tech.cell_name(folder))


def filler(lay: kdb.Layout, folder: str, sites: int) -> kdb.Cell:
    """A filler of `sites` sites: the fill frame (rails with their li1 straps and mcons, the n-well
    and both implant bands continued) and the VPB/VNB body pins, no device (every fill_<n>)."""
    c = new_cell(lay, folder)
    body_pins(c, frame(c, sites, kind="fill"))
    return c
