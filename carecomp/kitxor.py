"""Not a kit cell (step "kitxor").

Each cell's GDS is compared on diffusion, poly, li1 and met1 (docs/spec.yaml kitxor.layers) with
every cell of the kit libraries on this machine: sky130_fd_sc_hd and sky130_fd_sc_hdll under
$PDK_ROOT, and the sky130_fd_sc_hs GDS of $FLOW_HOME/platforms/sky130hs, in all eight
orientations. Every cell's layers are merged and moved so that the lower-left corner of their
joint bounding box is at (0, 0); then
  exact      the candidate's fingerprint (a hash of its merged polygons) equals a kit cell's;
  near copy  sum over the layers of XOR area / sum of union area is under kitxor.near_copy_ratio,
             computed against every kit cell that the area bound does not rule out (ratio_bound:
             a kit cell whose per-layer areas alone put the ratio at or over the limit cannot be
             near), with the two bounding boxes aligned at each of their four corners and at
             their centres (the least ratio counts). A copy padded unequally on two opposite
             sides aligns at none of these: that case is not caught (listed on UNMET.md).
Either is a failure. A kit library that reads as zero cells fails too: a missing kit is not a pass.
The kits are read once per process (cached) and every cell is compared in one call.
"""
from __future__ import annotations

import hashlib
import os
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from . import spec, tech
from .tech import ToolError
from .verdict import Verdict, fail

STEP = "kitxor"
DBU_TOL = 1e-6              # a GDS dbu within this (relative) of the project's is taken as equal
ORIENTATIONS = [kdb.Trans(rot, mirror, 0, 0) for mirror in (False, True) for rot in range(4)]


def kit_libraries() -> list:
    """[(library, GDS path)]: the kit libraries read at run time. A missing one raises ToolError."""
    root = tech.pdk_root()
    pdk = tech.pdk_dir()                      # ToolError for a kit that is not there (nokit)
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise ToolError("FLOW_HOME is not set (the sky130_fd_sc_hs GDS is read from it)")
    cands = {
        "sky130_fd_sc_hd": [pdk / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
                            root / "sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"],
        "sky130_fd_sc_hdll": [pdk / "libs.ref/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds",
                              root / "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds"],
        "sky130_fd_sc_hs": [Path(flow) / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"],
    }
    out = []
    for lib, paths in cands.items():
        found = [p for p in paths if p.is_file()]
        if not found:
            raise ToolError(f"kit library {lib} GDS not found (looked for {', '.join(map(str, paths))})")
        out.append((lib, found[0]))
    return out


def layers() -> list:
    """[(name, (layer, datatype))] of the compared layers, from docs/spec.yaml."""
    return [(n, tech.layer(n)) for n in spec.spec()["kitxor"]["layers"]]


def near_copy_ratio() -> float:
    return float(spec.spec()["kitxor"]["near_copy_ratio"])


# ---- geometry: a cell as its merged, normalised layers ----------------------------------------

@dataclass
class Shape:
    """One cell on the compared layers, merged and moved to the origin (project dbu)."""
    name: str
    regions: tuple                  # one kdb.Region per compared layer
    w: int = 0
    h: int = 0
    fp: str = ""

    @property
    def area(self) -> int:
        return sum(r.area() for r in self.regions)

    @property
    def areas(self) -> tuple:
        """Area per compared layer (the same in every orientation)."""
        return tuple(r.area() for r in self.regions)


def fingerprint(regions) -> str:
    h = hashlib.sha1()
    for i, r in enumerate(regions):
        h.update(f"L{i}:".encode())
        for s in sorted(str(p) for p in r.each()):
            h.update(s.encode())
            h.update(b";")
    return h.hexdigest()


def normalise(name: str, regions) -> Shape:
    """Move the regions so that the lower-left of their joint bbox is (0, 0); fingerprint them."""
    box = kdb.Box()
    for r in regions:
        box += r.bbox()
    if box.empty():
        return Shape(name, tuple(regions))
    t = kdb.Trans(-box.left, -box.bottom)
    regs = tuple(r.transformed(t) for r in regions)
    return Shape(name, regs, box.width(), box.height(), fingerprint(regs))


def cell_regions(layout: kdb.Layout, cell: kdb.Cell, lays, dbu: float) -> list:
    """Merged regions of a cell (hierarchy flattened) on each compared layer, in units of dbu."""
    f = layout.dbu / dbu
    scale = None if abs(f - 1.0) < DBU_TOL else kdb.ICplxTrans(f)   # the hs GDS dbu quirk
    out = []
    for _, (ln, dt) in lays:
        li = layout.find_layer(ln, dt)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        if scale is not None:
            r = r.transformed(scale)
        out.append(r.merged())
    return out


def oriented(shape: Shape, t: kdb.Trans) -> Shape:
    return normalise(shape.name, [r.transformed(t) for r in shape.regions])


# ---- the kits ---------------------------------------------------------------------------------

@dataclass
class Kit:
    cells: list = field(default_factory=list)        # Shape of every kit cell with geometry
    read: dict = field(default_factory=dict)         # library -> cells read (with geometry)
    by_fp: dict = field(default_factory=dict)        # fingerprint -> [kit cell names]


def load_library(lib: str, path: Path, lays, dbu: float) -> list:
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as e:
        raise ToolError(f"kit library {lib}: cannot read {path}: {e}") from None
    shapes = [normalise(cell.name, cell_regions(layout, cell, lays, dbu)) for cell in layout.each_cell()]
    shapes = [s for s in shapes if s.w and s.h]          # cells with geometry on the compared layers
    if not shapes:
        raise ToolError(f"kit library {lib} reads as zero cells with geometry on "
                        f"{[n for n, _ in lays]} from {path}: a missing kit is not a pass")
    return shapes


@lru_cache(maxsize=4)
def _load(libs: tuple, lay_key: tuple, dbu: float) -> Kit:
    lays = [(n, tuple(ld)) for n, ld in lay_key]
    kit = Kit()
    for lib, path, _mtime in libs:
        shapes = load_library(lib, Path(path), lays, dbu)
        kit.read[lib] = len(shapes)
        for s in shapes:
            kit.cells.append(s)
            kit.by_fp.setdefault(s.fp, []).append(s.name)
    return kit


def load_kits(libs: list | None = None) -> Kit:
    """Every kit library read once per process (cached on path and file time)."""
    libs = kit_libraries() if libs is None else libs
    key = tuple((lib, str(p), Path(p).stat().st_mtime if Path(p).exists() else 0) for lib, p in libs)
    for lib, p, mt in key:
        if not mt:
            raise ToolError(f"kit library {lib} GDS not found: {p}")
    lay_key = tuple((n, tuple(ld)) for n, ld in layers())
    return _load(key, lay_key, float(tech.template()["dbu"]))


# ---- comparing one cell -----------------------------------------------------------------------

@dataclass
class Match:
    ratio: float          # sum XOR area / sum union area
    kit_cell: str
    orientation: str


def xor_ratio(a: Shape, b: Shape, dx: int = 0, dy: int = 0) -> float:
    """sum over the layers of XOR area / union area, with a moved by (dx, dy)."""
    t = kdb.Trans(dx, dy)
    xor = union = 0
    for ra, rb in zip(a.regions, b.regions):
        if dx or dy:
            ra = ra.transformed(t)
        xor += (ra ^ rb).area()
        union += (ra | rb).area()
    return xor / union if union else 0.0


def aligned_ratio(a: Shape, b: Shape) -> float:
    """The least XOR ratio of a against b with their bboxes aligned at each of the four corners
    and at their centres (a shape added beyond one side of a copied cell moves one corner, not
    the opposite one; one added equally on two opposite sides keeps the centre). The centre is
    rounded down to the 5 nm grid."""
    g = max(1, int(round(float(tech.template()["grid"]) / float(tech.template()["dbu"]))))
    cx, cy = ((b.w - a.w) // 2) // g * g, ((b.h - a.h) // 2) // g * g
    offsets = {(0, 0), (b.w - a.w, 0), (0, b.h - a.h), (b.w - a.w, b.h - a.h), (cx, cy)}
    return min(xor_ratio(a, b, dx, dy) for dx, dy in sorted(offsets))


def ratio_bound(a: Shape, b: Shape) -> float:
    """A lower bound of the XOR ratio of a against b in any orientation and offset: per layer the
    XOR area is at least |area(a) - area(b)| and the union at most area(a) + area(b). A kit cell
    whose bound is at or over the limit cannot be a near copy, so it need not be XORed (a sound
    screen: it never passes over a kit cell that could be under the limit)."""
    num = sum(abs(x - y) for x, y in zip(a.areas, b.areas))
    den = sum(x + y for x, y in zip(a.areas, b.areas))
    return num / den if den else 0.0


def least(matches) -> Match | None:
    """The match with the least ratio (the closest kit cell); ties keep the first seen."""
    best = None
    for m in matches:
        if best is None or m.ratio < best.ratio:
            best = m
    return best


ORIENTATION_NAMES = ["r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135"]


def orientation_name(t: kdb.Trans) -> str:
    return ORIENTATION_NAMES[t.rot]


def screen(cand: Shape, kit: Kit, limit: float) -> tuple:
    """(kit cells to XOR, the least ratio_bound of the rest or None): the rest cannot be near."""
    near, bounds = [], []
    for k in kit.cells:
        b = ratio_bound(cand, k)
        if b < limit:
            near.append(k)
        else:
            bounds.append(b)
    return near, (min(bounds) if bounds else None)


def compare(cand: Shape, kit: Kit, limit: float | None = None) -> tuple:
    """(exact matches [(kit cell, orientation)], every ratio computed [Match]) over 8 orientations;
    kit cells whose ratio_bound is at or over the limit are screened out (they cannot be near)."""
    limit = near_copy_ratio() if limit is None else limit
    near, _ = screen(cand, kit, limit)
    exact, ratios = [], []
    for t in ORIENTATIONS:
        o = oriented(cand, t)
        exact += [(name, orientation_name(t)) for name in kit.by_fp.get(o.fp, [])]
        for k in near:
            ratios.append(Match(aligned_ratio(o, k), k.name, orientation_name(t)))
    return exact, ratios


def judge(exact: list, best: Match | None, limit: float) -> tuple:
    """(passed, reasons): any exact match, or a least ratio under the limit, fails."""
    reasons = []
    if exact:
        reasons.append(f"equal to kit cell {exact[0][0]} (orientation {exact[0][1]})"
                       + (f" and {len(exact) - 1} more" if len(exact) > 1 else ""))
    if best is not None and best.ratio < limit:
        reasons.append(f"near copy of kit cell {best.kit_cell} (orientation {best.orientation}): "
                       f"XOR/union {best.ratio:.5f} < {limit}")
    return not reasons, reasons


def check_cell(gds, top: str, kit: Kit, subject: str | None = None, report: Path | None = None) -> Verdict:
    """Compare cell `top` of `gds` with the loaded kits. Never raises."""
    subject = subject or top
    limit = near_copy_ratio()
    try:
        gds = Path(gds)
        if not gds.is_file():
            raise ToolError(f"GDS file missing: {gds}")
        layout = kdb.Layout()
        layout.read(str(gds))
        if not layout.has_cell(top):
            raise ToolError(f"{gds} holds no cell named {top}")
        cand = normalise(top, cell_regions(layout, layout.cell(top), layers(), float(tech.template()["dbu"])))
        if not cand.area:
            raise ToolError(f"{top} has nothing on the compared layers {[n for n, _ in layers()]}")
        exact, ratios = compare(cand, kit, limit)
        near, rest_bound = screen(cand, kit, limit)
    except ToolError as e:
        return fail(STEP, subject, str(e))
    except Exception as e:
        return fail(STEP, subject, f"cannot read {gds}: {type(e).__name__}: {e}")
    best = least(ratios)
    passed, reasons = judge(exact, best, limit)
    # least_xored_*: the closest of the kit cells that were XORed (those the area bound did not rule
    # out); a screened-out kit cell may have a lower true ratio, but its bound (least_screen_bound
    # is the least of them) is already at or over the limit, which is all the verdict needs.
    figures = {
        "least_xored_ratio": None if best is None else round(best.ratio, 6),
        "least_xored_kit_cell": None if best is None else best.kit_cell,
        "least_xored_orientation": None if best is None else best.orientation,
        "compared": len(ratios),
        "screened_out": len(kit.cells) - len(near),
        "least_screen_bound": None if rest_bound is None else round(rest_bound, 6),
        "exact": [f"{n} {o}" for n, o in exact],
        "kit_cells_read": dict(kit.read),
        "limit": limit,
    }
    if best is None:
        reasons.append(f"every kit cell's area bound is at or over {limit}: none can be a near copy")
    if report is not None:
        write_report(report, top, figures, ratios)
    return Verdict(STEP, subject, passed, figures, str(report or ""), reasons)


def write_report(path: Path, top: str, figures: dict, ratios: list, rows: int = 10) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# kit XOR of {top} on {', '.join(n for n, _ in layers())}; limit {figures['limit']}",
             f"# kit cells read: {figures['kit_cells_read']}",
             f"# exact: {figures['exact'] or 'none'}",
             f"# {figures['compared']} comparisons of kit cells under the area bound; the {rows} closest:",
             "# ratio\tkit cell\torientation"]
    for m in sorted(ratios, key=lambda m: (m.ratio, m.kit_cell, m.orientation))[:rows]:
        lines.append(f"{m.ratio:.6f}\t{m.kit_cell}\t{m.orientation}")
    path.write_text("\n".join(lines) + "\n")


def run(ctx) -> list:
    try:
        kit = load_kits()
    except (ToolError, OSError) as e:
        return [fail(STEP, c.name, str(e)) for c in ctx.cells] or [fail(STEP, "*", str(e))]
    out = []
    for c in ctx.cells:
        rep = ctx.cell_dir(c) / STEP / f"{c.name}.kitxor.txt"
        out.append(check_cell(ctx.gds(c), c.name, kit, c.name, rep))
    return out
