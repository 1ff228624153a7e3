"""Write a cell's LEF from its GDS with Magic (`lef write -toplayer`, carecomp/tcl/magic_lef.tcl).

The Tcl reads the GDS, loads the cell, gives each port its class and use from cell.yaml, marks the
rail pins SHAPE ABUTMENT, sets LEFclass (by the cell's kind), LEFsite (the rule table's site) and
LEFsymmetry, and writes BUILD/cells/<folder>/lef/<name>.lef. Magic takes the macro SIZE from the
GDS prBoundary (its FIXED_BBOX property); a cell with no prBoundary is a failure.
"""
from __future__ import annotations

from pathlib import Path

from .. import tools
from ..cells import Cell
from ..tech import ToolError, layer, template
from .onmetal import read_gds

TCL = Path(__file__).resolve().parent.parent / "tcl" / "magic_lef.tcl"
LOG = "magic_lef.log"
# LEF CLASS by the cell's kind (cell.yaml), and the macro symmetry (the row flips in x and y)
LEF_CLASS = {"logic": "CORE", "tie": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
SYMMETRY = "X Y"


def lef_class(cell: Cell) -> str:
    if cell.kind not in LEF_CLASS:
        raise ToolError(f"{cell.name}: no LEF class for kind {cell.kind!r}")
    return LEF_CLASS[cell.kind]


def site() -> str:
    return template()["site"]["name"]


def lef_dir(build: Path, cell: Cell) -> Path:
    return Path(build) / "cells" / cell.folder / "lef"


def lef_path(build: Path, cell: Cell) -> Path:
    """BUILD/cells/<folder>/lef/<name>.lef: the regenerated LEF."""
    return lef_dir(build, cell) / f"{cell.name}.lef"


def gds_labels(gds: Path, top: str) -> dict:
    """{(layer, datatype): set of label strings} of the top cell (flat)."""
    ly, c = read_gds(gds, top)
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = c.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                out.setdefault((info.layer, info.datatype), set()).add(s.text_string)
            it.next()
    return out


def rail_pins(cell: Cell, labels: dict) -> list:
    """Power/ground pins labelled on the rail layer (met1): these get SHAPE ABUTMENT."""
    rail = template()["rails"]["layer"]
    on_rail = set()
    for key in (f"{rail}_label", f"{rail}_pin"):
        on_rail |= labels.get(layer(key), set())
    return [p.name for p in cell.pins if p.use in ("power", "ground") and p.name in on_rail]


def ports_arg(cell: Cell, rails: list) -> str:
    """CC_PORTS for the Tcl: name:class:use:shape per cell.yaml pin."""
    return " ".join(f"{p.name}:{p.direction}:{p.use}:{'abutment' if p.name in rails else '-'}"
                    for p in cell.pins)


def read_log(text: str, out: Path) -> None:
    errs = [ln[len("LEFERR "):] for ln in text.splitlines() if ln.startswith("LEFERR ")]
    if errs:
        raise ToolError("Magic lef write: " + "; ".join(errs))
    if not any(ln.startswith("LEFDONE ") for ln in text.splitlines()):
        raise ToolError(f"Magic lef write did not finish (no LEFDONE line; see {out.parent / LOG})")
    if not out.is_file() or out.stat().st_size == 0:
        raise ToolError(f"Magic wrote no LEF at {out}")


def write_lef(gds: Path, cell: Cell, out: Path) -> Path:
    """Magic lef write of one cell; returns the LEF path or raises ToolError."""
    gds = Path(gds)
    if not gds.is_file():
        raise ToolError(f"GDS missing: {gds}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    rails = rail_pins(cell, gds_labels(gds, cell.name))
    env = {
        "CC_GDS": str(gds.resolve()),
        "CC_CELL": cell.name,
        "CC_OUT": str(out.resolve()),
        "CC_SITE": site(),
        "CC_LEFCLASS": lef_class(cell),
        "CC_SYMMETRY": SYMMETRY,
        "CC_PORTS": ports_arg(cell, rails),
    }
    p = tools.magic(TCL, out.parent, log=LOG, env=env, check=False)
    if p.returncode != 0:
        errs = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.startswith("LEFERR ")]
        raise ToolError(f"magic exited {p.returncode} writing the LEF of {cell.name}"
                        + (f": {errs[0][len('LEFERR '):]}" if errs else "") + f" (see {out.parent / LOG})")
    read_log(p.stdout + p.stderr, out)
    return out
