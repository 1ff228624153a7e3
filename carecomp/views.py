"""Copy regenerated views over the committed ones (a deliberate act; the gates compare the two).

    python -m carecomp.views update --build DIR [--lib-dir lib] [--cells-dir cells]

One function per view:
  update_lef       BUILD/cells/<folder>/lef/<name>.lef -> cells/<folder>/<name>.lef
                   (carecomp.lef.check.update_views);
  update_liberty   BUILD/liberty/<libname>.lib -> lib/<libname>.lib for every corner, after
                   checking that the regenerated file reads and holds every cell of cells/;
  update_specify   rewrites the generated specify region of cells/<folder>/<name>.v (between
                   the BEGIN SPECIFY and END SPECIFY markers, nothing else) from lib/'s tt file;
  update_liberty_fault  (only when lib/ itself was updated) rewrites the planted faults
                   tests/faults/liberty_delay_halved.patch from the new tt file.
"""
from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

from . import BUILD_DIR, CELLS_DIR, ROOT
from .cells import all_cells
from .tech import ToolError


def update_liberty(build: Path, lib_dir: Path, cells_dir: Path) -> list:
    """Copy every corner's regenerated Liberty into lib_dir; refuse a partial one."""
    from .char import bench as B
    from .char import libfile as LF
    from .char.liberty import lib_path, read_lib
    want = {c.name for c in all_cells(cells_dir)}
    srcs = []
    for cor in B.corners():
        src = lib_path(Path(build) / "liberty", cor)
        have = set(LF.cells_of(read_lib(src)))
        missing = sorted(want - have)
        if missing:
            raise ToolError(f"{src} lacks {missing} (characterised for a subset?): not copied; "
                            f"run the liberty step on every cell first")
        srcs.append(src)
    Path(lib_dir).mkdir(parents=True, exist_ok=True)
    out = []
    for src in srcs:
        dst = Path(lib_dir) / src.name
        shutil.copyfile(src, dst)
        out.append(dst)
    return out


def update_specify(lib_dir: Path, cells_dir: Path) -> list:
    """Rewrite the specify region of every logic cell's Verilog model from the tt Liberty."""
    from .char import bench as B
    from .char.liberty import lib_path, read_lib, specify_region, specify_text
    tt = [c for c in B.corners() if c.name == "tt"]
    if not tt:
        raise ToolError("docs/spec.yaml has no tt corner to take the specify delays from")
    lib = read_lib(lib_path(lib_dir, tt[0]))
    out = []
    for cell in all_cells(cells_dir):
        if cell.kind != "logic":
            continue
        vfile = Path(cells_dir) / cell.folder / f"{cell.name}.v"
        lines, b, e = specify_region(vfile)
        new = lines[:b + 1] + specify_text(lib, cell) + lines[e:]
        text = "\n".join(new) + "\n"
        if text != vfile.read_text():
            vfile.write_text(text)
            out.append(vfile)
    return out


def update_liberty_fault(build: Path) -> list:
    """tests/faults/liberty_delay_halved.patch and liberty_best_state.patch are made from the
    committed tt Liberty (the second also from the build's per-state results, BUILD/liberty/
    char_tt.json): rewrite them (scripts/make_liberty_fault.py, scripts/make_best_state_fault.py)
    so that they keep applying to the file just copied."""
    import runpy
    faults = ROOT / "tests" / "faults"
    out = faults / "liberty_delay_halved.patch"
    runpy.run_path(str(ROOT / "scripts" / "make_liberty_fault.py"), run_name="carecomp_views")["main"](
        ["--out", str(out)])
    char = Path(build) / "liberty" / "char_tt.json"
    if not char.is_file():
        raise ToolError(f"no per-state characterisation results {char}: cannot rewrite the best-state fault")
    best = faults / "liberty_best_state.patch"
    runpy.run_path(str(ROOT / "scripts" / "make_best_state_fault.py"), run_name="carecomp_views")["main"](
        ["--char", str(char), "--out", str(best)])
    return [out, best]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m carecomp.views")
    ap.add_argument("action", choices=["update"])
    ap.add_argument("--build", default=str(BUILD_DIR))
    ap.add_argument("--lib-dir", default=str(ROOT / "lib"))
    ap.add_argument("--cells-dir", default=str(CELLS_DIR))
    a = ap.parse_args(argv)
    build, lib_dir, cells_dir = Path(a.build).resolve(), Path(a.lib_dir), Path(a.cells_dir)
    try:
        from .lef.check import update_views as update_lef
        for p in update_lef(build, cells_dir):
            print(f"views: wrote {p}")
        for p in update_liberty(build, lib_dir, cells_dir):
            print(f"views: wrote {p}")
        for p in update_specify(lib_dir, cells_dir):
            print(f"views: rewrote the specify region of {p}")
        if lib_dir.resolve() == (ROOT / "lib").resolve():
            for p in update_liberty_fault(build):
                print(f"views: rewrote {p}")
    except ToolError as e:
        print(f"views: FAIL: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
