"""Shared test helpers: the repository paths, a run folder per test, running flow steps on copies."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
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


def copy_repo_views(dest: Path, keep=None) -> Path:
    """A copy of the cells and the committed Liberty folder: what a fault patch is applied to.
    keep: the cell folders to copy, with every cell that is not of kind logic (the tap cell is the
    bread of the gds step's test structures; tap and fill cells have no arc to characterise);
    None copies every cell."""
    from carecomp.cells import all_cells

    dest.mkdir(parents=True, exist_ok=True)
    folders = [c.folder for c in all_cells(ROOT / "cells")
               if keep is None or c.folder in keep or c.kind != "logic"]
    if keep is not None:
        missing = sorted(set(keep) - set(folders))
        assert not missing, f"no such cell folder to copy: {missing}"
    for f in folders:
        shutil.copytree(ROOT / "cells" / f, dest / "cells" / f, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "lib", dest / "lib")
    return dest


def run_steps(steps, cells, cells_dir: Path, lib_dir: Path, build: Path, times: dict | None = None) -> dict:
    """Run flow steps (with what they need) on a copy; return {step: [Verdict dicts]}.
    cells: the cell folders to run on (empty or None: every cell of cells_dir). times, when
    given, receives each step's wall time in seconds."""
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
        t0 = time.time()
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        if times is not None:
            times[s] = round(time.time() - t0, 1)
        (build / f"{s}.out").parent.mkdir(parents=True, exist_ok=True)
        (build / f"{s}.out").write_text(p.stdout + p.stderr)
        vdir = build / "verdicts" / s
        out[s] = [Verdict.read(f) for f in sorted(vdir.glob("*.json"))] if vdir.is_dir() else []
    return out


def update_views(repo: Path, build: Path) -> list:
    """`python -m carecomp.views update` on a copy (its cells/ and lib/, views regenerated in
    build); returns the files it says it wrote. A non-zero exit is an AssertionError."""
    cmd = [PY, "-m", "carecomp.views", "update", "--build", str(build), "--lib-dir", str(repo / "lib"),
           "--cells-dir", str(repo / "cells")]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (build / "views_update.out").parent.mkdir(parents=True, exist_ok=True)
    (build / "views_update.out").write_text(p.stdout + p.stderr)
    assert p.returncode == 0, f"views update on the copy failed (exit {p.returncode}): {p.stdout}{p.stderr}"
    written = []
    for ln in p.stdout.splitlines():
        for lead in ("views: wrote ", "views: rewrote the specify region of ", "views: rewrote "):
            if ln.startswith(lead):
                written.append(Path(ln[len(lead):].strip()))
                break
    return written


@pytest.fixture
def built():
    """The main flow's build folder (made by `make flow` before the tests)."""
    if not (BUILD / "verdicts").is_dir():
        pytest.fail(f"no flow output under {BUILD}: run `make flow` first")
    return BUILD


def bench_of_lib(text: str, cell) -> dict:
    """A Liberty gate bench result (carecomp.char.check) holding exactly the figures the Liberty
    text gives for the cell: arcs at the check points, pin capacitances, leakage per state, the
    cell's leakage and the library's nominal voltage. Tests move one figure of it past or inside
    a limit."""
    from carecomp.char import libfile as LF
    from carecomp.char.check import judge as J, plan as P
    lib = LF.parse(text)
    lc = LF.cells_of(lib)[cell.name]
    res = {"arcs": {}, "cap": {}}
    for rel, out, _ in P.arcs(cell):
        t, pw = LF.timing_of(LF.pin_of(lc, out), rel), LF.power_of(LF.pin_of(lc, out), rel)
        res["arcs"][f"{rel}->{out}"] = {
            P.point_name(p): dict({k: LF.table(t, k).at(*p) for k in J.TIME},
                                  **{k: LF.table(pw, k).at(*p) for k in J.POWER},
                                  sense=t.attr("timing_sense"), slew_ns=p[0], load_pf=p[1])
            for p in P.points()}
    for pin in cell.inputs:
        ip = LF.pin_of(lc, pin)
        res["cap"][pin] = {"rise": float(ip.attr("rise_capacitance")), "fall": float(ip.attr("fall_capacitance"))}
    res["leakage"] = {g.attr("when"): float(g.attr("value")) for g in lc.sub("leakage_power")}
    res["cell_leakage"] = float(lc.attr("cell_leakage_power"))
    res["vdd"] = float(lib.attr("nom_voltage"))
    return res
