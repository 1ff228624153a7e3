"""OpenSTA on the routed block, one run per corner (sta.tcl), the reading of its log and the judge.

A corner passes when the log is complete and clean (every stage reached, no warning or error, no
black-boxed or missing cell, every signal net annotated from the SPEF, both path reports present
and agreeing with the worst slacks), its worst setup and hold slacks are >= 0 and it has no
max-slew or max-capacitance violation. The block passes STA only when every corner passes.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import tools
from ..spec import spec
from ..tech import ToolError
from ..verdict import Verdict, fail

TCL = Path(__file__).with_name("sta.tcl")
STAGES = ("read_liberty", "read_verilog", "read_sdc", "read_spef", "report", "done")
RESULTS = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_cap_violations", "endpoints")
SUPPLY_NETS = ("VPWR", "VGND")          # the PDN's nets: not in the SPEF (special nets)
# A Liberty or netlist problem OpenSTA only warns about (the timing through a black box vanishes).
_BAD = re.compile(r"^(Warning|Error)\b|not found|black box", re.I | re.M)
_RESULT = re.compile(r"^CCRESULT (\S+) (\S+)\s*$", re.M)
_STAGE = re.compile(r"^CCSTAGE (\S+)\s*$", re.M)
_SLACK = re.compile(r"^\s*(-?[\d.]+(?:e[-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
_PATHTYPE = re.compile(r"^Path Type: (max|min)\s*$", re.M)


@dataclass
class StaResult:
    corner: str
    setup_slack_ns: float
    hold_slack_ns: float
    max_slew_violations: int
    max_cap_violations: int
    endpoints: int
    unannotated: list = field(default_factory=list)


def _unannotated(text: str) -> list:
    """Net names listed under 'Found N unannotated drivers.' (report_parasitic_annotation)."""
    m = re.search(r"^Found (\d+) unannotated drivers\.\s*\n((?:[ \t]+\S.*\n)*)", text, re.M)
    if not m:
        raise ToolError("STA log: no parasitic annotation report")
    names = [ln.strip() for ln in m.group(2).splitlines() if ln.strip()]
    if len(names) != int(m.group(1)):
        raise ToolError(f"STA log: {m.group(1)} unannotated drivers announced, {len(names)} listed")
    return names


def parse_log(text: str, corner: str) -> StaResult:
    """Read one corner's sta.tcl log strictly; any problem is a ToolError (never a pass)."""
    if not text.strip():
        raise ToolError("STA log is empty")
    bad = sorted({m.group(0) for m in _BAD.finditer(text)})
    if bad:
        lines = [ln.strip() for ln in text.splitlines() if _BAD.search(ln)]
        raise ToolError(f"STA log has warnings/errors ({', '.join(bad)}): {lines[:3]}")
    stages = _STAGE.findall(text)
    if tuple(stages) != STAGES:
        raise ToolError(f"STA log stages {stages} are not {list(STAGES)} (stopped or truncated)")
    res = dict(_RESULT.findall(text))
    missing = [k for k in RESULTS if k not in res]
    if missing:
        raise ToolError(f"STA log lacks results {missing}")
    try:
        setup, hold = float(res["setup_slack_ns"]), float(res["hold_slack_ns"])
        counts = {k: int(res[k]) for k in ("max_slew_violations", "max_cap_violations", "endpoints")}
    except ValueError as e:
        raise ToolError(f"STA log: unparsed result: {e}") from None
    if not (math.isfinite(setup) and math.isfinite(hold)) or abs(setup) > 1e3 or abs(hold) > 1e3:
        raise ToolError(f"STA log: no constrained path (worst slacks {setup}, {hold} ns)")
    if counts["endpoints"] <= 0:
        raise ToolError("STA log: no timing endpoints")
    # the two path reports, in order max then min, and their slacks agree with the results
    types = _PATHTYPE.findall(text)
    slacks = _SLACK.findall(text)
    if types != ["max", "min"] or len(slacks) != 2:
        raise ToolError(f"STA log: path reports {types} with {len(slacks)} slack lines, not one max and one min")
    for (val, state), want, name in zip(slacks, (setup, hold), ("setup", "hold")):
        v = float(val)
        if abs(v - want) > 1e-3 or (state == "MET") != (v >= 0):
            raise ToolError(f"STA log: {name} report slack {val} ({state}) disagrees with worst slack {want:.4f}")
    un = _unannotated(text)
    return StaResult(corner, setup, hold, counts["max_slew_violations"], counts["max_cap_violations"],
                     counts["endpoints"], un)


def judge(r: StaResult, subject: str) -> Verdict:
    """One corner: slacks at least the specification's (sta.min_*_slack_ns), no slew/cap
    violation, every signal net annotated."""
    lim = spec()["sta"]
    reasons = []
    if r.setup_slack_ns < float(lim["min_setup_slack_ns"]):
        reasons.append(f"worst setup slack {r.setup_slack_ns:.4f} ns < {lim['min_setup_slack_ns']}")
    if r.hold_slack_ns < float(lim["min_hold_slack_ns"]):
        reasons.append(f"worst hold slack {r.hold_slack_ns:.4f} ns < {lim['min_hold_slack_ns']}")
    if r.max_slew_violations:
        reasons.append(f"{r.max_slew_violations} max slew violations")
    if r.max_cap_violations:
        reasons.append(f"{r.max_cap_violations} max capacitance violations")
    signal_un = [n for n in r.unannotated if n not in SUPPLY_NETS]
    if signal_un:
        reasons.append(f"signal nets without parasitics: {signal_un[:5]}")
    figs = {"setup_slack_ns": round(r.setup_slack_ns, 4), "hold_slack_ns": round(r.hold_slack_ns, 4),
            "max_slew_violations": r.max_slew_violations, "max_cap_violations": r.max_cap_violations,
            "endpoints": r.endpoints}
    return Verdict("block", subject, not reasons, figs, "", reasons)


def judge_corners(results: dict, subject: str) -> Verdict:
    """Every corner together: fails when any corner fails; the worst slacks over the corners and
    the corner each came from. `results` maps corner -> StaResult, or a failing Verdict."""
    reasons, figs = [], {}
    ok = [r for r in results.values() if isinstance(r, StaResult)]
    for c, r in results.items():
        if not isinstance(r, StaResult):
            reasons.append(f"{c}: could not run: {'; '.join(r.reasons)}")
        else:
            v = judge(r, subject)
            reasons += [f"{c}: {x}" for x in v.reasons]
    if not results:
        reasons.append("no corner")
    if ok:
        ws = min(ok, key=lambda r: r.setup_slack_ns)
        wh = min(ok, key=lambda r: r.hold_slack_ns)
        figs = {"worst_setup_slack_ns": round(ws.setup_slack_ns, 4), "worst_setup_corner": ws.corner,
                "worst_hold_slack_ns": round(wh.hold_slack_ns, 4), "worst_hold_corner": wh.corner,
                "max_slew_violations": sum(r.max_slew_violations for r in ok),
                "max_cap_violations": sum(r.max_cap_violations for r in ok)}
    return Verdict("block", subject, not reasons, figs, "", reasons)


def run_corner(rundir: Path, corner: str, lib: Path, verilog: Path, top: str, sdc: Path, spef: Path) -> StaResult:
    """Run sta.tcl for one corner in rundir and read its log."""
    tools.need("sta")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    files = {"Liberty": lib, "netlist": verilog, "SDC": sdc, "SPEF": spef}
    for what, p in files.items():
        if not Path(p).is_file():
            raise ToolError(f"STA {corner}: {what} missing: {p}")
    env = {"CC_LIB": str(Path(lib).resolve()), "CC_VERILOG": str(Path(verilog).resolve()), "CC_TOP": top,
           "CC_SDC": str(Path(sdc).resolve()), "CC_SPEF": str(Path(spef).resolve())}
    p = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], rundir, "sta.log", env=env)
    text = (rundir / "sta.log").read_text(errors="replace")
    if p.returncode != 0:
        raise ToolError(f"sta exited {p.returncode} at corner {corner} (see {rundir / 'sta.log'})")
    return parse_log(text, corner)


def corner_verdict(rundir: Path, corner: str, subject: str, **kw) -> tuple:
    """(Verdict, StaResult or the failing Verdict) for one corner; never raises."""
    try:
        r = run_corner(rundir, corner, **kw)
    except ToolError as e:
        v = fail("block", subject, f"STA {corner}: {e}", str(Path(rundir) / "sta.log"))
        return v, v
    v = judge(r, subject)
    v.report = str(Path(rundir) / "sta.log")
    v.figures["liberty"] = str(Path(kw["lib"]).resolve())
    return v, r
