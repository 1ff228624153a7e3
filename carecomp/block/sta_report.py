"""Reading the OpenSTA logs of the block's STA-against-SPICE check (carecomp.block.sta_spice).

sta_spice.tcl prints CCSTAGE lines (the stages it reached), CCPORT lines (the block's ports) and
CCPATH <name> lines, each followed by one report_checks text (full format, -digits 4). Every line
is read strictly: a line of none of the known shapes, a path without its slack line, a section
named twice or missing is a ToolError, never a skipped line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from ..tech import ToolError
from .sta import _BAD

EDGES = ("rise", "fall")
STAGES = ("read_liberty", "read_verilog", "read_sdc", "read_spef", "report", "done")

_EDGE = {"^": "rise", "v": "fall"}
_NUM = r"(-?\d+\.\d+)"
_ROW2 = re.compile(rf"^\s*{_NUM}\s+{_NUM}\s+(?:([\^v])\s+)?(\S.*?)\s*$")
_ROW1 = re.compile(rf"^\s*{_NUM}\s+(data arrival time|data required time)\s*$")
_SLACK = re.compile(rf"^\s*{_NUM}\s+slack \((MET|VIOLATED)\)\s*$")
_HEAD = re.compile(r"^\s*Delay\s+Time\s+Description\s*$")
_START = re.compile(r"^Startpoint: (\S+) \((.*)\)$")
_END = re.compile(r"^Endpoint: (\S+) \((.*)\)$")
_META = re.compile(r"^Path (Group|Type): (\S+)$")
_PIN = re.compile(r"^(\S+/\S+) \((\S+)\)$")          # a cell pin row: inst/PIN (cell)


@dataclass
class StaPath:
    startpoint: str
    endpoint: str
    start_edge: str          # rise | fall at the startpoint
    end_edge: str            # rise | fall at the endpoint
    input_delay_ns: float
    arrival_ns: float
    slack_ns: float
    pins: list = field(default_factory=list)   # the pins the path passes, in order (inst/PIN)

    @property
    def delay_ns(self) -> float:
        """Data path delay: arrival at the endpoint minus the input external delay."""
        return self.arrival_ns - self.input_delay_ns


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
    pins = []
    for r in rows[rows.index(pin_in[0]) + 1: rows.index(pin_out[0])]:
        m = _PIN.match(r[3])
        if not m or r[2] is None:
            raise ToolError(f"{where}: path {start[0]} -> {end[0]}: row {r[3]!r} between the ports is not "
                            f"a cell pin with its edge")
        pins.append(m.group(1))
    return StaPath(start[0], end[0], _EDGE[pin_in[0][2]], _EDGE[pin_out[0][2]], ext[0][1], arr, slack, pins)


def parse_paths(text: str, where: str = "STA report") -> list:
    """Every path of a report_checks (full format) text, strictly: a line in a path block that is
    not one of the known shapes is a ToolError; so is a text without any path."""
    if "No paths found" in text:
        raise ToolError(f"{where}: STA reports no path (none passes the asked-for pins, edges and levels?)")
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


def passes(pins: list, through: list) -> bool:
    """True when every pin of through is among pins, in the same order (an element 'a/X|a/XN' is
    passed by either pin)."""
    it = iter(pins)
    return all(any(p in t.split("|") for p in it) for t in through)


def edge_paths(text: str, start: str, end: str, where: str, through: tuple = (),
               start_edges: dict | None = None) -> dict:
    """{edge at the endpoint: StaPath} from an edges-mode log; each section one path S -> E. The
    path must pass every pin of through in order, and, with start_edges ({end edge: start edge}),
    start with that edge."""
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
        if not passes(p.pins, list(through)):
            raise ToolError(f"{where} ({edge}): path {start} -> {end} does not pass {list(through)} in order "
                            f"(it passes {p.pins})")
        if start_edges is not None and p.start_edge != start_edges[edge]:
            raise ToolError(f"{where} ({edge}): path starts with a {p.start_edge} at {start}, not the "
                            f"{start_edges[edge]} its sense gives")
        out[edge] = p
    return out
