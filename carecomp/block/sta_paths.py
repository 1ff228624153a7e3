"""The stated paths of the block's STA-against-SPICE check: blocks/<top>/sta_paths.yaml.

    paths:
      <name>:                      # lower-case identifier, not "worst" (the worst path's own name)
        from: <input port>         # the ramped startpoint
        to: <output port>          # the endpoint
        through: [<inst>/<PIN>, ...]   # pins the path passes, in order (instance names of <top>.v);
                                       # "a/X|a/XN": through either (OpenSTA -through {a/X a/XN}),
                                       # the latest arrival over the alternatives
        sense: positive | negative     # the endpoint's edge against the startpoint's, at these levels
        levels: {<input port>: 0 | 1, ...}   # every other input port of the block, each once
      <name>:                      # or several side-input states of one path:
        from: ...; to: ...; through: [...]
        states:                    #   each a sense and the levels of every other input
          - {sense: positive, levels: {...}}
          - {sense: negative, levels: {...}}

A path of several states mirrors a non-unate Liberty arc that holds the worst over the side-input
states: STA and ngspice are each run at every state, and each side's delay per endpoint edge is
the greatest over the states (carecomp.block.sta_spice).

read(path) checks the file's own shape (a missing or unknown key, a bad name, level or sense, a
repeated pin or state); bind(paths, ports) checks it against the block's ports as STA read them
(from an input, to an output, levels for exactly the other inputs). Either raises ToolError; the
check that reads the list then fails, never runs a part of it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from ..tech import ToolError

WORST = "worst"
KEYS = ("from", "to", "through")
ONE = ("sense", "levels")          # one state, given in the path
MANY = ("states",)                 # several states
SENSES = ("positive", "negative")
_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
_PORT = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_PIN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*/[A-Za-z_][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class State:
    sense: str | None              # None: the worst path, whose edges STA chooses
    levels: dict                   # every other input port -> 0 | 1

    def start_edges(self) -> dict | None:
        """{edge at the endpoint: edge at the startpoint} the sense gives (None: STA's own)."""
        if self.sense is None:
            return None
        flip = {"rise": "fall", "fall": "rise"}
        return {e: (e if self.sense == "positive" else flip[e]) for e in ("rise", "fall")}


@dataclass(frozen=True)
class StatedPath:
    name: str
    start: str
    end: str
    through: tuple
    states: tuple                  # of State, at least one

    def describe(self) -> str:
        via = f" via {', '.join(self.through)}" if self.through else ""
        return f"{self.start} -> {self.end}{via}"


def read(path: Path) -> list:
    """The stated paths of a sta_paths.yaml, in file order; ToolError on any fault of shape."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"stated path list missing: {path}")
    try:
        y = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise ToolError(f"{path.name}: not YAML: {e}") from None
    if not isinstance(y, dict) or set(y) != {"paths"} or not isinstance(y["paths"], dict) or not y["paths"]:
        raise ToolError(f"{path.name}: the file must hold one key 'paths' mapping names to paths (none given?)")
    out = []
    for name, p in y["paths"].items():
        where = f"{path.name}: path {name!r}"
        if not isinstance(name, str) or not _NAME.match(name) or name == WORST:
            raise ToolError(f"{where}: a name is a lower-case identifier other than {WORST!r}")
        got = sorted(p) if isinstance(p, dict) else type(p).__name__
        if not isinstance(p, dict) or set(p) not in (set(KEYS + ONE), set(KEYS + MANY)):
            raise ToolError(f"{where}: keys {got} are not {list(KEYS + ONE)} or {list(KEYS + MANY)}")
        start, end, thr = (p[k] for k in KEYS)
        for what, v in (("from", start), ("to", end)):
            if not isinstance(v, str) or not _PORT.match(v):
                raise ToolError(f"{where}: {what} {v!r} is not a port name")
        if not isinstance(thr, list) or not thr or not all(
                isinstance(t, str) and t.split("|") and all(_PIN.match(a) for a in t.split("|")) for t in thr):
            raise ToolError(f"{where}: through {thr!r} is not a non-empty list of inst/PIN names "
                            f"(or alternatives inst/PIN|inst/PIN)")
        flat = [a for t in thr for a in t.split("|")]
        if len(set(flat)) != len(flat):
            raise ToolError(f"{where}: a pin named twice in through {thr}")
        raw = [{k: p[k] for k in ONE}] if "states" not in p else p["states"]
        if not isinstance(raw, list) or not raw:
            raise ToolError(f"{where}: states {raw!r} is not a non-empty list")
        states = tuple(_state(st, start, f"{where} state {i}") for i, st in enumerate(raw))
        seen = [tuple(sorted(st.levels.items())) for st in states]
        if len(set(seen)) != len(seen):
            raise ToolError(f"{where}: a side-input state given twice")
        out.append(StatedPath(name, start, end, tuple(thr), states))
    return out


def _state(st, start: str, where: str) -> State:
    if not isinstance(st, dict) or set(st) != set(ONE):
        got = sorted(st) if isinstance(st, dict) else type(st).__name__
        raise ToolError(f"{where}: keys {got} are not {list(ONE)}")
    sense, levels = st["sense"], st["levels"]
    if sense not in SENSES:
        raise ToolError(f"{where}: sense {sense!r} is not one of {list(SENSES)}")
    if not isinstance(levels, dict) or not all(isinstance(k, str) and _PORT.match(k) for k in levels):
        raise ToolError(f"{where}: levels {levels!r} is not a mapping of port names")
    bad = {k: v for k, v in levels.items() if type(v) is not int or v not in (0, 1)}
    if bad:
        raise ToolError(f"{where}: levels {bad} are not 0 or 1")
    if start in levels:
        raise ToolError(f"{where}: the startpoint {start} has a level")
    return State(sense, dict(levels))


def bind(paths: list, ports: dict) -> None:
    """Each path against the block's ports {name: input|output|inout}; ToolError on the first fault."""
    inputs = {n for n, d in ports.items() if d == "input"}
    for p in paths:
        where = f"stated path {p.name}"
        if ports.get(p.start) != "input":
            raise ToolError(f"{where}: from {p.start} is not an input port of the block")
        if ports.get(p.end) != "output":
            raise ToolError(f"{where}: to {p.end} is not an output port of the block")
        want = inputs - {p.start}
        for st in p.states:
            if set(st.levels) != want:
                raise ToolError(f"{where}: levels must name every other input once: missing "
                                f"{sorted(want - set(st.levels))}, not inputs {sorted(set(st.levels) - want)}")


def worst(start: str, end: str, paths: list, ports: dict) -> StatedPath:
    """The worst path as a stated path: the states of the first stated path with the same ends
    (their levels; STA chooses the edges), else every other input at 0; no through pins."""
    same = [p for p in paths if (p.start, p.end) == (start, end)]
    if same:
        states = tuple(State(None, dict(st.levels)) for st in same[0].states)
    else:
        states = (State(None, {n: 0 for n, d in ports.items() if d == "input" and n != start}),)
    return StatedPath(WORST, start, end, (), states)
