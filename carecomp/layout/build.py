"""The gds step: draw every cell from its cells/<folder>/layout.py into its own GDS, write the
test structures (tap sandwiches and the two-row mirrored abutment array), and check each
cell GDS against the template.

    run(ctx)     -> one Verdict per cell GDS and per test structure (step "gds")
    arrays(ctx)  -> [(top, BUILD/arrays/<top>.gds)]: tit_<folder> for every non-tap cell of
                    ctx.cells (tap | cell | tap, instanced) and abut_array (two rows
                    tap | every non-tap cell | tap, the second mirrored about the VPWR line)
    check_gds(gds, top, cell=None) -> Verdict of one cell GDS
"""
from __future__ import annotations

import hashlib
import importlib.util
from pathlib import Path

import klayout.db as kdb

from carecomp import tech
from carecomp.cells import Cell, all_cells
from carecomp.verdict import Verdict, fail

STEP = "gds"
ARRAY_TOP = "abut_array"


# ---------------------------------------------------------------------------------------
# loading a generator

def layout_file(cells_dir: Path, folder: str) -> Path:
    return Path(cells_dir) / folder / "layout.py"


def load_generator(cells_dir: Path, folder: str):
    """Import cells/<folder>/layout.py by file path under a name unique to that path."""
    path = layout_file(cells_dir, folder).resolve()
    if not path.is_file():
        raise tech.ToolError(f"no layout generator for {folder}: {path} is missing")
    tag = hashlib.sha1(str(path).encode()).hexdigest()[:12]
    spec = importlib.util.spec_from_file_location(f"_carecomp_layout_{folder}_{tag}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not callable(getattr(mod, "draw", None)):
        raise tech.ToolError(f"{path} has no draw(layout) function")
    return mod


def draw_into(lay: kdb.Layout, cells_dir: Path, folder: str) -> kdb.Cell:
    """Draw one cell into lay (once: a cell already there is returned as it is)."""
    name = tech.cell_name(folder)
    have = lay.cell(name)
    if have is not None:
        return have
    cell = load_generator(cells_dir, folder).draw(lay)
    if cell is None or cell.name != name:
        got = None if cell is None else cell.name
        raise tech.ToolError(f"{folder}/layout.py drew cell {got!r}, expected {name!r}")
    return cell


def new_layout() -> kdb.Layout:
    lay = kdb.Layout()
    lay.dbu = float(tech.template()["dbu"])
    return lay


def write(lay: kdb.Layout, top: kdb.Cell, path: Path) -> Path:
    """Write top and its subcells to path (GDS, no timestamps, so reruns give equal files)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.select_cell(top.cell_index())
    lay.write(str(path), opt)
    return path


def write_cell(ctx, cell: Cell) -> Path:
    lay = new_layout()
    c = draw_into(lay, ctx.cells_dir, cell.folder)
    return write(lay, c, ctx.gds(cell))


# ---------------------------------------------------------------------------------------
# checking a GDS

def _points(shape: kdb.Shape):
    if shape.is_box():
        b = shape.box
        yield b.left, b.bottom
        yield b.right, b.top
    elif shape.is_polygon() or shape.is_simple_polygon():
        for p in shape.polygon.each_point_hull():
            yield p.x, p.y
        for h in range(shape.polygon.holes()):
            for p in shape.polygon.each_point_hole(h):
                yield p.x, p.y
    elif shape.is_path():
        for p in shape.path.each_point():
            yield p.x, p.y
        yield shape.path.width, 0
    elif shape.is_text():
        yield shape.text.x, shape.text.y


def off_grid(lay: kdb.Layout, top: kdb.Cell, grid_um: float) -> list:
    """Every shape corner, text origin and instance placement of top and its subcells that is
    not a multiple of the grid: [(cell, layer 'l/d', x_um, y_um)] (empty when all on grid)."""
    g = int(round(grid_um / lay.dbu))
    bad = []
    seen = set()
    todo = [top.cell_index()]
    while todo:
        ci = todo.pop()
        if ci in seen:
            continue
        seen.add(ci)
        c = lay.cell(ci)
        todo.extend(c.each_child_cell())
        for li in lay.layer_indexes():
            info = lay.get_info(li)
            for s in c.shapes(li).each():
                for x, y in _points(s):
                    if x % g or y % g:
                        bad.append((c.name, f"{info.layer}/{info.datatype}", x * lay.dbu, y * lay.dbu))
        for inst in c.each_inst():
            d = inst.trans.disp
            if d.x % g or d.y % g:
                bad.append((c.name, "instance", d.x * lay.dbu, d.y * lay.dbu))
    return bad


def template_layers() -> set:
    return {tuple(int(v) for v in ld) for ld in tech.template()["layers"].values()}


def used_layers(lay: kdb.Layout, top: kdb.Cell) -> set:
    out = set()
    for li in lay.layer_indexes():
        if not top.begin_shapes_rec(li).at_end():
            info = lay.get_info(li)
            out.add((info.layer, info.datatype))
    return out


def region(lay: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    l, d = tech.layer(name)
    li = lay.find_layer(l, d)
    if li is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(li)).merged()


def count_devices(lay: kdb.Layout, top: kdb.Cell) -> int:
    """Gates drawn: separate pieces of poly over diffusion."""
    return (region(lay, top, "poly") & region(lay, top, "diff")).merged().count()


def labels(lay: kdb.Layout, top: kdb.Cell) -> set:
    names = ("li1_label", "met1_label", "nwell_label", "pwell_label")
    out = set()
    for n in names:
        l, d = tech.layer(n)
        li = lay.find_layer(l, d)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                out.add(it.shape().text.string)
            it.next()
    return out


def frame_reasons(lay: kdb.Layout, top: kdb.Cell) -> tuple:
    """prBoundary and areaid.standardc both exactly the cell box (0,0)-(W,row height), W a
    whole number of sites. Returns (reasons, width_um, sites)."""
    t = tech.template()
    dbu = lay.dbu
    why = []
    prb = region(lay, top, "prBoundary")
    wd = 0 if prb.is_empty() else prb.bbox().width()
    box = kdb.Region(kdb.Box(0, 0, wd, int(round(float(t["row_height"]) / dbu)))) if wd else kdb.Region()
    if prb.is_empty():
        why.append("no prBoundary (235/4)")
    elif not (prb ^ box).is_empty():
        why.append(f"prBoundary is {prb.bbox().to_dtype(dbu)}, not the cell box (0,0;{wd * dbu:g},{t['row_height']})")
    aid = region(lay, top, "areaid_sc")
    if aid.is_empty():
        why.append("no areaid.standardc (81/4)")
    elif box.is_empty() or not (aid ^ box).is_empty():
        why.append(f"areaid.standardc is {aid.bbox().to_dtype(dbu)}, not the cell box")
    site = int(round(float(t["site"]["width"]) / dbu))
    if wd <= 0 or wd % site:
        why.append(f"width {wd * dbu:g} um is not a whole number of {t['site']['width']} um sites")
    return why, round(wd * dbu, 4), round(wd / site, 3)


def cell_rule_reasons(lay: kdb.Layout, top: kdb.Cell, cell: Cell, devices: int) -> list:
    """What cell.yaml says of the cell: no gates in tap/fill, gates in logic cells, taps only in
    the tap cell, pin labels = the cell's pins."""
    why = []
    if cell.kind in ("tap", "fill") and devices:
        why.append(f"{cell.kind} cell has {devices} gates drawn; it must have none")
    if cell.has_devices and devices == 0:
        why.append(f"{cell.kind} cell with no gate drawn")
    if cell.kind != "tap" and not region(lay, top, "tap").is_empty():
        why.append(f"{cell.kind} cell has tap (65/44) shapes; taps live only in the tap cell")
    got, want = labels(lay, top), set(cell.pin_names)
    if got != want:
        why.append(f"pin labels {sorted(got)} differ from cell.yaml pins {sorted(want)}")
    return why


def check_layout(lay: kdb.Layout, top: kdb.Cell, subject: str, report: str = "",
                 cell: Cell | None = None) -> Verdict:
    """The template checks of one drawn cell: grid, template layers only, frame; with cell,
    the rules of its cell.yaml too. Figures: width_um, sites, devices (gates drawn)."""
    grid = float(tech.template()["grid"])
    why = []
    bad = off_grid(lay, top, grid)
    if bad:
        c, ld, x, y = bad[0]
        why.append(f"{len(bad)} coordinates off the {grid} um grid, first {ld} at ({x:.4f}, {y:.4f}) in {c}")
    extra = used_layers(lay, top) - template_layers()
    if extra:
        why.append(f"layers outside the template: {sorted(extra)}")
    frame_why, width, sites = frame_reasons(lay, top)
    why += frame_why
    devices = count_devices(lay, top)
    if cell is not None:
        why += cell_rule_reasons(lay, top, cell, devices)
    figures = {"width_um": width, "sites": sites, "devices": devices}
    return Verdict(STEP, subject, not why, figures, report, why)


def check_gds(gds: Path, top: str, cell: Cell | None = None) -> Verdict:
    """Read one cell GDS and check it (grid, layers, boundary and area id, whole sites)."""
    gds = Path(gds)
    if not gds.is_file():
        return fail(STEP, top, f"GDS not written: {gds}", str(gds))
    lay = kdb.Layout()
    try:
        lay.read(str(gds))
    except Exception as e:
        return fail(STEP, top, f"unreadable GDS {gds}: {e}", str(gds))
    if abs(lay.dbu - float(tech.template()["dbu"])) > 1e-9:
        return fail(STEP, top, f"dbu {lay.dbu} is not {tech.template()['dbu']}", str(gds))
    c = lay.cell(top)
    if c is None:
        return fail(STEP, top, f"top cell {top} not in {gds}", str(gds))
    return check_layout(lay, c, top, str(gds), cell)


# ---------------------------------------------------------------------------------------
# test structures

def tap_cell(ctx) -> Cell:
    """The tap cell of ctx.cells, else the one in ctx.cells_dir."""
    for pool in (ctx.cells, all_cells(Path(ctx.cells_dir))):
        taps = [c for c in pool if c.kind == "tap"]
        if taps:
            return sorted(taps, key=lambda c: c.folder)[0]
    raise tech.ToolError(f"no tap cell (kind: tap) in {ctx.cells_dir}")


def _place_row(top: kdb.Cell, cells: list, mirror: bool) -> float:
    """Instance cells side by side from x=0; mirrored rows are flipped about y=0 then moved
    up two rows (their VPWR lies on the first row's VPWR line). Returns the row width."""
    lay = top.layout()
    h = int(round(float(tech.template()["row_height"]) / lay.dbu))
    x = 0
    for c in cells:
        t = kdb.Trans(kdb.Trans.M0, x, 2 * h) if mirror else kdb.Trans(kdb.Trans.R0, x, 0)
        top.insert(kdb.CellInstArray(c.cell_index(), t))
        x += c.bbox_per_layer(lay.layer(*tech.layer("prBoundary"))).width()
    return x * lay.dbu


def non_tap(ctx) -> list:
    return [c for c in ctx.cells if c.kind != "tap"]


def tit(ctx, cell: Cell, tap: Cell | None = None) -> tuple:
    """BUILD/arrays/tit_<folder>.gds: tap | cell | tap, instanced. Returns (top, path)."""
    tap = tap or tap_cell(ctx)
    lay = new_layout()
    tc = draw_into(lay, ctx.cells_dir, tap.folder)
    cc = draw_into(lay, ctx.cells_dir, cell.folder)
    top = lay.create_cell(f"tit_{cell.folder}")
    _place_row(top, [tc, cc, tc], mirror=False)
    return top.name, write(lay, top, Path(ctx.build) / "arrays" / f"{top.name}.gds")


def abut(ctx, tap: Cell | None = None) -> tuple:
    """BUILD/arrays/abut_array.gds: two rows tap | every non-tap cell of ctx.cells | tap, the
    second mirrored about the shared VPWR line. Returns (top, path)."""
    tap = tap or tap_cell(ctx)
    lay = new_layout()
    tc = draw_into(lay, ctx.cells_dir, tap.folder)
    row = [tc] + [draw_into(lay, ctx.cells_dir, c.folder) for c in non_tap(ctx)] + [tc]
    top = lay.create_cell(ARRAY_TOP)
    _place_row(top, row, mirror=False)
    _place_row(top, row, mirror=True)
    return ARRAY_TOP, write(lay, top, Path(ctx.build) / "arrays" / f"{ARRAY_TOP}.gds")


def pairs(ctx, path: Path) -> tuple:
    """A wider abutment test (used by tests/test_layout.py): one row per ordered pair (a, b) of
    the cells of ctx.cells and the tap, each cell as drawn or flipped about its vertical axis,
    between two taps; rows alternate plain / mirrored about the shared rail line like a placed
    block. Returns ("pairs", path)."""
    import itertools
    tap = tap_cell(ctx)
    lay = new_layout()
    folders = sorted({c.folder for c in ctx.cells} | {tap.folder})
    cells = {f: draw_into(lay, ctx.cells_dir, f) for f in folders}
    top = lay.create_cell("pairs")
    h = int(round(float(tech.template()["row_height"]) / lay.dbu))
    pb = lay.layer(*tech.layer("prBoundary"))
    r = 0
    for a, b in itertools.product(folders, folders):
        for fa, fb in itertools.product((False, True), (False, True)):
            x = 0
            for f, flip in ((tap.folder, False), (a, fa), (b, fb), (tap.folder, False)):
                c = cells[f]
                w = c.bbox_per_layer(pb).width()
                if r % 2 == 0:
                    t = kdb.Trans(kdb.Trans.M90, x + w, r * h) if flip else kdb.Trans(kdb.Trans.R0, x, r * h)
                else:
                    t = kdb.Trans(kdb.Trans.R180, x + w, (r + 1) * h) if flip else \
                        kdb.Trans(kdb.Trans.M0, x, (r + 1) * h)
                top.insert(kdb.CellInstArray(c.cell_index(), t))
                x += w
            r += 1
    return top.name, write(lay, top, path)


def arrays(ctx) -> list:
    """Write BUILD/arrays/tit_<folder>.gds for every non-tap cell of ctx.cells and
    BUILD/arrays/abut_array.gds; return [(top, path)]. Raises ToolError (or the generator's
    error) when a structure cannot be drawn."""
    tap = tap_cell(ctx)
    return [tit(ctx, c, tap) for c in non_tap(ctx)] + [abut(ctx, tap)]


def check_array(gds: Path, top: str) -> Verdict:
    """A test structure: readable, on the grid, template layers only."""
    lay = kdb.Layout()
    try:
        lay.read(str(gds))
    except Exception as e:
        return fail(STEP, top, f"unreadable GDS {gds}: {e}", str(gds))
    c = lay.cell(top)
    if c is None:
        return fail(STEP, top, f"top cell {top} not in {gds}", str(gds))
    why = []
    bad = off_grid(lay, c, float(tech.template()["grid"]))
    if bad:
        why.append(f"{len(bad)} coordinates off the grid, first {bad[0]}")
    extra = used_layers(lay, c) - template_layers()
    if extra:
        why.append(f"layers outside the template: {sorted(extra)}")
    prb = region(lay, c, "prBoundary")
    figs = {"width_um": round(prb.bbox().width() * lay.dbu, 4), "instances": c.child_instances()}
    return Verdict(STEP, top, not why, figs, str(gds), why)


# ---------------------------------------------------------------------------------------
# the step

def cell_verdict(ctx, cell: Cell) -> Verdict:
    try:
        gds = write_cell(ctx, cell)
    except Exception as e:
        return fail(STEP, cell.name, f"could not draw {cell.folder}: {type(e).__name__}: {e}")
    return check_gds(gds, cell.name, cell)


def _structure(subject: str, make) -> Verdict:
    try:
        top, path = make()
    except Exception as e:
        return fail(STEP, subject, f"could not build {subject}: {type(e).__name__}: {e}")
    return check_array(path, top)


def run(ctx) -> list:
    verdicts = [cell_verdict(ctx, c) for c in ctx.cells]
    try:
        tap = tap_cell(ctx)
    except Exception as e:
        why = f"no tap cell for the test structures: {e}"
        return verdicts + [fail(STEP, s, why) for s in [f"tit_{c.folder}" for c in non_tap(ctx)] + [ARRAY_TOP]]
    for c in non_tap(ctx):
        verdicts.append(_structure(f"tit_{c.folder}", lambda c=c: tit(ctx, c, tap)))
    verdicts.append(_structure(ARRAY_TOP, lambda: abut(ctx, tap)))
    return verdicts
