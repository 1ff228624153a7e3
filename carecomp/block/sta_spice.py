"""The block's STA against an independent simulation (verdict "spine.sta_spice" of the block step).

The paths checked: the block's worst path, and every stated path of blocks/<top>/sta_paths.yaml
(carecomp.block.sta_paths: startpoint port, endpoint port, the pins it passes, and one or more
side-input states, each a sense and the level of every other input port). A path of several states
is run at each (in <name>/s<i>/), and its STA and its SPICE delay per endpoint edge are each the
greatest over the states, as a non-unate Liberty arc holds the worst over its side-input states.
Per corner of docs/spec.yaml, in BUILD/block/sta_spice/<corner>/:
  worst/   OpenSTA (sta_spice.tcl, CC_MODE=worst) with the corner's Liberty, the routed netlist,
           the block SDC and the corner's SPEF, the SDC's timing derates unset: the block's ports
           and the worst max path to each endpoint. The worst path (least slack) names the
           startpoint input port S and the endpoint output port E; its other inputs are held at
           the levels of the states of the first stated path from S to E, else at 0.
  edges/ spice/                the worst path, as below
  paths/<name>/edges/ spice/   each stated path
  edges/   OpenSTA again (CC_MODE=edges), the other inputs held by set_case_analysis at the path's
           levels: the max path S -> E through the path's pins (report_checks -from/-rise_from/
           -fall_from, -through each pin, -rise_to/-fall_to) ending in a rise and in a fall, the
           start edge the stated sense gives (the worst path: STA's own); its data path delay is
           the arrival at E minus the input external delay. A reported path that does not pass
           the stated pins in order, or starts with another edge, fails.
  spice/   ngspice on the Magic extraction with resistance and capacitance of the merged block GDS
           (BUILD/block/sta_spice/rc/<top>.rc.spice, carecomp.lvs.extract mode "rc", the same kind
           of extraction the Liberty was characterised on): VPWR at the
           corner's vdd, VGND at 0, S driven by linear 0-100 % ramps of bench.input_ramp_ns (the
           SDC's input transition measured 20-80 %), first rising then falling, every other input
           held at its level (0 V or vdd), every output loaded with sdc.output_load_pf; the
           50 %-50 % delay from the edge of S that STA's path starts with to the rise and to the
           fall of E.

Judge (tolerances.sta_spice_rel = tol): per corner, path and endpoint edge, |sta / spice - 1| <= tol;
and where SPICE's two edges differ by more than tol (relative to the larger), STA's slower edge is
SPICE's slower edge (a swapped rise/fall fails). Every stated path must have a result at every
corner. A corner or path whose STA or SPICE can't run, an unparsed report line, a missing measure,
a path list that can't be read: the verdict fails.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import spec, tools
from ..sim import ngspice
from ..tech import ToolError
from ..verdict import Verdict, fail
from .sta_paths import WORST, State, StatedPath
from . import sta_paths
from .sta_report import (EDGES, STAGES, StaPath, edge_paths, parse_paths, passes, split_log,  # noqa: F401
                         worst_path)

TCL = Path(__file__).with_name("sta_spice.tcl")
SUPPLIES = ("VPWR", "VGND")
TSTEP_NS = 0.005               # ngspice print step and largest internal step
START_NS = 0.5                 # the first input edge starts here (after the operating point)


@dataclass
class CornerResult:
    corner: str
    startpoint: str
    endpoint: str
    sta: dict                # edge at the endpoint -> STA data path delay, ns
    spice: dict              # edge at the endpoint -> ngspice 50 %-50 % delay, ns
    start_edges: dict        # edge at the endpoint -> edge at the startpoint (from STA's path)
    name: str = WORST        # the stated path's name, or "worst"
    through: tuple = ()      # the pins STA's path was asked to pass and passed
    states: list = field(default_factory=list)   # per side-input state: {"sense", "sta", "spice", "start_edges"}
                                                 # (sta and spice above: the greatest over them per edge)


def tolerance() -> float:
    t = spec.spec()["tolerances"].get("sta_spice_rel")
    if t is None:
        raise ToolError("docs/spec.yaml tolerances.sta_spice_rel missing")
    t = float(t)
    if not 0 < t < 0.5:
        raise ToolError(f"tolerances.sta_spice_rel {t} must lie in (0, 0.5) to catch a factor of 2")
    return t


def run_sta(rundir: Path, mode: str, lib: Path, verilog: Path, top: str, sdc: Path, spef: Path,
            path: StatedPath | None = None, state: State | None = None) -> str:
    tools.need("sta")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for what, p in {"Liberty": lib, "netlist": verilog, "SDC": sdc, "SPEF": spef, "Tcl script": TCL}.items():
        if not Path(p).is_file():
            raise ToolError(f"STA ({mode}): {what} missing: {p}")
    env = {"CC_LIB": str(Path(lib).resolve()), "CC_VERILOG": str(Path(verilog).resolve()), "CC_TOP": top,
           "CC_SDC": str(Path(sdc).resolve()), "CC_SPEF": str(Path(spef).resolve()), "CC_MODE": mode,
           "CC_FROM": "", "CC_TO": "", "CC_THROUGH": "", "CC_CASE": "", "CC_START_EDGES": "any any"}
    if path is not None:
        state = state or path.states[0]
        se = state.start_edges()
        env.update({"CC_FROM": path.start, "CC_TO": path.end, "CC_THROUGH": " ".join(path.through),
                    "CC_CASE": " ".join(f"{p} {v}" for p, v in sorted(state.levels.items())),
                    "CC_START_EDGES": " ".join(se[e] for e in EDGES) if se else "any any"})
    p = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], rundir, "sta.log", env=env)
    text = (rundir / "sta.log").read_text(errors="replace")
    if p.returncode != 0:
        raise ToolError(f"sta exited {p.returncode} ({mode}; see {rundir / 'sta.log'})")
    return text


def sta_worst(rundir: Path, **kw) -> tuple:
    """(ports, worst path) of one corner: the worst-mode OpenSTA run in rundir/worst."""
    w = Path(rundir) / "worst"
    ports, sections = split_log(run_sta(w, "worst", **kw), str(w / "sta.log"))
    if "worst" not in sections:
        raise ToolError(f"{w / 'sta.log'}: no worst-path section")
    return ports, worst_path(parse_paths(sections["worst"], str(w / "sta.log")))


def sta_path(rundir: Path, path: StatedPath, state: State | None = None, **kw) -> dict:
    """{edge at the endpoint: StaPath} of one path at one of its states (default the first), from
    the edges-mode run in rundir."""
    state = state or path.states[0]
    text = run_sta(rundir, "edges", path=path, state=state, **kw)
    return edge_paths(text, path.start, path.end, str(Path(rundir) / "sta.log"), path.through,
                      state.start_edges())


# ----------------------------------------------------------------------------------- SPICE
def check_ports(netlist: Path, top: str, ports: dict) -> list:
    """The extracted top-level subckt's ports; they must be the block's ports (supplies included)."""
    name, got = ngspice.subckt_ports(netlist, top)
    want = set(ports) | set(SUPPLIES)
    if set(got) != want or len(got) != len(set(got)):
        raise ToolError(f"extracted .subckt {name} ports {got} are not the block's {sorted(want)} "
                        f"(missing {sorted(want - set(got))}, extra {sorted(set(got) - want)})")
    return got


def _node(port: str) -> str:
    return {"VPWR": "vpwr", "VGND": "0"}.get(port, f"n_{port.lower()}")


def deck(netlist: Path, top: str, order: list, ports: dict, start: str, end: str, start_edges: dict,
         corner: str, window_ns: float, levels: dict | None = None) -> tuple:
    """(deck text, {edge: meas name}): S ramps up at START_NS and down window_ns later; every other
    input held at its level of levels (0 or 1; an input not named there at 0)."""
    b, s = spec.spec()["bench"], spec.spec()["sdc"]
    vdd = float(ngspice.corner(corner)["vdd"])
    ramp, load = float(b["input_ramp_ns"]), float(s["output_load_pf"])
    lib = spec.spec()["liberty"]
    slew = ramp * (float(lib["slew_upper_pct"]) - float(lib["slew_lower_pct"])) / 100
    if abs(slew - float(s["input_transition_ns"])) > 1e-6:
        raise ToolError(f"bench ramp {ramp} ns (0-100 %) is a {slew:g} ns slew, not the SDC's input "
                        f"transition {s['input_transition_ns']} ns")
    t_up, t_dn = START_NS, START_NS + window_ns
    lines = [ngspice.header(corner, f"carecomp sta_spice {top} {corner}: {start} -> {end}").rstrip(),
             f".include {Path(netlist).resolve()}",
             f"Vvpwr vpwr 0 {vdd:g}"]
    for p in sorted(n for n, d in ports.items() if d == "input"):
        if p == start:
            lines.append(f"V_{p.lower()} {_node(p)} 0 PWL(0 0 {t_up:.6f}n 0 {t_up + ramp:.6f}n {vdd:g} "
                         f"{t_dn:.6f}n {vdd:g} {t_dn + ramp:.6f}n 0)")
        else:
            lv = (levels or {}).get(p, 0)
            if lv not in (0, 1):
                raise ToolError(f"input {p}: level {lv!r} is not 0 or 1")
            lines.append(f"V_{p.lower()} {_node(p)} 0 {vdd * lv:g}")
    lines.append(f"Xblk {' '.join(_node(p) for p in order)} {top}")
    for p in sorted(n for n, d in ports.items() if d == "output"):
        lines.append(f"C_{p.lower()} {_node(p)} 0 {load:g}p")
    lines.append(f".tran {TSTEP_NS:g}n {t_dn + window_ns:.6f}n 0 {TSTEP_NS:g}n")
    names = {}
    for edge in EDGES:
        se = start_edges[edge]
        td = t_up if se == "rise" else t_dn
        n = f"cc_d_{edge}"
        names[edge] = n
        lines.append(f".meas tran {n} TRIG v({_node(start)}) VAL={vdd / 2:g} TD={td:.6f}n {se.upper()}=1 "
                     f"TARG v({_node(end)}) VAL={vdd / 2:g} TD={td:.6f}n {edge.upper()}=1")
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def spice_corner(rundir: Path, netlist: Path, top: str, ports: dict, start: str, end: str,
                 start_edges: dict, corner: str, window_ns: float, levels: dict | None = None) -> dict:
    """{edge at the endpoint: delay ns} from one ngspice run in rundir."""
    order = check_ports(netlist, top, ports)
    text, names = deck(netlist, top, order, ports, start, end, start_edges, corner, window_ns, levels)
    out = ngspice.run(text, rundir, "sta_spice")
    vals = ngspice.values(out, names.values())
    return {e: vals[n] * 1e9 for e, n in names.items()}


def window_ns(sta_delays: dict) -> float:
    """Time between the two input edges: the bench's vector window, or 4x the slower STA delay."""
    return max(float(spec.spec()["bench"]["vector_window_ns"]), 4 * max(sta_delays.values()))


# ----------------------------------------------------------------------------------- judge
def rel(sta: float, sim: float) -> float:
    return sta / sim - 1 if sim > 0 else math.inf


def _label(corner: str, name: str) -> tuple:
    """(figure prefix, reason prefix) of a path at a corner; the worst path keeps the bare corner."""
    return (corner, corner) if name == WORST else (f"{corner}_{name}", f"{corner} {name}")


def _judge_one(r: CornerResult, fp: str, rp: str, tol: float, figs: dict, reasons: list) -> None:
    figs[f"{fp}_path"] = f"{r.startpoint} -> {r.endpoint}" + (f" via {', '.join(r.through)}" if r.through else "")
    if len(r.states) > 1:
        figs[f"{fp}_states"] = len(r.states)
        for i, x in enumerate(r.states):
            for e in EDGES:
                figs[f"{fp}_s{i}_sta_{e}_ns"] = round(x["sta"][e], 4)
                figs[f"{fp}_s{i}_spice_{e}_ns"] = round(x["spice"][e], 4)
    for e in EDGES:
        st, sp = r.sta.get(e), r.spice.get(e)
        if st is None or sp is None or not (math.isfinite(st) and math.isfinite(sp)) or sp <= 0 or st <= 0:
            reasons.append(f"{rp}: {e} delay missing or not positive (sta {st}, spice {sp})")
            continue
        d = rel(st, sp)
        figs.update({f"{fp}_sta_{e}_ns": round(st, 4), f"{fp}_spice_{e}_ns": round(sp, 4),
                     f"{fp}_rel_{e}": round(d, 4)})
        if abs(d) > tol:
            reasons.append(f"{rp}: {e} at {r.endpoint}: STA {st:.4f} ns vs SPICE {sp:.4f} ns "
                           f"({d:+.1%}, tolerance {tol:.0%})")
    if all(isinstance(x.get(e), float) and x.get(e) > 0 for x in (r.sta, r.spice) for e in EDGES):
        worse_sp = max(EDGES, key=lambda e: r.spice[e])
        worse_st = max(EDGES, key=lambda e: r.sta[e])
        figs[f"{fp}_slower_edge_spice"], figs[f"{fp}_slower_edge_sta"] = worse_sp, worse_st
        spread = abs(r.spice["rise"] - r.spice["fall"]) / max(r.spice.values())
        if spread > tol and worse_sp != worse_st:
            reasons.append(f"{rp}: SPICE's slower edge at {r.endpoint} is {worse_sp} "
                           f"({spread:.1%} apart), STA's is {worse_st} (rise and fall swapped?)")


def judge(results: dict, subject: str, tol: float | None = None, stated: list | tuple = ()) -> Verdict:
    """results: corner -> {path name: CornerResult, or a str (why it could not run)}, or a str (why
    the corner could not run); a bare CornerResult stands for {its name: it}. stated: the names of
    the stated paths, each of which must have a result at every corner, beside the worst path."""
    tol = tolerance() if tol is None else tol
    reasons, figs = [], {"tolerance_rel": tol, "stated_paths": list(stated)}
    if not results:
        reasons.append("no corner")
    for c, per in results.items():
        if isinstance(per, str):
            reasons.append(f"{c}: could not run: {per}")
            continue
        if isinstance(per, CornerResult):
            per = {per.name: per}
        for name in [WORST, *stated]:
            if name not in per:
                reasons.append(f"{_label(c, name)[1]}: no result (path not checked)")
        for name, r in per.items():
            fp, rp = _label(c, name)
            if isinstance(r, str):
                reasons.append(f"{rp}: could not run: {r}")
            else:
                _judge_one(r, fp, rp, tol, figs, reasons)
    return Verdict("block", subject, not reasons, figs, "", reasons)


# ----------------------------------------------------------------------------------- the check
def check_path(d: Path, corner: str, path: StatedPath, netlist: Path, ports: dict, **kw) -> CornerResult:
    """One path at one corner: per side-input state, STA in <d>/edges and ngspice in <d>/spice (a
    path of several states: <d>/s<i>/...); each side's delay per endpoint edge is the greatest over
    the states. kw: run_sta's design files. Raises ToolError."""
    top = kw["top"]
    per = []
    for i, st in enumerate(path.states):
        sd = d if len(path.states) == 1 else d / f"s{i}"
        paths = sta_path(sd / "edges", path, st, **kw)
        sta_d = {e: paths[e].delay_ns for e in EDGES}
        edges = {e: paths[e].start_edge for e in EDGES}
        sp = spice_corner(sd / "spice", netlist, top, ports, path.start, path.end, edges, corner,
                          window_ns(sta_d), st.levels)
        per.append({"sense": st.sense, "sta": sta_d, "spice": sp, "start_edges": edges})
    sta_d = {e: max(x["sta"][e] for x in per) for e in EDGES}
    sp = {e: max(x["spice"][e] for x in per) for e in EDGES}
    return CornerResult(corner, path.start, path.end, sta_d, sp, per[0]["start_edges"], path.name, path.through,
                        per)


def run_check(b: Path, merged: Path | None, top: str, libs: dict, verilog: Path, sdc: Path, spefs: dict,
              subject: str, jobs: int = 2, paths_file: Path | None = None) -> Verdict:
    """The whole check in BUILD/block/sta_spice (b); never raises. paths_file: the stated paths
    (default blocks/<top>/sta_paths.yaml)."""
    from concurrent.futures import ThreadPoolExecutor
    from .. import ROOT
    root = Path(b) / "sta_spice"
    paths_file = Path(paths_file) if paths_file else ROOT / "blocks" / top / "sta_paths.yaml"
    try:
        tol = tolerance()
        stated = sta_paths.read(paths_file)
        if merged is None or not Path(merged).is_file():
            raise ToolError(f"merged block GDS missing: {merged}")
        from ..lvs.extract import extract
        netlist = extract(merged, top, root / "rc", "rc")
    except ToolError as e:
        return fail("block", subject, f"STA vs SPICE could not run: {e}", str(root))

    def setup(corner: str):
        """(corner, (kw, ports, [paths to check])) or (corner, why it could not run)."""
        if corner not in spefs:
            return corner, f"no SPEF for corner {corner}"
        kw = dict(lib=libs[corner], verilog=verilog, top=top, sdc=sdc, spef=spefs[corner])
        try:
            ports, w = sta_worst(root / corner, **kw)
            sta_paths.bind(stated, ports)
        except ToolError as e:
            return corner, str(e)
        return corner, (kw, ports, [sta_paths.worst(w.startpoint, w.endpoint, stated, ports), *stated])

    def one(task):
        corner, path, kw, ports = task
        d = root / corner if path.name == WORST else root / corner / "paths" / path.name
        try:
            return corner, path.name, check_path(d, corner, path, netlist, ports, **kw)
        except ToolError as e:
            return corner, path.name, str(e)

    # the worst-mode STA of each corner first, then every (corner, path) on the pool
    workers = max(1, int(jobs))
    with ThreadPoolExecutor(max_workers=min(workers, max(1, len(spec.corners())))) as ex:
        ready = dict(ex.map(setup, spec.corners()))
    results: dict = {c: (r if isinstance(r, str) else {}) for c, r in ready.items()}
    tasks = [(c, path, r[0], r[1]) for c, r in ready.items() if not isinstance(r, str) for path in r[2]]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        for c, name, r in ex.map(one, tasks):
            results[c][name] = r
    v = judge(results, subject, tol, [p.name for p in stated])
    v.report = str(root)
    return v
