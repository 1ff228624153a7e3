"""Merge of the routed DEF with the cells' GDS (Magic, merge.tcl) and the check of its layers.

The merged GDS must use only the kit's GDS layer numbers (the sources of the kit's KLayout layer
properties, sky130A.lyp, read at run time), and its top cell must carry the routing itself on
met1 and met2 (a merge that maps the DEF's layers wrongly leaves the wires off every sky130
layer, and both DRCs then pass on nothing).
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import tech, tools
from ..tech import ToolError

TCL = Path(__file__).with_name("merge.tcl")
ROUTING_LAYERS = ("met1", "met2")       # the top cell's own wires must be on these (rule-table numbers)


def kit_layers() -> set:
    """{(layer, datatype)} named by the kit's KLayout layer properties file."""
    lyp = tech.kit_file(f"libs.tech/klayout/tech/{tech.pdk()}.lyp")
    out = {(int(a), int(b)) for a, b in re.findall(r"<source>\s*(\d+)/(\d+)@\d+\s*</source>", lyp.read_text())}
    if not out:
        raise ToolError(f"no layer sources in {lyp}")
    return out


def gds_layers(gds: Path, top: str) -> tuple:
    """({(l, d)} with shapes anywhere under top, {(l, d)} with shapes in top itself)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ToolError(f"no cell {top} in {gds}")
    every, own = set(), set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if not cell.shapes(li).is_empty():
            own.add(key)
        if not cell.begin_shapes_rec(li).at_end():
            every.add(key)
    return every, own


def check_layers(gds: Path, top: str, allowed: set | None = None) -> tuple:
    """(figures, reasons): every layer a sky130 number; the top's routing on met1 and met2."""
    allowed = kit_layers() if allowed is None else allowed
    every, own = gds_layers(gds, top)
    foreign = sorted(every - allowed)
    reasons = []
    if foreign:
        reasons.append(f"merged GDS has layers that are not sky130 numbers: {foreign}")
    for name in ROUTING_LAYERS:
        if tech.layer(name) not in own:
            reasons.append(f"top cell {top} has no {name} {tech.layer(name)} shapes of its own (routing lost in the merge?)")
    figs = {"layers": len(every), "top_layers": sorted(f"{l}/{d}" for l, d in own)}
    return figs, reasons


def merge(rundir: Path, cell_gds: list, tlef: Path, def_: Path, top: str) -> Path:
    """Magic: read the cells' GDS, the tech LEF and the DEF; write rundir/<top>.gds."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for p in [*cell_gds, tlef, def_]:
        if not Path(p).is_file():
            raise ToolError(f"merge input missing: {p}")
    out = rundir / f"{top}.gds"
    if out.exists():
        out.unlink()
    env = {"CC_CELLGDS": " ".join("{%s}" % Path(g).resolve() for g in cell_gds), "CC_TLEF": str(Path(tlef).resolve()),
           "CC_DEF": str(Path(def_).resolve()), "CC_TOP": top, "CC_OUT": str(out)}
    p = tools.magic(TCL, rundir, log="merge.log", env=env, check=False)
    text = p.stdout + p.stderr
    err = re.search(r"CCMERGE ERROR (.*)", text)
    if err:
        raise ToolError(f"Magic merge: {err.group(1).strip()} (see {rundir / 'merge.log'})")
    if p.returncode != 0 or "CCMERGE DONE" not in text:
        raise ToolError(f"Magic merge did not finish (exit {p.returncode}; see {rundir / 'merge.log'})")
    if not out.is_file() or out.stat().st_size == 0:
        raise ToolError(f"Magic wrote no merged GDS {out}")
    return out
