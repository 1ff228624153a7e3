"""The block's STA against an independent simulation (verdict "spine.sta_spice" of the block step).

Per corner of docs/spec.yaml, in BUILD/block/sta_spice/<corner>/:
  worst/   OpenSTA (sta_spice.tcl, CC_MODE=worst) with the corner's Liberty, the routed netlist,
           the block SDC and the corner's SPEF, the SDC's timing derates unset: the block's ports
           and the worst max path to each endpoint. The worst path (least slack) names the
           startpoint input port S and the endpoint output port E.
  edges/   OpenSTA again (CC_MODE=edges): the max path S -> E ending in a rise and in a fall; its
           data path delay is the arrival at E minus the input external delay, per endpoint edge.
  spice/   ngspice on the Magic extraction with resistance and capacitance of the merged block GDS
           (BUILD/block/sta_spice/rc/<top>.rc.spice, carecomp.lvs.extract mode "rc", the same kind
           of extraction the Liberty was characterised on): VPWR at the
           corner's vdd, VGND at 0, S driven by linear 0-100 % ramps of bench.input_ramp_ns (the
           SDC's input transition measured 20-80 %), first rising then falling, every other input
           held at 0, every output loaded with sdc.output_load_pf; the 50 %-50 % delay from the
           edge of S that STA's path starts with to the rise and to the fall of E.

Judge (tolerances.sta_spice_rel = tol): per corner and endpoint edge, |sta / spice - 1| <= tol; and
where SPICE's two edges differ by more than tol (relative to the larger), STA's slower edge is
SPICE's slower edge (a swapped rise/fall fails). A corner whose STA or SPICE can't run, an
unparsed report line, a missing measure: the verdict fails.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import spec, tools
from ..sim import ngspice
from ..tech import ToolError
from ..verdict import Verdict, fail
from .sta import _BAD

TCL = Path(__file__).with_name("sta_spice.tcl")
EDGES = ("rise", "fall")
STAGES = ("read_liberty", "read_verilog", "read_sdc", "read_spef", "report", "done")
SUPPLIES = ("VPWR", "VGND")
TSTEP_NS = 0.005               # ngspice print step and largest internal step
START_NS = 0.5                 # the first input edge starts here (after the operating point)

_EDGE = {"^": "rise", "v": "fall"}
_NUM = r"(-?\d+\.\d+)"
_ROW2 = re.compile(rf"^\s*{_NUM}\s+{_NUM}\s+(?:([\^v])\s+)?(\S.*?)\s*$")
_ROW1 = re.compile(rf"^\s*{_NUM}\s+(data arrival time|data required time)\s*$")
_SLACK = re.compile(rf"^\s*{_NUM}\s+slack \((MET|VIOLATED)\)\s*$")
_HEAD = re.compile(r"^\s*Delay\s+Time\s+Description\s*$")
_START = re.compile(r"^Startpoint: (\S+) \((.*)\)$")
_END = re.compile(r"^Endpoint: (\S+) \((.*)\)$")
_META = re.compile(r"^Path (Group|Type): (\S+)$")


@dataclass
class StaPath:
    startpoint: str
    endpoint: str
    start_edge: str          # rise | fall at the startpoint
    end_edge: str            # rise | fall at the endpoint
    input_delay_ns: float
    arrival_ns: float
    slack_ns: float

    @property
    def delay_ns(self) -> float:
        """Data path delay: arrival at the endpoint minus the input external delay."""
        return self.arrival_ns - self.input_delay_ns


@dataclass
class CornerResult:
    corner: str
    startpoint: str
    endpoint: str
    sta: dict                # edge at the endpoint -> STA data path delay, ns
    spice: dict              # edge at the endpoint -> ngspice 50 %-50 % delay, ns
    start_edges: dict        # edge at the endpoint -> edge at the startpoint (from STA's path)


def tolerance() -> float:
    t = spec.spec()["tolerances"].get("sta_spice_rel")
    if t is None:
        raise ToolError("docs/spec.yaml tolerances.sta_spice_rel missing")
    t = float(t)
    if not 0 < t < 0.5:
        raise ToolError(f"tolerances.sta_spice_rel {t} must lie in (0, 0.5) to catch a factor of 2")
    return t


# ----------------------------------------------------------------------------------- reading STA
def _block(lines: list, where: str) -> StaPath:
    """One report_checks path (full format) from 'Startpoint:' to its slack line."""
    start = end = None
    rows, arrival, slack, required, ptype = [], [], None, False, None
    for ln in lines:
        s = ln.strip()
        if m := _META.match(s):
            if m.group(1) == "Type":
                ptype = m.group(2)
            continue
        if not s or set(s) == {"-"} or _HEAD.match(ln):
            continue
        if m := _START.match(s):
            start = (m.group(1), m.group(2))
        elif m := _END.match(s):
            end = (m.group(1), m.group(2))
        elif m := _SLACK.match(ln):
            slack = float(m.group(1))
        elif m := _ROW1.match(ln):
            if m.group(2) == "data arrival time":
                arrival.append(float(m.group(1)))
            else:
                required = True
        elif m := _ROW2.match(ln):
            rows.append((float(m.group(1)), float(m.group(2)), m.group(3), m.group(4)))
        else:
            raise ToolError(f"{where}: unparsed line in a path report: {ln!r}")
    if start is None or end is None or slack is None or not arrival or not required:
        raise ToolError(f"{where}: path report incomplete (startpoint, endpoint, arrival, required or slack missing)")
    if ptype != "max":
        raise ToolError(f"{where}: path {start[0]} -> {end[0]} has path type {ptype}, not max")
    if not start[1].startswith("input port") or not end[1].startswith("output port"):
        raise ToolError(f"{where}: path {start[0]} -> {end[0]} is not input port to output port ({start[1]}; {end[1]})")
    ext = [r for r in rows if r[3] == "input external delay"]
    pin_in = [r for r in rows if r[3] == f"{start[0]} (in)"]
    pin_out = [r for r in rows if r[3] == f"{end[0]} (out)"]
    if len(ext) != 1 or len(pin_in) != 1 or len(pin_out) != 1:
        raise ToolError(f"{where}: path {start[0]} -> {end[0]} lacks one input external delay, one "
                        f"'{start[0]} (in)' or one '{end[0]} (out)' row")
    if ext[0][2] is None or pin_in[0][2] is None or pin_out[0][2] is None or ext[0][2] != pin_in[0][2]:
        raise ToolError(f"{where}: path {start[0]} -> {end[0]}: edge marks missing or inconsistent")
    arr = pin_out[0][1]
    if not any(abs(a - arr) < 1e-9 for a in arrival):
        raise ToolError(f"{where}: data arrival time {arrival} is not the time at {end[0]} ({arr})")
    return StaPath(start[0], end[0], _EDGE[pin_in[0][2]], _EDGE[pin_out[0][2]], ext[0][1], arr, slack)


def parse_paths(text: str, where: str = "STA report") -> list:
    """Every path of a report_checks (full format) text, strictly: a line in a path block that is
    not one of the known shapes is a ToolError; so is a text without any path."""
    blocks, cur = [], None
    for ln in text.splitlines():
        if ln.startswith("Startpoint:"):
            cur = [ln]
            blocks.append(cur)
        elif cur is not None:
            cur.append(ln)
            if _SLACK.match(ln):
                cur = None
        elif ln.strip():
            raise ToolError(f"{where}: unparsed line outside a path report: {ln!r}")
    if cur is not None:
        raise ToolError(f"{where}: the last path report has no slack line (truncated)")
    if not blocks:
        raise ToolError(f"{where}: no path report")
    return [_block(b, where) for b in blocks]


def worst_path(paths: list) -> StaPath:
    """The path with the least slack (ties: the longer data path, then the endpoint name)."""
    if not paths:
        raise ToolError("no STA path to choose the worst from")
    return min(paths, key=lambda p: (p.slack_ns, -p.delay_ns, p.endpoint, p.startpoint))


def split_log(text: str, where: str) -> tuple:
    """(ports {name: 'input'|'output'|'inout'}, {section: text}) of a sta_spice.tcl log."""
    if not text.strip():
        raise ToolError(f"{where}: STA log is empty")
    bad = [ln.strip() for ln in text.splitlines() if _BAD.search(ln)]
    if bad:
        raise ToolError(f"{where}: STA log has warnings/errors: {bad[:3]}")
    stages = re.findall(r"^CCSTAGE (\S+)\s*$", text, re.M)
    if tuple(stages) != STAGES:
        raise ToolError(f"{where}: STA log stages {stages} are not {list(STAGES)} (stopped or truncated)")
    body = text.split("CCSTAGE report", 1)[1].split("CCSTAGE done", 1)[0]
    ports: dict = {}
    sections: dict = {}
    cur = None
    for ln in body.splitlines():
        if m := re.match(r"^CCPORT (input|output) (\S+)\s*$", ln):
            d, n = m.groups()
            ports[n] = "inout" if n in ports and ports[n] != d else d
        elif m := re.match(r"^CCPATH (\S+)\s*$", ln):
            cur = m.group(1)
            if cur in sections:
                raise ToolError(f"{where}: path section {cur} twice")
            sections[cur] = []
        elif cur is not None:
            sections[cur].append(ln)
        elif ln.strip():
            raise ToolError(f"{where}: unparsed line: {ln!r}")
    return ports, {k: "\n".join(v) for k, v in sections.items()}


def edge_paths(text: str, start: str, end: str, where: str) -> dict:
    """{edge at the endpoint: StaPath} from an edges-mode log; each section one path S -> E."""
    _, sections = split_log(text, where)
    out = {}
    for edge in EDGES:
        if edge not in sections:
            raise ToolError(f"{where}: no {edge} path section")
        ps = parse_paths(sections[edge], f"{where} ({edge})")
        if len(ps) != 1:
            raise ToolError(f"{where} ({edge}): {len(ps)} paths, not 1")
        p = ps[0]
        if (p.startpoint, p.endpoint, p.end_edge) != (start, end, edge):
            raise ToolError(f"{where} ({edge}): path {p.startpoint} -> {p.endpoint} ({p.end_edge}), "
                            f"not {start} -> {end} ({edge})")
        out[edge] = p
    return out


def run_sta(rundir: Path, mode: str, lib: Path, verilog: Path, top: str, sdc: Path, spef: Path,
            start: str = "", end: str = "") -> str:
    tools.need("sta")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for what, p in {"Liberty": lib, "netlist": verilog, "SDC": sdc, "SPEF": spef, "Tcl script": TCL}.items():
        if not Path(p).is_file():
            raise ToolError(f"STA ({mode}): {what} missing: {p}")
    env = {"CC_LIB": str(Path(lib).resolve()), "CC_VERILOG": str(Path(verilog).resolve()), "CC_TOP": top,
           "CC_SDC": str(Path(sdc).resolve()), "CC_SPEF": str(Path(spef).resolve()), "CC_MODE": mode,
           "CC_FROM": start, "CC_TO": end}
    p = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], rundir, "sta.log", env=env)
    text = (rundir / "sta.log").read_text(errors="replace")
    if p.returncode != 0:
        raise ToolError(f"sta exited {p.returncode} ({mode}; see {rundir / 'sta.log'})")
    return text


def sta_corner(rundir: Path, **kw) -> tuple:
    """(ports, worst path, {edge: StaPath}) of one corner, from the two OpenSTA runs."""
    rundir = Path(rundir)
    w = rundir / "worst"
    ports, sections = split_log(run_sta(w, "worst", **kw), str(w / "sta.log"))
    if "worst" not in sections:
        raise ToolError(f"{w / 'sta.log'}: no worst-path section")
    worst = worst_path(parse_paths(sections["worst"], str(w / "sta.log")))
    e = rundir / "edges"
    paths = edge_paths(run_sta(e, "edges", start=worst.startpoint, end=worst.endpoint, **kw),
                       worst.startpoint, worst.endpoint, str(e / "sta.log"))
    return ports, worst, paths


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
         corner: str, window_ns: float) -> tuple:
    """(deck text, {edge: meas name}): S ramps up at START_NS and down window_ns later."""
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
            lines.append(f"V_{p.lower()} {_node(p)} 0 0")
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
                 start_edges: dict, corner: str, window_ns: float) -> dict:
    """{edge at the endpoint: delay ns} from one ngspice run in rundir."""
    order = check_ports(netlist, top, ports)
    text, names = deck(netlist, top, order, ports, start, end, start_edges, corner, window_ns)
    out = ngspice.run(text, rundir, "sta_spice")
    vals = ngspice.values(out, names.values())
    return {e: vals[n] * 1e9 for e, n in names.items()}


def window_ns(sta_delays: dict) -> float:
    """Time between the two input edges: the bench's vector window, or 4x the slower STA delay."""
    return max(float(spec.spec()["bench"]["vector_window_ns"]), 4 * max(sta_delays.values()))


# ----------------------------------------------------------------------------------- judge
def rel(sta: float, sim: float) -> float:
    return sta / sim - 1 if sim > 0 else math.inf


def judge(results: dict, subject: str, tol: float | None = None) -> Verdict:
    """results: corner -> CornerResult, or a str (why the corner could not run)."""
    tol = tolerance() if tol is None else tol
    reasons, figs = [], {"tolerance_rel": tol}
    if not results:
        reasons.append("no corner")
    for c, r in results.items():
        if isinstance(r, str):
            reasons.append(f"{c}: could not run: {r}")
            continue
        figs[f"{c}_path"] = f"{r.startpoint} -> {r.endpoint}"
        for e in EDGES:
            st, sp = r.sta.get(e), r.spice.get(e)
            if st is None or sp is None or not (math.isfinite(st) and math.isfinite(sp)) or sp <= 0 or st <= 0:
                reasons.append(f"{c}: {e} delay missing or not positive (sta {st}, spice {sp})")
                continue
            d = rel(st, sp)
            figs.update({f"{c}_sta_{e}_ns": round(st, 4), f"{c}_spice_{e}_ns": round(sp, 4),
                         f"{c}_rel_{e}": round(d, 4)})
            if abs(d) > tol:
                reasons.append(f"{c}: {e} at {r.endpoint}: STA {st:.4f} ns vs SPICE {sp:.4f} ns "
                               f"({d:+.1%}, tolerance {tol:.0%})")
        if all(isinstance(x.get(e), float) and x.get(e) > 0 for x in (r.sta, r.spice) for e in EDGES):
            worse_sp = max(EDGES, key=lambda e: r.spice[e])
            worse_st = max(EDGES, key=lambda e: r.sta[e])
            figs[f"{c}_slower_edge_spice"], figs[f"{c}_slower_edge_sta"] = worse_sp, worse_st
            spread = abs(r.spice["rise"] - r.spice["fall"]) / max(r.spice.values())
            if spread > tol and worse_sp != worse_st:
                reasons.append(f"{c}: SPICE's slower edge at {r.endpoint} is {worse_sp} "
                               f"({spread:.1%} apart), STA's is {worse_st} (rise and fall swapped?)")
    return Verdict("block", subject, not reasons, figs, "", reasons)


# ----------------------------------------------------------------------------------- the check
def run_check(b: Path, merged: Path | None, top: str, libs: dict, verilog: Path, sdc: Path, spefs: dict,
              subject: str, jobs: int = 2) -> Verdict:
    """The whole check in BUILD/block/sta_spice (b); never raises."""
    from concurrent.futures import ThreadPoolExecutor
    root = Path(b) / "sta_spice"
    results: dict = {}
    try:
        tol = tolerance()
        if merged is None or not Path(merged).is_file():
            raise ToolError(f"merged block GDS missing: {merged}")
        from ..lvs.extract import extract
        netlist = extract(merged, top, root / "rc", "rc")
    except ToolError as e:
        return fail("block", subject, f"STA vs SPICE could not run: {e}", str(root))

    def one(corner: str):
        if corner not in spefs:
            return corner, f"no SPEF for corner {corner}"
        d = root / corner
        try:
            ports, worst, paths = sta_corner(d, lib=libs[corner], verilog=verilog, top=top, sdc=sdc,
                                             spef=spefs[corner])
            sta_d = {e: paths[e].delay_ns for e in EDGES}
            edges = {e: paths[e].start_edge for e in EDGES}
            sp = spice_corner(d / "spice", netlist, top, ports, worst.startpoint, worst.endpoint, edges,
                              corner, window_ns(sta_d))
            return corner, CornerResult(corner, worst.startpoint, worst.endpoint, sta_d, sp, edges)
        except ToolError as e:
            return corner, str(e)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(spec.corners())))) as ex:
        results = dict(ex.map(one, spec.corners()))
    v = judge(results, subject, tol)
    v.report = str(root)
    return v
