"""netgen LVS with the kit's setup, plus a positional pin-order check (step "lvs").

lvs(layout_spice, layout_top, schematic_spices, schematic_top, rundir, pin_order, setup) runs
`netgen -batch source` on a Tcl script that reads the layout netlist as circuit 1, the schematic
file(s) as circuit 2, and calls `lvs ... <kit setup> report.out -json`. netgen's exit status is
0 on a match and on a mismatch (and on an error in the script), so the verdict is read from the
report text AND the JSON report; a non-zero exit status (a crash) fails the run outright:
  PASS needs "Final result: Circuits match uniquely." and none of "Property errors were found",
  "failed pin matching", "**Mismatch**", "Netlists do not match", "Cannot find cell"; and a JSON
  report that parses, names both top cells, has no properties/badnets/badelements entries, equal
  device and net counts, and equal pin sets.

netgen matches a top cell's pins by name, so two ports swapped in a .subckt line pass the first
run. With pin_order (cell.yaml's canonical order) a second run compares two wrappers
    .subckt pinchk <pin_order>          .subckt pinchk <pin_order>
    Xdut <pin_order> <schematic top>    Xdut <layout ports, by name> <layout top>
    .ends                               .ends
(schematic side: the cell instanced by position, as a placed instance binds it; layout side: the
extracted cell bound by name); a port order that differs from cell.yaml's then fails pin matching.

run(ctx): each cell's BUILD/cells/<folder>/ext/<name>.lvs.spice against
cells/<folder>/<name>.spice (from ctx.cells_dir), run folder BUILD/cells/<folder>/lvs/.
"""
from __future__ import annotations

import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import tech, tools
from ..tech import ToolError
from ..verdict import Verdict, fail
from .extract import devices, find_subckt, netlist_path, read_spice

STEP = "lvs"
WRAPPER = "pinchk"
GOOD = "Final result: Circuits match uniquely."
BAD = ("Property errors were found", "failed pin matching", "**Mismatch**", "Netlists do not match",
       "Cannot find cell")
REPORT = "report.out"
NOT_CHECKED = "has no elements and/or nodes.  Not checked."


# --------------------------------------------------------------------------------- reading netgen
def judge_report(report: Path, json_report: Path, layout_top: str, schematic_top: str,
                 extra_text: str = "") -> tuple:
    """(figures, reasons) from netgen's text report, its JSON report and its console output
    (extra_text). Empty reasons = the circuits match uniquely with no property error."""
    reasons: list = []
    figs: dict = {}
    report, json_report = Path(report), Path(json_report)
    if not report.is_file():
        return figs, [f"netgen wrote no report {report}"]
    text = report.read_text(errors="replace")
    if not text.strip():
        return figs, [f"netgen report {report} is empty"]
    if GOOD not in text:
        reasons.append(f"netgen report has no '{GOOD}' (truncated or not matching)")
    for bad in BAD:
        if bad in text or bad in extra_text:
            reasons.append(f"netgen: '{bad}'")
    deltas = [ln.strip() for ln in text.splitlines() if "(delta=" in ln]
    figs["property_errors"] = len(deltas)
    reasons += [f"netgen property: {d}" for d in deltas[:4]]
    jf, jr = judge_json(json_report, layout_top, schematic_top)
    figs.update(jf)
    reasons += jr
    return figs, reasons


def is_property_reason(reason: str) -> bool:
    """A reason that comes from W/L property errors (judged by the first run only)."""
    return "roperty error" in reason or reason.startswith("netgen property:")


def judge_json(path: Path, layout_top: str, schematic_top: str) -> tuple:
    path = Path(path)
    if not path.is_file():
        return {}, [f"netgen wrote no JSON report {path}"]
    try:
        data = json.loads(path.read_text(errors="replace"))
    except json.JSONDecodeError as e:
        return {}, [f"netgen JSON report {path} does not parse: {e}"]
    if not isinstance(data, list) or not data or not all(isinstance(d, dict) for d in data):
        return {}, [f"netgen JSON report {path} is not a list of circuit comparisons"]
    named = [d for d in data if "name" in d]
    if not named:
        return {}, [f"netgen JSON report {path} compares no named circuit"]
    top = named[-1]
    reasons = []
    figs: dict = {}
    try:
        names = [str(n) for n in top["name"]]
        want = [layout_top.lower(), schematic_top.lower()]
        if [n.lower() for n in names] != want:
            reasons.append(f"netgen JSON: top comparison is {names}, not {[layout_top, schematic_top]}")
        dev = [sum(int(n) for _, n in side) for side in top.get("devices", [[], []])]
        nets = [int(n) for n in top.get("nets", [])]
        pins = top.get("pins", [[], []])
    except (KeyError, TypeError, ValueError) as e:
        return figs, [f"netgen JSON report {path}: unreadable top entry ({type(e).__name__}: {e})"]
    if len(dev) != 2 or len(nets) != 2 or len(pins) != 2:
        return figs, [f"netgen JSON report {path}: top entry lacks two sides of devices/nets/pins"]
    figs.update({"merged_devices_layout": dev[0], "merged_devices_schematic": dev[1],
                 "nets_layout": nets[0], "nets_schematic": nets[1]})
    if dev[0] != dev[1]:
        reasons.append(f"netgen: merged device counts differ: layout {dev[0]}, schematic {dev[1]}")
    if nets[0] != nets[1]:
        reasons.append(f"netgen: net counts differ: layout {nets[0]}, schematic {nets[1]}")
    nprop = sum(len(d.get("properties", []) or []) for d in data)
    figs["json_property_errors"] = nprop
    if nprop:
        reasons.append(f"netgen: {nprop} property error(s) (device W/L outside the setup's tolerance)")
    for d in data:
        for key in ("badnets", "badelements"):
            if d.get(key):
                reasons.append(f"netgen: {key} in {d.get('name', '?')}: {len(d[key])}")
    p0, p1 = [set(map(str, p)) for p in pins]
    nomatch = [p for p in p0 | p1 if "no matching pin" in p]
    if p0 != p1 or nomatch:
        reasons.append(f"netgen: pins differ: layout {sorted(p0 - p1)} vs schematic {sorted(p1 - p0)}")
    return figs, reasons


# --------------------------------------------------------------------------------- running netgen
def _tcl_word(s) -> str:
    s = str(s)
    if re.search(r"[{}\\\s\[\]$\"]", s):
        if "{" in s or "}" in s:
            raise ToolError(f"cannot quote {s!r} for Tcl")
        return "{" + s + "}"
    return s


def run_netgen(layout_files: list, layout_top: str, schematic_files: list, schematic_top: str,
               rundir: Path, setup: Path) -> tuple:
    """One netgen comparison in rundir; returns (report, json report, console text)."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / REPORT
    jrep = report.with_suffix(".json")
    for f in (report, jrep):
        if f.exists():
            f.unlink()
    lines = [f"set c1 [readnet spice {_tcl_word(Path(layout_files[0]).resolve())}]"]
    lines += [f"readnet spice {_tcl_word(Path(f).resolve())} $c1" for f in layout_files[1:]]
    lines.append(f"set c2 [readnet spice {_tcl_word(Path(schematic_files[0]).resolve())}]")
    lines += [f"readnet spice {_tcl_word(Path(f).resolve())} $c2" for f in schematic_files[1:]]
    lines.append(f"lvs [list $c1 {_tcl_word(layout_top)}] [list $c2 {_tcl_word(schematic_top)}] "
                 f"{_tcl_word(Path(setup).resolve())} {_tcl_word(report.resolve())} -json")
    script = rundir / "lvs.tcl"
    script.write_text("\n".join(lines) + "\n")
    p = tools.run(["netgen", "-batch", "source", str(script)], rundir, "netgen.log")
    if p.returncode != 0:          # netgen exits 0 on a match and on a mismatch; anything else is a crash
        raise ToolError(f"netgen exited {p.returncode} (see {rundir / 'netgen.log'})")
    return report, jrep, p.stdout + "\n" + p.stderr


def _ports(files: list, top: str, side: str) -> list:
    for f in files:
        sub = find_subckt(read_spice(f), top)
        if sub is not None:
            return sub.ports
    raise ToolError(f"{side}: no .subckt {top} in {[str(f) for f in files]}")


def _count_devices(files: list, top: str) -> int:
    for f in files:
        subs = read_spice(f)
        sub = find_subckt(subs, top)
        if sub is not None:
            return len(devices(sub, subs))
    return -1


def pin_wrappers(rundir: Path, layout_ports: list, layout_top: str, schematic_ports: list,
                 schematic_top: str, pin_order: list) -> tuple:
    """Write the two wrappers; (layout wrapper, schematic wrapper). Pin sets must agree."""
    if len(set(pin_order)) != len(pin_order):
        raise ToolError(f"pin order has repeated names: {pin_order}")
    for side, ports in (("layout", layout_ports), ("schematic", schematic_ports)):
        if sorted(ports) != sorted(pin_order):
            raise ToolError(f"{side} .subckt ports {ports} are not the pins {pin_order}")
    rundir.mkdir(parents=True, exist_ok=True)
    pins = " ".join(pin_order)
    lay = rundir / "wrap_layout.spice"
    sch = rundir / "wrap_schematic.spice"
    lay.write_text(f"* layout side: {layout_top} bound by port name\n.subckt {WRAPPER} {pins}\n"
                   f"Xdut {' '.join(layout_ports)} {layout_top}\n.ends\n")
    sch.write_text(f"* schematic side: {schematic_top} instanced by position in the order {pins}\n"
                   f".subckt {WRAPPER} {pins}\nXdut {pins} {schematic_top}\n.ends\n")
    return lay, sch


def lvs(layout_spice: Path, layout_top: str, schematic_spices, schematic_top: str, rundir: Path,
        pin_order: list | None = None, setup: Path | None = None, subject: str | None = None) -> Verdict:
    """netgen LVS of one cell (and the positional pin check when pin_order is given)."""
    subject = subject or schematic_top
    rundir = Path(rundir)
    if isinstance(schematic_spices, (str, Path)):
        schematic_spices = [schematic_spices]
    sch_files = [Path(f) for f in schematic_spices]
    lay_files = [Path(layout_spice)]
    report = rundir / "cell" / REPORT
    try:
        tools.need("netgen")
        setup = Path(setup) if setup else tech.netgen_setup()
        if not setup.is_file():
            raise ToolError(f"netgen setup missing: {setup}")
        if not sch_files:
            raise ToolError("no schematic netlist given")
        for f in lay_files + sch_files:
            if not f.is_file():
                raise ToolError(f"netlist missing: {f}")
        lay_ports = _ports(lay_files, layout_top, "layout")
        sch_ports = _ports(sch_files, schematic_top, "schematic")
        figs = {"devices_layout": _count_devices(lay_files, layout_top),
                "devices_schematic": _count_devices(sch_files, schematic_top)}
        rep, jrep, con = run_netgen(lay_files, layout_top, sch_files, schematic_top, rundir / "cell", setup)
        f, reasons = judge_report(rep, jrep, layout_top, schematic_top, con)
        figs.update(f)
        figs["compare"] = "netgen"
        if figs["devices_layout"] == figs["devices_schematic"] == 0:
            reasons, figs["compare"] = empty_cell(rep, lay_ports, sch_ports)
            pin_order = pin_order or sch_ports     # the wrapper run is netgen's comparison here
        if pin_order is None:
            figs["pin_check"] = "not asked"
        else:
            try:
                wl, ws = pin_wrappers(rundir / "pins", lay_ports, layout_top, sch_ports, schematic_top,
                                      list(pin_order))
                prep, pjrep, pcon = run_netgen(lay_files + [wl], WRAPPER, sch_files + [ws], WRAPPER,
                                               rundir / "pins", setup)
                _, preasons = judge_report(prep, pjrep, WRAPPER, WRAPPER, pcon)
                # W/L property errors of the cell are the first run's finding, not the pin order's
                preasons = [r for r in preasons if not is_property_reason(r)]
            except ToolError as e:
                preasons = [str(e)]
            figs["pin_check"] = "pass" if not preasons else "fail"
            if preasons:
                reasons.append(f"positional pin check against {list(pin_order)} failed: "
                               + "; ".join(preasons))
    except ToolError as e:
        return fail(STEP, subject, str(e), str(report))
    return Verdict(STEP, subject, not reasons, figs, str(report), reasons)


def empty_cell(report: Path, layout_ports: list, schematic_ports: list) -> tuple:
    """A cell with no device on either side (tap, fill): netgen prints 'has no elements and/or
    nodes. Not checked.' and gives no final result. Then the comparison is the port sets (a short
    between two labelled nets leaves one port name, an open adds one) and the positional wrapper
    run, in which netgen does compare the cell as an instance. (reasons, compare figure)."""
    text = Path(report).read_text(errors="replace") if Path(report).is_file() else ""
    reasons = []
    if NOT_CHECKED not in text:
        reasons.append(f"netgen report for a cell with no devices lacks '{NOT_CHECKED}' (unread output)")
    if sorted(layout_ports) != sorted(schematic_ports):
        reasons.append(f"ports differ: layout {layout_ports}, schematic {schematic_ports}")
    return reasons, "ports and pin wrapper (no devices on either side)"


# --------------------------------------------------------------------------------- step
def cell_lvs(ctx, cell) -> Verdict:
    lay = netlist_path(ctx, cell, "lvs")
    sch = Path(ctx.cells_dir) / cell.folder / f"{cell.name}.spice"
    if not lay.is_file():
        return fail(STEP, cell.name, f"no extracted netlist {lay} (run the extract step)")
    return lvs(lay, cell.name, [sch], cell.name, ctx.cell_dir(cell) / "lvs", pin_order=cell.pin_names)


def run(ctx) -> list:
    with ThreadPoolExecutor(max_workers=max(1, ctx.jobs)) as pool:
        return list(pool.map(lambda c: cell_lvs(ctx, c), ctx.cells))
