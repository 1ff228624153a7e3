"""The Liberty step: characterise every cell of ctx.cells at both corners, write
BUILD/liberty/<libname>.lib, and gate the committed Liberty (ctx.lib_dir) against it.

Verdicts: one per (cell, corner), subject "<cell>/<corner>", and one for OpenSTA reading the
files ("liberty_opensta"). A (cell, corner) verdict passes when
  (a) regeneration: every figure of the committed file for the cell lies within
      tolerances.liberty_regen_rel (time figures: or liberty_regen_abs_ns, whichever is larger;
      capacitances, powers, areas and indices: the relative tolerance only) of the regenerated
      one, and both files hold the same groups, tables and indices (a missing one fails);
  (b) the check bench (carecomp.char.check: its own decks, PWL stimulus, time windows, .tran
      settings and settle rule; measurement, energy and charge integration from the waveforms
      ngspice writes, in Python; its own arcs and side states from the cell's function and its
      own worst case over them) re-simulates every arc of the cell under every sensitising side
      state, at the bench point and at the table's far point (largest index_1, largest
      index_2): cell_rise, cell_fall, rise_transition, fall_transition within resim_rel or
      resim_abs_ns of the committed table, rise_power and fall_power within
      liberty_check_energy_rel, and timing_sense equal to the direction measured;
  (c) the same bench's input capacitance (rise, fall, mean; from the C-only extraction, the
      rest from the R+C one) within liberty_check_cap_rel, and its leakage per input state and
      their mean within liberty_check_leakage_rel of leakage_power and cell_leakage_power. It
      shares with the characterisation only the extracted netlists, the kit's models, the
      corners, indices, thresholds and bench point of docs/spec.yaml, and the pin binding
      VPB = VPWR, VNB = VGND. Each tolerance must be tight enough to catch a factor of 2 at the
      point checked (else the check fails as too loose);
  (d) tt only: the specify region of cells/<folder>/<name>.v equals the text generated from the
      committed tt Liberty (cell_rise, cell_fall at the bench point, in ns);
  (e) the area equals the committed LEF's SIZE width x height (Magic's view of the GDS).
"""
from __future__ import annotations

import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spec as specmod
from ..cells import Cell
from ..tech import ToolError, template
from ..tools import need, run as run_tool
from ..verdict import Verdict, fail
from . import bench as B
from . import sweep as S
from .writer import (arc_tables, area_um2, greatest, lib_text, pin_caps,  # noqa: F401 (tests read them here)
                     sdc_max_transition, worst_table)
from . import libfile as LF
from . import check as IB
from .check.judge import bench_checks, check_value, factor2_ok  # noqa: F401 (the gate's (b)/(c))

STEP = "liberty"
SPECIFY_BEGIN = "// BEGIN SPECIFY"
SPECIFY_END = "// END SPECIFY"


# ------------------------------------------------------------------------------------ tolerances

def tol(name: str) -> float:
    try:
        return specmod.tol(name)
    except KeyError:
        raise ToolError(f"docs/spec.yaml has no tolerances.{name}") from None


def bench_point() -> tuple:
    """(slew ns, load pF) of the bench point, docs/spec.yaml bench."""
    b = specmod.spec()["bench"]
    return float(b["input_slew_ns"]), float(b["load_pf"])


# ------------------------------------------------------------------------------------ geometry

def cell_width(gds: Path, name: str) -> float:
    """Width (um) of the cell's prBoundary (235/4), else of its areaid.standardc (81/4)."""
    import klayout.db as kdb
    if not Path(gds).is_file():
        raise ToolError(f"cell GDS missing (run the gds step): {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(name)
    if c is None:
        raise ToolError(f"no cell {name} in {gds}")
    for lname in ("prBoundary", "areaid_sc"):
        ln, dt = template()["layers"][lname]
        li = ly.find_layer(ln, dt)
        if li is not None:
            box = c.dbbox_per_layer(li)
            if not box.empty():
                return round(box.width(), 4)
    raise ToolError(f"{gds}: cell {name} has neither prBoundary nor areaid.standardc to take its width from")


# ------------------------------------------------------------------------------------ specify

def specify_text(lib: LF.Group, cell: Cell) -> list:
    """The lines between the specify markers: one (in => out) = (rise, fall) path per arc, the
    committed tt Liberty's cell_rise and cell_fall at the bench point, in ns."""
    s, c = bench_point()
    cells = LF.cells_of(lib)
    if cell.name not in cells:
        raise LF.LibertyError(f"{cell.name} is not in the Liberty file")
    lc = cells[cell.name]
    out = ["  specify"]
    for pin in sorted(cell.outputs):
        p = LF.pin_of(lc, pin)
        for t in sorted(p.sub("timing"), key=lambda g: g.attr("related_pin", "")):
            rise = LF.table(t, "cell_rise").at(s, c)
            fall = LF.table(t, "cell_fall").at(s, c)
            out.append(f"    ({t.attr('related_pin')} => {pin}) = ({rise:.4f}, {fall:.4f});")
    out.append("  endspecify")
    return out


def specify_region(vfile: Path) -> tuple:
    """(lines, begin index, end index) of a Verilog file's generated region."""
    if not Path(vfile).is_file():
        raise ToolError(f"Verilog model missing: {vfile}")
    lines = Path(vfile).read_text().splitlines()
    b = [i for i, ln in enumerate(lines) if ln.strip().startswith(SPECIFY_BEGIN)]
    e = [i for i, ln in enumerate(lines) if ln.strip().startswith(SPECIFY_END)]
    if len(b) != 1 or len(e) != 1 or e[0] < b[0]:
        raise ToolError(f"{vfile}: needs one '{SPECIFY_BEGIN}' line and one '{SPECIFY_END}' line after it")
    return lines, b[0], e[0]


def specify_diffs(vfile: Path, want: list) -> list:
    lines, b, e = specify_region(vfile)
    have = lines[b + 1:e]
    if have == want:
        return []
    return [f"{Path(vfile).name}: specify region {have!r} differs from the one generated from the "
            f"committed tt Liberty {want!r} (run `make update-views`)"]


# ------------------------------------------------------------------------------------ OpenSTA

def opensta_read(libs: list, rundir: Path) -> tuple:
    """(problems, log): OpenSTA reads each file; any Warning or Error line is a problem."""
    need("sta")
    rundir.mkdir(parents=True, exist_ok=True)
    probs = []
    for k, lib in enumerate(libs):
        if not Path(lib).is_file():
            probs.append(f"Liberty file missing: {lib}")
            continue
        tcl = rundir / f"read_{k}.tcl"
        tcl.write_text(f"read_liberty {{{lib}}}\nputs \"READ-OK\"\n")
        p = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], rundir, f"read_{k}.log")
        text = p.stdout + p.stderr
        bad = [ln for ln in text.splitlines() if re.search(r"\b(Warning|Error)\b", ln)]
        if bad or "READ-OK" not in text or p.returncode != 0:
            probs.append(f"OpenSTA on {lib}: {'; '.join(bad[:5]) or 'did not finish reading'} (exit {p.returncode})")
    return probs


# ------------------------------------------------------------------------------------ checks

def regen_diffs(committed: LF.Group, regenerated: LF.Group, cell: str) -> list:
    c = LF.flatten(committed)
    r = LF.flatten(regenerated)
    # the library group's own attributes are compared too (key prefix without a cell)
    d = LF.compare(c, r, [cell], tol("liberty_regen_rel"), tol("liberty_regen_abs_ns"))
    return [str(x) for x in d]


# ------------------------------------------------------------------------------------ the step

def lib_path(folder: Path, cor: B.Corner) -> Path:
    return Path(folder) / f"{cor.libname}.lib"


def read_lib(path: Path) -> LF.Group:
    if not Path(path).is_file():
        raise ToolError(f"Liberty file missing: {path}")
    text = Path(path).read_text()
    if not text.strip():
        raise ToolError(f"Liberty file empty: {path}")
    try:
        return LF.parse(text)
    except LF.LibertyError as e:
        raise ToolError(f"{path}: {e}") from None


def bench_corners(cors: list) -> list:
    """The check bench's own corners (read by it from docs/spec.yaml) of the names in cors."""
    names = [c.name for c in cors]
    mine = [c for c in IB.corners() if c.name in names]
    if [c.name for c in mine] != names:
        raise ToolError(f"check bench corners {[c.name for c in mine]} are not {names}")
    return mine


def run_pool(jobs_char: list, jobs_bench: list, workers: int) -> tuple:
    """The characterisation's and the check bench's jobs in one pool of `workers` threads (each
    job one ngspice process with one thread); returns both lists finished."""
    need("ngspice")
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        fc = [ex.submit(S.run_ngspice, j) for j in jobs_char]
        fb = [ex.submit(IB.run_job, j) for j in jobs_bench]
        return [f.result() for f in fc], [f.result() for f in fb]


def characterise(ctx, cors: list) -> tuple:
    """Run the batched characterisation and the check bench (carecomp.char.check) in one pool.
    Returns (char {corner: {cell: entry}}, bench {corner: {cell: result}}, errors {(cell, corner): reason})."""
    errors = {}
    jobs_char, jobs_bench = [], []
    logic = [c for c in ctx.cells if c.has_devices]          # logic and tie cells
    for cell in logic:
        rundir = ctx.cell_dir(cell) / "liberty"
        try:
            jobs_char += S.char_jobs(ctx.build, [cell], cors, lambda c: rundir)
            jobs_bench += IB.jobs(ctx.build, cell, bench_corners(cors), rundir)
        except ToolError as e:
            for cor in cors:
                errors[(cell.name, cor.name)] = str(e)
    done_char, done_bench = run_pool(jobs_char, jobs_bench, ctx.jobs)
    char = {cor.name: {} for cor in cors}
    bres = {cor.name: {} for cor in cors}
    for cell in logic:
        for cor in cors:
            if (cell.name, cor.name) in errors:
                continue
            try:
                char[cor.name].update(S.collect([cell], [cor], done_char)[cor.name])
                bres[cor.name][cell.name] = IB.collect(cell, cor, done_bench)
            except ToolError as e:
                errors[(cell.name, cor.name)] = str(e)
    return char, bres, errors


def regenerate(ctx, cors: list) -> tuple:
    """Characterise and write BUILD/liberty/<libname>.lib per corner (and the raw results as JSON)."""
    out = ctx.step_dir("liberty")
    char, bres, errors = characterise(ctx, cors)
    widths = {}
    for cell in ctx.cells:
        try:
            widths[cell.name] = cell_width(ctx.gds(cell), cell.name)
        except ToolError as e:
            for cor in cors:
                errors.setdefault((cell.name, cor.name), str(e))
    for cor in cors:
        ok = [c for c in ctx.cells if c.name in widths and (not c.has_devices or c.name in char[cor.name])]
        lib_path(out, cor).write_text(lib_text(cor, ok, char[cor.name], widths))
        (out / f"char_{cor.name}.json").write_text(json.dumps(char[cor.name], indent=1, sort_keys=True))
        (out / f"bench_{cor.name}.json").write_text(json.dumps(bres[cor.name], indent=1, sort_keys=True))
    return char, bres, errors


def lef_area(cells_dir: Path, cell: Cell) -> float:
    """SIZE width x height of the committed LEF view (written by Magic from the GDS): the area's
    independent source."""
    lef = Path(cells_dir) / cell.folder / f"{cell.name}.lef"
    if not lef.is_file():
        raise ToolError(f"committed LEF missing (the area's independent source): {lef}")
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(), re.M)
    if not m:
        raise ToolError(f"{lef}: no SIZE statement")
    return float(m.group(1)) * float(m.group(2))


def area_diffs(lib: LF.Group, cell: Cell, cells_dir: Path) -> list:
    lc = LF.cells_of(lib).get(cell.name)
    if lc is None or lc.attr("area") is None:
        return [f"{cell.name}: no area in the committed Liberty"]
    a, want = float(lc.attr("area")), lef_area(cells_dir, cell)
    return [] if abs(a - want) <= 1e-6 else [f"area {a} is not the LEF's SIZE product {want:.6f}"]


def gate_cell(cell: Cell, cor: B.Corner, committed: LF.Group | None, regenerated: LF.Group | None,
              bres: dict | None, cells_dir: Path, report: str) -> Verdict:
    subject = f"{cell.name}/{cor.name}"
    probs, figs = [], {}
    if committed is None or regenerated is None:
        raise ToolError("no Liberty to compare")
    d = regen_diffs(committed, regenerated, cell.name)
    figs["regen_diffs"] = len(d)
    probs += [f"(a) {x}" for x in d[:20]] + ([f"(a) ... {len(d) - 20} more"] if len(d) > 20 else [])
    probs += [f"(e) {x}" for x in area_diffs(committed, cell, cells_dir)]
    if cell.has_devices:
        if bres is None:
            raise ToolError("no check-bench result")
        probs += [f"(b/c) {x}" for x in bench_checks(cell, committed, bres, figs)]
        tables = LF.cells_of(regenerated)[cell.name] if cell.name in LF.cells_of(regenerated) else None
        if tables is not None and cell.inputs:                # a tie cell has no timing arc
            figs["worst_delay_ns"] = round(greatest(
                x for p in tables.sub("pin") for t in p.sub("timing") for k in ("cell_rise", "cell_fall")
                for row in LF.table(t, k).values for x in row), 6)
        if cor.name == "tt" and cell.kind == "logic":        # a tie cell's model has no specify block
            vfile = Path(cells_dir) / cell.folder / f"{cell.name}.v"
            probs += [f"(d) {x}" for x in specify_diffs(vfile, specify_text(committed, cell))]
    return Verdict(STEP, subject, not probs, figs, report, probs)


def run(ctx) -> list:
    try:
        cors = B.corners()
        for n in ("liberty_regen_rel", "liberty_regen_abs_ns", "resim_rel", "resim_abs_ns",
                  "liberty_check_cap_rel", "liberty_check_energy_rel", "liberty_check_leakage_rel"):
            tol(n)
        need("ngspice")
        for cor in cors:
            B.model_line(cor)
    except ToolError as e:
        return [fail(STEP, f"{c.name}/{cor}", str(e)) for c in ctx.cells for cor in specmod.corners()] + \
               [fail(STEP, "liberty_opensta", str(e))]
    char, bres, errors = regenerate(ctx, cors)
    out = ctx.step_dir("liberty")
    verdicts = []
    for cor in cors:
        committed = regenerated = None
        cerr = rerr = ""
        try:
            committed = read_lib(lib_path(ctx.lib_dir, cor))
        except ToolError as e:
            cerr = f"committed: {e}"
        try:
            regenerated = read_lib(lib_path(out, cor))
        except ToolError as e:
            rerr = f"regenerated: {e}"
        for cell in ctx.cells:
            subj = f"{cell.name}/{cor.name}"
            why = errors.get((cell.name, cor.name)) or cerr or rerr
            if why:
                verdicts.append(fail(STEP, subj, why, str(lib_path(ctx.lib_dir, cor))))
                continue
            try:
                verdicts.append(gate_cell(cell, cor, committed, regenerated, bres[cor.name].get(cell.name),
                                          ctx.cells_dir, str(lib_path(ctx.lib_dir, cor))))
            except (ToolError, LF.LibertyError, KeyError) as e:
                verdicts.append(fail(STEP, subj, f"{type(e).__name__}: {e}", str(lib_path(ctx.lib_dir, cor))))
    try:
        libs = [lib_path(ctx.lib_dir, c) for c in cors] + [lib_path(out, c) for c in cors]
        probs = opensta_read(libs, out / "opensta")
        verdicts.append(Verdict(STEP, "liberty_opensta", not probs, {"files": len(libs)},
                                str(out / "opensta"), probs))
    except ToolError as e:
        verdicts.append(fail(STEP, "liberty_opensta", str(e)))
    return verdicts
