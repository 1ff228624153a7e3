"""netgen LVS of the block: the Magic extraction of the merged GDS against the netlist OpenROAD
wrote (write_verilog -include_pwr_gnd), with the cells' hand-written schematics as the cell
definitions.

The kit's netgen setup ignores the kit's own tap and fill cells (under MAGIC_EXT_USE_GDS=1); a
project setup file, written in the run folder, sources the kit's and adds the same `ignore class`
lines for the library's tap and fill cells (the registry's cells of kind tap and fill), on both
sides. The verdict is read by carecomp.lvs.netgen.judge_report (report text and JSON).
"""
from __future__ import annotations

from pathlib import Path

from .. import tech, tools
from ..tech import ToolError
from ..verdict import Verdict, fail


def write_setup(path: Path, ignored: list, kit_setup: Path | None = None) -> Path:
    kit_setup = kit_setup or tech.netgen_setup()
    lines = [
        "# carecomp block LVS setup: the kit's setup, then the library's tap and fill cells ignored",
        "# on both sides (as the kit's setup does for its own under MAGIC_EXT_USE_GDS).",
        f"source {{{Path(kit_setup).resolve()}}}",
        f"set cc_ignored {{{' '.join(ignored)}}}",
        "foreach side {1 2} {",
        "  foreach cell [cells list -all -circuit$side] {",
        "    if {[lsearch -exact $cc_ignored $cell] >= 0} { ignore class \"-circuit$side $cell\" }",
        "  }",
        "}",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_script(path: Path, layout: Path, layout_top: str, cell_spices: list, verilog: Path, top: str,
                 setup: Path, report: Path, source_format: str = "verilog") -> Path:
    """netgen script: the layout netlist as circuit 1; the cells' schematics and the design netlist
    (`verilog`, read as `source_format`: verilog or spice) as circuit 2."""
    if source_format not in ("verilog", "spice"):
        raise ValueError(f"unknown netlist format {source_format!r}")
    w = lambda p: "{%s}" % Path(p).resolve()
    lines = [f"set c1 [readnet spice {w(layout)}]",
             f"set c2 [readnet spice {w(cell_spices[0])}]"]
    lines += [f"readnet spice {w(s)} $c2" for s in cell_spices[1:]]
    lines += [f"readnet {source_format} {w(verilog)} $c2",
              f"lvs [list $c1 {layout_top}] [list $c2 {top}] {w(setup)} {w(report)} -json"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def block_lvs(rundir: Path, layout: Path, layout_top: str, cell_spices: list, verilog: Path, top: str,
              ignored: list, subject: str) -> Verdict:
    """One netgen run; never raises."""
    from ..lvs.netgen import judge_report
    rundir = Path(rundir).resolve()
    report = rundir / "lvs.out"
    try:
        tools.need("netgen")
        for p in [layout, verilog, *cell_spices]:
            if not Path(p).is_file():
                raise ToolError(f"LVS input missing: {p}")
        if not ignored:
            raise ToolError("no tap or fill cell to ignore (the registry has none)")
        rundir.mkdir(parents=True, exist_ok=True)
        for f in (report, report.with_suffix(".json")):
            if f.exists():
                f.unlink()
        setup = write_setup(rundir / "setup.tcl", ignored)
        script = write_script(rundir / "lvs.tcl", layout, layout_top, cell_spices, verilog, top, setup, report)
        p = tools.run(["netgen", "-batch", "source", str(script)], rundir, "netgen.log",
                      env={"MAGIC_EXT_USE_GDS": "1"})
        if p.returncode != 0:      # netgen exits 0 on a match and on a mismatch; anything else is a crash
            raise ToolError(f"netgen exited {p.returncode} (see {rundir / 'netgen.log'})")
        figs, reasons = judge_report(report, report.with_suffix(".json"), layout_top, top, p.stdout + p.stderr)
    except ToolError as e:
        return fail("block", subject, f"LVS: {e}", str(report))
    return Verdict("block", subject, not reasons, figs, str(report), reasons)
