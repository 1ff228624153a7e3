"""Run one sign-off step over every cell (or the block) and record its verdicts.

    python -m carecomp.flow STEP [--cells inv_2,buf_4] [--build DIR] [--jobs N]
    python -m carecomp.flow report

Each step is a function run(ctx) -> list[Verdict] in its own module (a package per concern).
The steps that run no external tool (gds, kitxor) run in a child process under the hang guard
(carecomp.guard); every other step runs its tools through carecomp.tools.run, under the same guard.
Verdicts are written to BUILD/verdicts/STEP/<subject>.json; the command exits 1 when any
verdict fails or a step writes none.
"""
from __future__ import annotations

import argparse
import importlib
import json
import os
import sys
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD_DIR, CELLS_DIR, ROOT, guard, misses
from .cells import Cell, all_cells
from .verdict import Verdict, fail

# step -> "module:function"; the order is the order `make` runs them in.
STEPS = {
    "gds": "carecomp.layout.build:run",          # draw every cell, the tap sandwiches and abutment arrays
    "drc_magic": "carecomp.drc.magic:run",       # Magic drc(full)
    "drc_klayout": "carecomp.drc.klayout:run",   # the kit's KLayout deck, feol+beol+offgrid
    "kitxor": "carecomp.kitxor:run",             # not a kit cell
    "extract": "carecomp.lvs.extract:run",       # Magic extraction: lvs and pex netlists
    "lvs": "carecomp.lvs.netgen:run",            # netgen + positional pin order
    "sim": "carecomp.sim.postext:run",           # post-extraction simulation at both corners
    "lef": "carecomp.lef.check:run",             # LEF regeneration and pin-on-metal
    "liberty": "carecomp.char.liberty:run",      # characterisation, regeneration, re-simulation
    "block": "carecomp.block.flow:run",          # OpenROAD block, merge, DRC, LVS, RC, STA
}


@dataclass
class Context:
    build: Path = BUILD_DIR
    cells: list = field(default_factory=list)
    jobs: int = max(1, min(8, (os.cpu_count() or 2)))
    cells_dir: Path = CELLS_DIR
    lib_dir: Path = ROOT / "lib"      # committed Liberty files (a test may point it at a patched copy)

    def cell_dir(self, cell: Cell) -> Path:
        """BUILD/cells/<folder>/: the run folder of one cell."""
        d = self.build / "cells" / cell.folder
        d.mkdir(parents=True, exist_ok=True)
        return d

    def gds(self, cell: Cell) -> Path:
        return self.build / "cells" / cell.folder / f"{cell.name}.gds"

    def step_dir(self, step: str) -> Path:
        d = self.build / step
        d.mkdir(parents=True, exist_ok=True)
        return d


def verdict_path(build: Path, step: str, subject: str) -> Path:
    return Path(build) / "verdicts" / step / f"{subject}.json"


def run_step(step: str, ctx: Context) -> list:
    mod, fn = STEPS[step].split(":")
    t0 = time.time()
    try:
        if step in guard.IN_PROCESS:
            verdicts = guard.run_guarded(step, ctx)
        else:
            verdicts = getattr(importlib.import_module(mod), fn)(ctx)
    except Exception as e:  # a crash is a failure of the step, never a pass
        traceback.print_exc()
        verdicts = [fail(step, "*", f"step crashed: {type(e).__name__}: {e}")]
    if not verdicts:
        verdicts = [fail(step, "*", "step returned no verdict")]
    vdir = ctx.build / "verdicts" / step
    if vdir.is_dir():
        for old in vdir.glob("*.json"):
            old.unlink()
    for v in verdicts:
        v.write(verdict_path(ctx.build, step, v.subject.replace("/", "_").replace("*", "ALL")))
        print(v.line(), flush=True)
    print(f"STEP {step}: {sum(v.passed for v in verdicts)}/{len(verdicts)} pass in {time.time() - t0:.1f} s",
          flush=True)
    return verdicts


def report(build: Path, unmet: Path | None = None) -> int:
    """Every step must have written verdicts, and each must pass or be a listed miss of UNMET.md
    (carecomp.misses); a listed row that no longer fails is a failure too."""
    bad = 0
    rows = []
    for step in STEPS:
        vdir = Path(build) / "verdicts" / step
        files = sorted(vdir.glob("*.json")) if vdir.is_dir() else []
        if not files:
            print(f"FAIL {step}: no verdicts (step not run)")
            bad += 1
            continue
        for f in files:
            try:
                v = Verdict.read(f)
            except Exception as e:
                print(f"FAIL {step}: unreadable verdict {f}: {e}")
                bad += 1
                continue
            rows.append(v)
            if v.passed:
                print(v.line())
    j = misses.judge_build(build, list(STEPS), unmet or misses.UNMET_FILE)
    for line in j.failing:
        print(line)
    for line in j.listed:
        print(line)
    for e in j.errors:
        print(f"FAIL list of misses: {e}")
    bad += len(j.failing) + len(j.errors)
    print(f"SIGNOFF {'PASS' if bad == 0 else 'FAIL'}: {len(rows)} verdicts, {bad} failing or missing, "
          f"{len(j.listed)} listed misses (UNMET.md)")
    return 1 if bad else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m carecomp.flow")
    ap.add_argument("step", choices=list(STEPS) + ["report", "all"])
    ap.add_argument("--cells", default="", help="comma-separated cell folders (default: all)")
    ap.add_argument("--build", default=str(BUILD_DIR))
    ap.add_argument("--cells-dir", default=str(CELLS_DIR))
    ap.add_argument("--lib-dir", default=str(ROOT / "lib"))
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    build = Path(a.build).resolve()
    if a.step == "report":
        return report(build)
    cells = all_cells(Path(a.cells_dir))
    if a.cells:
        want = a.cells.split(",")
        cells = [c for c in cells if c.folder in want]
        missing = set(want) - {c.folder for c in cells}
        if missing:
            print(f"FAIL: no such cell folder: {sorted(missing)}")
            return 1
    ctx = Context(build=build, cells=cells, cells_dir=Path(a.cells_dir).resolve(), lib_dir=Path(a.lib_dir).resolve())
    if a.jobs:
        ctx.jobs = a.jobs
    steps = list(STEPS) if a.step == "all" else [a.step]
    for s in steps:
        run_step(s, ctx)
    # a failing verdict fails the run unless UNMET.md lists it as a miss of a listable kind
    # (carecomp.misses); a listed row that no longer fails, fails the run too
    j = misses.judge_build(build, steps, require_all=not a.cells)
    for line in j.listed:
        print(line)
    for e in j.errors:
        print(f"FAIL list of misses: {e}")
    return 0 if j.passed else 1


if __name__ == "__main__":
    sys.exit(main())
