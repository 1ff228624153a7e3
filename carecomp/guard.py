"""The hang guard for the steps that run no external tool.

The gds step draws every cell with its generator cells/<folder>/layout.py and klayout.db, and the
kitxor step reads the cell and kit GDS files with klayout.db, both inside the Python process.
carecomp.flow.run_step runs these steps in a child Python process through carecomp.tools.run, so
they are under the same hang guard as every tool:
  - a generator or klayout.db call that hangs is killed (with any process it started) when the guard
    fires, and the step fails ('python hung past the guard of N s');
  - one that ends its process (an exit, a segmentation fault) fails the step with the exit status;
  - an exception is the step's own failing verdict, as in carecomp.flow.run_step.
The child writes its verdicts to a JSON file that the parent deletes before it starts the child,
so no verdict of an earlier run is read back.

    python -m carecomp.guard BUILD/guard/<step>/context.json     (the child; run by run_guarded)
"""
from __future__ import annotations

import importlib
import json
import os
import sys
import traceback
from pathlib import Path

from . import ROOT, tools
from .tech import ToolError
from .verdict import Verdict, fail

# step -> what runs inside the Python process (named in a failing verdict)
IN_PROCESS = {
    "gds": "the cell generators drawing with klayout.db",
    "kitxor": "klayout.db reading the cell and kit GDS",
}


def run_guarded(step: str, ctx) -> list:
    """Run `step` on ctx in a child Python process under the hang guard; return its verdicts.
    A hang, a crash of the child or a missing verdict file gives one failing verdict naming it."""
    rundir = Path(ctx.build) / "guard" / step
    rundir.mkdir(parents=True, exist_ok=True)
    out = rundir / "verdicts.json"
    if out.exists():
        out.unlink()
    args = rundir / "context.json"
    args.write_text(json.dumps({
        "step": step, "build": str(ctx.build), "cells_dir": str(ctx.cells_dir), "lib_dir": str(ctx.lib_dir),
        "jobs": ctx.jobs, "cells": [c.folder for c in ctx.cells], "out": str(out)}, indent=1) + "\n")
    path = [str(ROOT)] + ([os.environ["PYTHONPATH"]] if os.environ.get("PYTHONPATH") else [])
    what = f"step {step} ({IN_PROCESS.get(step, 'in-process')}, run in a child process)"
    log = rundir / "step.log"
    try:
        p = tools.run([sys.executable, "-m", "carecomp.guard", str(args)], rundir, log.name,
                      env={"PYTHONPATH": os.pathsep.join(path)})
    except ToolError as e:
        return [fail(step, "*", f"{what}: {e}", str(log))]
    if p.returncode != 0 or not out.is_file():
        tail = " | ".join((p.stdout + p.stderr).strip().splitlines()[-3:])
        return [fail(step, "*", f"{what}: python exited {p.returncode}"
                     + ("" if out.is_file() else " before writing its verdicts")
                     + (f": {tail}" if tail else "") + f" (see {log})", str(log))]
    try:
        return [Verdict(**d) for d in json.loads(out.read_text())]
    except (ValueError, TypeError) as e:
        return [fail(step, "*", f"{what}: unreadable verdict file {out}: {e}", str(log))]


def child(args_file: Path) -> int:
    """The child: run the step in this process and write its verdicts (0 when they are written)."""
    from .cells import all_cells
    from .flow import STEPS, Context
    a = json.loads(Path(args_file).read_text())
    step = a["step"]
    try:
        by = {c.folder: c for c in all_cells(Path(a["cells_dir"]))}
        missing = [f for f in a["cells"] if f not in by]
        if missing:
            raise ToolError(f"cell folders {missing} not in {a['cells_dir']}")
        ctx = Context(build=Path(a["build"]), cells=[by[f] for f in a["cells"]], jobs=int(a["jobs"]),
                      cells_dir=Path(a["cells_dir"]), lib_dir=Path(a["lib_dir"]))
        mod, fn = STEPS[step].split(":")
        verdicts = getattr(importlib.import_module(mod), fn)(ctx)
    except Exception as e:  # a crash is a failure of the step, never a pass
        traceback.print_exc()
        verdicts = [fail(step, "*", f"step crashed: {type(e).__name__}: {e}")]
    Path(a["out"]).write_text(json.dumps([v.to_dict() for v in verdicts], default=str) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(child(Path(sys.argv[1])))
