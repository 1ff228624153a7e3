"""Shared test helpers: the repository paths, a run folder per test, running flow steps on copies."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("CARECOMP_BUILD", ROOT / "build"))
PY = sys.executable

# step -> steps it needs first (the order of carecomp.flow.STEPS is kept when running)
NEEDS = {
    "gds": [],
    "drc_magic": ["gds"],
    "drc_klayout": ["gds"],
    "kitxor": ["gds"],
    "extract": ["gds"],
    "lvs": ["gds", "extract"],
    "sim": ["gds", "extract"],
    "lef": ["gds"],
    "liberty": ["gds", "extract"],
    "block": ["gds", "extract", "lef", "liberty"],
}


def copy_repo_views(dest: Path) -> Path:
    """A copy of the cells and the committed Liberty folder: what a fault patch is applied to."""
    dest.mkdir(parents=True, exist_ok=True)
    shutil.copytree(ROOT / "cells", dest / "cells", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "lib", dest / "lib")
    return dest


def run_steps(steps, cells, cells_dir: Path, lib_dir: Path, build: Path) -> dict:
    """Run flow steps (with what they need) on a copy; return {step: [Verdict dicts]}."""
    from carecomp.flow import STEPS
    from carecomp.verdict import Verdict

    want = set()
    for s in steps:
        want.update(NEEDS[s])
        want.add(s)
    out = {}
    for s in [s for s in STEPS if s in want]:
        cmd = [PY, "-m", "carecomp.flow", s, "--build", str(build), "--cells-dir", str(cells_dir),
               "--lib-dir", str(lib_dir), "--jobs", "2"]
        if cells:
            cmd += ["--cells", ",".join(cells)]
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        (build / f"{s}.out").parent.mkdir(parents=True, exist_ok=True)
        (build / f"{s}.out").write_text(p.stdout + p.stderr)
        vdir = build / "verdicts" / s
        out[s] = [Verdict.read(f) for f in sorted(vdir.glob("*.json"))] if vdir.is_dir() else []
    return out


@pytest.fixture
def built():
    """The main flow's build folder (made by `make flow` before the tests)."""
    if not (BUILD / "verdicts").is_dir():
        pytest.fail(f"no flow output under {BUILD}: run `make flow` first")
    return BUILD
