"""Pin shapes on drawn metal: every pin shape of a LEF lies on the GDS shapes of its own net.

The GDS is read with klayout.db and its nets are extracted with klayout.db.LayoutToNetlist over
the rule table's layers: li1 - mcon - met1 - via - met2 - via2 - met3 (those the table has),
licon1 down to li1, poly through licon1 (two li1 pieces of one net joined by a poly jumper are one
net, as Magic traces a port when it writes the LEF; diffusion is not a conductor here, so no net
runs through a transistor), and the wells: the n-well joined through the taps inside it (ntap)
and the p-substrate through the taps outside it (ptap) to licon1. So in a logic cell the n-well is a net of
its own (labelled VPB) and in the tap cell it is part of VPWR. A net is found by probing its layer
at each label whose text is the pin's name (labels on a layer's label and pin purposes, e.g. 67/5
and 67/16 for li1, 64/5 and 64/16 for nwell, 64/59 for the substrate). For a pin shape on LEF
layer L, the area of (pin shapes on L) minus (drawn L of the pin's nets) is the pin's off-metal
area; any non-zero area fails.

pwell has no drawn layer in the GDS (Magic derives it from diffusion and taps outside the n-well):
the substrate here is the bounding box of all the cell's shapes minus the n-well.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..tech import ToolError, layer, template
from .diff import Macro

METALS = ["li1", "mcon", "met1", "via", "met2", "via2", "met3"]   # a chain, bottom up
WELL = "nwell"
SUBSTRATE = "pwell"          # the LEF layer name Magic writes for the substrate
CONTACT = "licon1"           # joins li1 to the taps and to poly
POLY = "poly"                # a poly jumper joins li1 pieces of one net through licon1
TAP = "tap"


def _has(name: str) -> bool:
    return name in template()["layers"]


def label_layers(name: str) -> list:
    """The label and pin purposes of a layer that carry texts (net names)."""
    return [layer(k) for k in (f"{name}_label", f"{name}_pin") if _has(k)]


@dataclass
class GdsNets:
    """The drawn shapes of each labelled net, per LEF layer name, in database units."""
    dbu: float
    nets: dict = field(default_factory=dict)        # (pin name, LEF layer) -> Region
    labels: dict = field(default_factory=dict)      # pin name -> [LEF layers where a label is]


def _texts(ly: kdb.Layout, top: kdb.Cell, key: tuple) -> list:
    """(text string, DPoint) of the labels on GDS layer key, flattened."""
    li = ly.find_layer(*key)
    if li is None:
        return []
    out = []
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, kdb.DPoint(t.x * ly.dbu, t.y * ly.dbu)))
        it.next()
    return out


def _region(ly: kdb.Layout, top: kdb.Cell, key: tuple) -> kdb.Region:
    li = ly.find_layer(*key)
    if li is None:
        return kdb.Region()
    r = kdb.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def read_gds(gds: Path, top: str) -> tuple:
    """(Layout, top Cell); a missing or unreadable GDS, or one without the cell, is a ToolError."""
    gds = Path(gds)
    if not gds.is_file():
        raise ToolError(f"GDS missing: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ToolError(f"GDS unreadable: {gds}: {e}") from None
    if not ly.has_cell(top):
        raise ToolError(f"{gds}: no cell {top}")
    return ly, ly.cell(top)


def _derived_layers(ly: kdb.Layout, top: kdb.Cell) -> dict:
    """Flat layers put into the top cell for the extraction: the conducting layers as drawn, plus
    ntap (tap in the n-well), ptap (tap outside it) and pwell (the substrate)."""
    src = {n: _region(ly, top, layer(n)) for n in METALS + [WELL, CONTACT, TAP, POLY] if _has(n)}
    extent = kdb.Region()
    for li in ly.layer_indexes():
        extent += kdb.Region(top.begin_shapes_rec(li))
    nwell = src.get(WELL, kdb.Region())
    tap = src.pop(TAP, kdb.Region())
    src["ntap"] = tap & nwell
    src["ptap"] = tap - nwell
    src[SUBSTRATE] = kdb.Region(extent.bbox()) - nwell
    out = {}
    for n, r in src.items():
        li = ly.layer()                     # a new, unnamed layer: the GDS is not written back
        top.shapes(li).insert(r)
        out[n] = li
    return out


def _connections(names: set) -> list:
    pairs = [(a, b) for a, b in zip(METALS, METALS[1:])]
    pairs += [(CONTACT, "li1"), (WELL, "ntap"), ("ntap", CONTACT), (SUBSTRATE, "ptap"), ("ptap", CONTACT),
              (POLY, CONTACT)]
    return [(a, b) for a, b in pairs if a in names and b in names]


def gds_nets(gds: Path, top: str) -> GdsNets:
    ly, c = read_gds(gds, top)
    g = GdsNets(ly.dbu)
    layers = _derived_layers(ly, c)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, c, []))
    regs = {n: l2n.make_layer(li, n) for n, li in layers.items()}
    for r in regs.values():
        l2n.connect(r)
    for a, b in _connections(set(regs)):
        l2n.connect(regs[a], regs[b])
    l2n.extract_netlist()
    kept = [n for n in METALS + [WELL, SUBSTRATE] if n in regs]
    for n in kept:
        for key in label_layers(n if n != SUBSTRATE else "pwell"):
            for text, pt in _texts(ly, c, key):
                g.labels.setdefault(text, []).append(n)
                net = l2n.probe_net(regs[n], pt)
                if net is None:
                    continue          # a label off its layer: no shapes for that label
                for m in kept:
                    k = (text, m)
                    g.nets[k] = (g.nets.get(k, kdb.Region()) + l2n.shapes_of_net(net, regs[m], True)).merged()
    return g


def pr_boundary(gds: Path, top: str) -> tuple:
    """(x1, y1, x2, y2) um of the prBoundary of the top cell; ToolError when there is none."""
    ly, c = read_gds(gds, top)
    r = _region(ly, c, layer("prBoundary"))
    if r.is_empty():
        raise ToolError(f"{gds}: {top} has no prBoundary {layer('prBoundary')}")
    b = r.bbox()
    return tuple(round(v * ly.dbu, 6) for v in (b.left, b.bottom, b.right, b.top))


def _pin_region(polys: list, dbu: float) -> kdb.Region:
    r = kdb.Region()
    for pts in polys:
        r.insert(kdb.Polygon([kdb.Point(round(x / dbu), round(y / dbu)) for x, y in pts]))
    r.merge()
    return r


def off_metal(macro: Macro, g: GdsNets) -> tuple:
    """({"PIN/layer": off-metal area um2}, [reasons]) for every pin shape of the macro."""
    areas, reasons = {}, []
    drawn = set(METALS) | {WELL, SUBSTRATE}
    for pname, pin in macro.pins.items():
        for lname, polys in sorted(pin.layers.items()):
            key = f"{pname}/{lname}"
            pr = _pin_region(polys, g.dbu)
            if lname not in drawn or (lname != SUBSTRATE and not _has(lname)):
                reasons.append(f"PIN {key}: no drawn GDS layer for LEF layer {lname}")
                areas[key] = round(pr.area() * g.dbu ** 2, 6)
                continue
            net = g.nets.get((pname, lname), kdb.Region())
            a = round((pr - net).area() * g.dbu ** 2, 6)
            areas[key] = a
            if net.is_empty():
                where = g.labels.get(pname)
                reasons.append(f"PIN {key}: no drawn {lname} carries the label {pname} in the GDS"
                               + (f" (labels on {sorted(set(where))})" if where else " (no such label)"))
            elif a:
                reasons.append(f"PIN {key}: {a} um2 of the pin shape lies off the drawn {lname} of net {pname}")
    return areas, reasons
