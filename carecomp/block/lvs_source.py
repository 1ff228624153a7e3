"""netgen LVS of the routed block against its source design (verdict spine.lvs_source).

The block's own LVS (carecomp.block.lvs) compares the extraction of the merged GDS with the
netlist OpenROAD wrote; this check compares the same extraction (BUILD/block/ext/spine.lvs.spice)
with blocks/spine/spine.v itself, written by carecomp.block.source as X instances of the cells'
hand-written schematics (BUILD/block/lvs_source/spine.source.spice). No netlist of OpenROAD's is
read.

Taps and fills are not in the source (OpenROAD places them). Magic's ext2spice (lvs mode of
carecomp/tcl/magic_extract.tcl) writes no subcircuit for a cell with no device: the built block's
extraction holds no tap or fill instance (figure layout_taps_fills = 0), and their
shapes join each row's n-well and substrate to VPWR and VGND in the top's own nets, which the
source demands (VPB to VPWR, VNB to VGND); a block without its taps fails on its floating wells
(tests/test_block_source.py). Should an extraction carry them as subcells, they are
flattened, not ignored: the project setup file (written in the run folder) sources the kit's
setup, then `flatten class` for each tap and fill cell of circuit 1, so a device inside one would
land in the top cell and fail the comparison. Beside that, each tap/fill .subckt of the
extraction must hold no element at all (figure tap_fill_elements).

The verdict is netgen's report text and JSON read by carecomp.lvs.netgen.judge_report, and
netgen's exit code (non-zero fails). Figures: instances per cell on both sides (the layout's
logic cells; its taps and fills counted apart), transistors of the flat netlists on both sides,
and netgen's top-level device (instance) and net counts.
"""
from __future__ import annotations

from pathlib import Path

from .. import tech, tools
from ..lvs.extract import devices, find_subckt, read_spice
from ..tech import ToolError
from ..verdict import Verdict, fail
from . import source
from .lvs import write_script

STEP = "block"
RUNDIR = "lvs_source"


def write_setup(path: Path, flattened: list, kit_setup: Path | None = None) -> Path:
    kit_setup = kit_setup or tech.netgen_setup()
    lines = [
        "# carecomp block LVS against the source: the kit's setup, then the library's tap and fill",
        "# cells flattened in the layout (circuit 1); the source (circuit 2) has none.",
        f"source {{{Path(kit_setup).resolve()}}}",
        f"set cc_flat {{{' '.join(flattened)}}}",
        "foreach cell [cells list -all -circuit1] {",
        "  if {[lsearch -exact $cc_flat $cell] >= 0} { flatten class \"-circuit1 $cell\" }",
        "}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def layout_figures(layout: Path, top: str, cells: list) -> tuple:
    """(figures, reasons) from the extracted netlist: instances per cell in the top (the logic and
    tie cells), elements inside the tap and fill cells, transistors of the flat netlist."""
    subs = read_spice(layout)
    sub = find_subckt(subs, top)
    if sub is None:
        raise ToolError(f"no .subckt {top} in {layout}")
    kinds = {c.name.lower(): c.kind for c in cells}
    count: dict = {}
    for e in sub.of_kind("X"):
        count[e.model] = count.get(e.model, 0) + 1
    logic = {m: n for m, n in count.items() if kinds.get(m.lower()) in source.PLACED_KINDS}
    empty = sum(n for m, n in count.items() if kinds.get(m.lower()) in ("tap", "fill"))
    figs = {"layout_instances": sum(logic.values()), "layout_taps_fills": empty,
            "layout_transistors": _flat_transistors(top, subs)}
    figs.update({f"layout_n_{tech.folder_of(m)}": n for m, n in sorted(logic.items())})
    inner, reasons = 0, []
    for c in cells:
        if c.kind in ("tap", "fill"):
            s = find_subckt(subs, c.name)
            n = len(s.elements) if s is not None else 0
            inner += n
            if n:
                reasons.append(f"layout {c.name} holds {n} element(s); a tap or fill cell must hold none")
    figs["tap_fill_elements"] = inner
    other = sorted(m for m in count if m.lower() not in kinds and find_subckt(subs, m) is not None)
    if other:
        reasons.append(f"layout top instances cells that are not the library's: {other}")
    return figs, reasons


def _flat_transistors(name: str, subs: dict, depth: int = 0) -> int:
    if depth > 20:
        raise ToolError(f"subcircuit nesting deeper than 20 at {name}")
    sub = find_subckt(subs, name)
    n = len(devices(sub, subs))
    for e in sub.of_kind("X"):
        if find_subckt(subs, e.model) is not None:
            n += _flat_transistors(e.model, subs, depth + 1)
    return n


def source_figures(src: source.Source, cells: list) -> dict:
    by = {c.name: c for c in cells}
    figs = {"source_instances": len(src.instances)}
    figs.update({f"source_n_{tech.folder_of(m)}": n for m, n in src.count().items()})
    figs["source_transistors"] = sum(
        n * len(devices(find_subckt(read_spice(by[m].file(".spice")), m))) for m, n in src.count().items())
    return figs


def run_check(rundir: Path, layout: Path | None, top: str, cells: list, verilog: Path, subject: str) -> Verdict:
    """LVS of the extracted block against verilog; never raises."""
    from ..lvs.netgen import judge_report
    rundir = Path(rundir).resolve()
    report = rundir / "lvs.out"
    try:
        tools.need("netgen")
        if layout is None or not Path(layout).is_file():
            raise ToolError(f"extracted block netlist missing: {layout}")
        flat = [c.name for c in cells if c.kind in ("tap", "fill")]
        if not flat:
            raise ToolError("no tap or fill cell in the registry")
        spices = [c.file(".spice") for c in cells]
        for s in spices:
            if not s.is_file():
                raise ToolError(f"cell schematic missing: {s}")
        rundir.mkdir(parents=True, exist_ok=True)
        for f in (report, report.with_suffix(".json")):
            if f.exists():
                f.unlink()
        src_spice = rundir / f"{top}.source.spice"
        try:
            src = source.to_spice(verilog, top, cells, src_spice)
        except source.SourceError as e:
            raise ToolError(f"source {Path(verilog).name}: {e}") from None
        figs = source_figures(src, cells)
        lfigs, reasons = layout_figures(layout, top, cells)
        figs.update(lfigs)
        setup = write_setup(rundir / "setup.tcl", flat)
        script = write_script(rundir / "lvs.tcl", layout, top, spices, src_spice, top, setup, report,
                              source_format="spice")
        p = tools.run(["netgen", "-batch", "source", str(script)], rundir, "netgen.log",
                      env={"MAGIC_EXT_USE_GDS": "1"}, check=False)
        if p.returncode != 0:
            reasons.append(f"netgen exited {p.returncode} (see {rundir / 'netgen.log'})")
        f, r = judge_report(report, report.with_suffix(".json"), top, top, p.stdout + p.stderr)
        figs.update(f)
        reasons += r
        if figs["source_transistors"] != figs["layout_transistors"]:
            reasons.append(f"transistors differ: layout {figs['layout_transistors']}, source {figs['source_transistors']}")
    except ToolError as e:
        return fail(STEP, subject, f"LVS against the source: {e}", str(report))
    return Verdict(STEP, subject, not reasons, figs, str(report), reasons)
