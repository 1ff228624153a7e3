"""The LEF gate (step "lef"): a verdict per cell, and one for the merged library LEF.

For each cell:
 (a) regeneration: Magic writes the LEF from the cell's GDS (carecomp.lef.write); the committed
     cells/<folder>/carecomp_sc__<folder>.lef must equal it: every macro attribute, every pin's
     DIRECTION/USE/SHAPE/ANTENNA values, and per pin and layer (and OBS per layer) the merged
     regions, XOR area zero on the grid tolerances.lef_grid_um (carecomp.lef.diff);
 (b) pins on metal: every pin shape of the committed LEF lies on drawn GDS shapes of its own
     net (carecomp.lef.onmetal);
 (c) the committed macro: SIZE and ORIGIN equal the GDS prBoundary, SITE the rule table's site,
     CLASS the kind's class, SYMMETRY and FOREIGN as written, every cell.yaml pin present with
     its direction and use, and no other pin;
 (d) pin layer: every signal pin of the committed and of the regenerated LEF has PORT geometry
     on the rule table's pin_layer and on no other layer (carecomp.lef.pinlayer).
Any part that cannot run (missing file, Magic missing or failing, unparsed LEF) fails the cell.
Then the regenerated LEFs of ctx.cells are merged into BUILD/lef/carecomp_sc.lef (for OpenROAD).
"""
from __future__ import annotations

import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spec
from ..cells import Cell, all_cells
from ..tech import ToolError, library
from ..verdict import Verdict, fail
from . import diff, merge, onmetal, pinlayer, write

STEP = "lef"


def committed_lef(cells_dir: Path, cell: Cell) -> Path:
    return Path(cells_dir) / cell.folder / f"{cell.name}.lef"


def attribute_reasons(m: diff.Macro, cell: Cell, boundary: tuple, grid: float) -> list:
    """(c): the committed macro against the cell's GDS prBoundary, the rule table and cell.yaml."""
    out = []
    g = lambda v: diff.grid_units(v, grid, f"{cell.name} SIZE/ORIGIN")  # noqa: E731
    x1, y1, x2, y2 = boundary
    if not m.size or tuple(map(g, m.size)) != (g(x2 - x1), g(y2 - y1)):
        out.append(f"SIZE {m.size} is not the prBoundary {x2 - x1:.3f} x {y2 - y1:.3f}")
    ox, oy = m.origin if len(m.origin) == 2 else (None, None)
    if ox is None or (g(-ox), g(-oy)) != (g(x1), g(y1)):
        out.append(f"ORIGIN {m.origin} does not put the prBoundary corner ({x1}, {y1}) at 0 0")
    if m.site != write.site():
        out.append(f"SITE {m.site or '-'} is not {write.site()}")
    if m.cls != write.lef_class(cell):
        out.append(f"CLASS {m.cls or '-'} is not {write.lef_class(cell)} (kind {cell.kind})")
    if m.symmetry != tuple(sorted(write.SYMMETRY.split())):
        out.append(f"SYMMETRY {' '.join(m.symmetry) or '-'} is not {write.SYMMETRY}")
    if not m.foreign or m.foreign[0] != cell.name:
        out.append(f"FOREIGN {m.foreign[0] if m.foreign else '-'} is not {cell.name}")
    for p in cell.pins:
        lp = m.pins.get(p.name)
        if lp is None:
            out.append(f"PIN {p.name} of cell.yaml missing from the LEF")
            continue
        if lp.direction != p.direction.upper():
            out.append(f"PIN {p.name} DIRECTION {lp.direction or '-'} is not {p.direction.upper()}")
        if lp.use != p.use.upper():
            out.append(f"PIN {p.name} USE {lp.use or '-'} is not {p.use.upper()}")
        if not lp.layers:
            out.append(f"PIN {p.name} has no PORT shape")
    for extra in sorted(set(m.pins) - set(cell.pin_names)):
        out.append(f"PIN {extra} is not a pin of cell.yaml")
    return out


def check_cell(cell: Cell, committed: Path, gds: Path, regen: Path) -> Verdict:
    """(a) + (b) + (c) for one cell; regen is where the regenerated LEF is written."""
    grid = spec.tol("lef_grid_um")
    reasons, figures = [], {}
    regen_macro = None
    try:        # regenerate first: the LEF is written even when the committed one is missing
        write.write_lef(gds, cell, regen)
        regen_macro = diff.read_macro(regen, cell.name)
    except ToolError as e:
        reasons.append(f"regeneration: {e}")
    try:
        mine = diff.read_macro(committed, cell.name)
        others = sorted(set(diff.read_lef(committed)) - {cell.name})
        if others:
            reasons.append(f"committed LEF holds other macros too: {others}")
    except ToolError as e:
        v = fail(STEP, cell.name, f"committed LEF: {e}", str(committed))
        v.reasons += reasons
        return v
    figures["pins"] = len(mine.pins)
    # (a) the committed LEF against the regenerated one
    if regen_macro is not None:
        try:
            d = diff.compare(mine, regen_macro, grid)
            worst, wv = d.xor_max
            figures.update(xor_area_um2=d.xor_total_um2, xor_area_max_um2=wv, xor_worst=worst or "-",
                           xor_by_item=d.xor_um2)
            reasons += [f"regenerated LEF differs: {r}" for r in d.reasons()]
        except ToolError as e:
            reasons.append(f"compare: {e}")
    # (b) pins on drawn metal of their own net
    try:
        areas, why = onmetal.off_metal(mine, onmetal.gds_nets(gds, cell.name))
        worst, wv = diff.greatest(areas)
        figures.update(pin_off_metal_um2=round(sum(areas.values()), 6), pin_off_metal_max_um2=wv,
                       pin_off_metal_worst=worst or "-", off_metal_by_pin=areas)
        reasons += why
        if not areas:
            reasons.append("the committed LEF has no pin shapes to check")
    except ToolError as e:
        reasons.append(f"pin-on-metal: {e}")
    # (c) size, site, class, pins of cell.yaml
    try:
        reasons += attribute_reasons(mine, cell, onmetal.pr_boundary(gds, cell.name), grid)
    except ToolError as e:
        reasons.append(f"attributes: {e}")
    # (d) signal pins on the pin layer alone, in the committed LEF and in Magic's regenerated one
    try:
        layer = pinlayer.pin_layer()
        reasons += [f"pin layer: {r}" for r in pinlayer.reasons(mine, cell, layer)]
        if regen_macro is not None:
            reasons += [f"pin layer (regenerated LEF): {r}" for r in pinlayer.reasons(regen_macro, cell, layer)]
    except ToolError as e:
        reasons.append(f"pin layer: {e}")
    return Verdict(STEP, cell.name, not reasons, figures, str(committed), reasons)


def _one(ctx, cell: Cell) -> Verdict:
    try:
        return check_cell(cell, committed_lef(ctx.cells_dir, cell), ctx.gds(cell),
                          write.lef_path(ctx.build, cell))
    except Exception as e:  # a crash fails the cell, never passes it
        return fail(STEP, cell.name, f"LEF check crashed: {type(e).__name__}: {e}")


def library_verdict(ctx) -> Verdict:
    """The merged LEF of the regenerated cell LEFs, for OpenROAD (no SITE definition in it)."""
    subject = library()
    out = merge.merged_path(ctx.build)
    try:
        merge.merge([write.lef_path(ctx.build, c) for c in ctx.cells], out)
        macros = diff.read_lef(out)
    except ToolError as e:
        return fail(STEP, subject, f"merged LEF: {e}", str(out))
    missing = sorted({c.name for c in ctx.cells} - set(macros))
    reasons = [f"merged LEF lacks {m}" for m in missing]
    return Verdict(STEP, subject, not reasons, {"macros": len(macros)}, str(out), reasons)


def run(ctx) -> list:
    if not ctx.cells:
        return [fail(STEP, "*", "no cells to check")]
    with ThreadPoolExecutor(max_workers=max(1, ctx.jobs)) as ex:
        verdicts = list(ex.map(lambda c: _one(ctx, c), ctx.cells))
    return verdicts + [library_verdict(ctx)]


def update_views(build: Path, cells_dir: Path | None = None) -> list:
    """Copy each regenerated LEF over the committed one (make update-views); returns the paths.
    A cell with no regenerated LEF is a ToolError (nothing is copied then)."""
    from .. import CELLS_DIR
    cells_dir = Path(cells_dir or CELLS_DIR)
    cells = all_cells(cells_dir)
    pairs = [(write.lef_path(Path(build), c), committed_lef(cells_dir, c)) for c in cells]
    missing = [str(s) for s, _ in pairs if not s.is_file()]
    if missing:
        raise ToolError(f"no regenerated LEF (run the lef step first): {missing}")
    for src, dst in pairs:
        shutil.copyfile(src, dst)
    return [d for _, d in pairs]
