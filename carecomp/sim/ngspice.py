"""Running ngspice on the kit's combined models, and reading its results strictly.

The small API shared by the simulation steps (post-extraction check, Liberty benches):

    models() -> Path                      the combined model library of docs/spec.yaml, for the kit in use
    header(corner, title) -> str          title line, `.lib <models> <tt|ss>`, `.temp`
    subckt_ports(netlist, name=None)      (name, ports) of a `.subckt` line, ports in the file's order
    run(deck, rundir, name) -> str        write rundir/name.spice and the one-thread .spiceinit,
                                          run `ngspice -b`, return its output (also in rundir/name.log)
    values(text, names) -> {name: float}  every `name = value` line asked for, exactly once, as a float
    error_lines(text) -> [str]            ngspice's `Error` lines

Every function raises carecomp.tech.ToolError when it cannot do its job (missing tool, kit or
netlist, an unparsed or missing value): the caller turns that into a failing verdict.
ngspice exits 0 when a `.meas` fails; only values() tells a complete result from a partial one.
"""
from __future__ import annotations

import math
import re
from pathlib import Path
from typing import Iterable

from .. import spec as specmod
from .. import tech, tools
from ..tech import ToolError

NGSPICE = "ngspice"


def models() -> Path:
    """The combined model library named in docs/spec.yaml, under the kit in use ($PDK)."""
    want = specmod.spec()["pdk"]
    if tech.pdk() != want:
        # checked first so a made-up kit name (PDK=nokit) is named in the message
        tech.pdk_dir()
        raise ToolError(f"process kit {tech.pdk()!r} is not the specification's {want!r}")
    path = Path(tech.expand(specmod.spec()["models"]))
    if path.resolve() != tech.spice_models().resolve():
        raise ToolError(f"model library {path} is not the kit's {tech.spice_models()}")
    return path


def function_corners() -> dict:
    """docs/spec.yaml function_corners: {name: {models, temp_c, vdd}} (the functional check only)."""
    return dict(specmod.spec().get("function_corners") or {})


def corner(name: str) -> dict:
    """A corner of docs/spec.yaml: one of corners, else one of function_corners."""
    corners = {**function_corners(), **specmod.corners()}
    if name not in corners:
        raise ToolError(f"no corner {name!r} in docs/spec.yaml (have {sorted(corners)})")
    c = corners[name]
    if not all(k in c for k in ("models", "temp_c", "vdd")):
        raise ToolError(f"docs/spec.yaml corner {name!r} lacks models / temp_c / vdd")
    return c


def header(corner_name: str, title: str) -> str:
    """First lines of a deck: title, the corner's model section and temperature."""
    c = corner(corner_name)
    return (f"* {title}\n"
            f".lib {models()} {c['models']}\n"
            f".temp {float(c['temp_c']):g}\n")


def _logical_lines(text: str) -> list:
    """SPICE lines with '+' continuations joined and comments dropped."""
    out: list = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(netlist: Path, name: str | None = None) -> tuple:
    """(subckt name, [ports]) of the `.subckt` named `name` (or the only one) in a netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ToolError(f"netlist missing: {netlist}")
    found = []
    for line in _logical_lines(netlist.read_text(errors="replace")):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ToolError(f"unparsed .subckt line in {netlist}: {line!r}")
            ports = [w for w in words[2:] if "=" not in w]
            found.append((words[1], ports))
    if not found:
        raise ToolError(f"no .subckt line in {netlist}")
    if name is None:
        if len(found) != 1:
            raise ToolError(f"{len(found)} .subckt lines in {netlist}; name the one to use")
        return found[0]
    hits = [f for f in found if f[0].lower() == name.lower()]
    if len(hits) != 1:
        raise ToolError(f"{len(hits)} .subckt {name} in {netlist} (found {[f[0] for f in found]})")
    return hits[0]


def run(deck: str, rundir: Path, name: str = "deck", timeout: float | None = None) -> str:
    """Write and run one deck in its own folder with one thread; return the output text."""
    tools.need(NGSPICE)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    tools.spiceinit(rundir)
    (rundir / f"{name}.spice").write_text(deck)
    p = tools.run([NGSPICE, "-b", f"{name}.spice"], rundir, f"{name}.log", timeout=timeout)
    text = p.stdout + "\n" + p.stderr
    if p.returncode != 0:
        err = error_lines(text)
        raise ToolError(f"ngspice exited {p.returncode} in {rundir}"
                        + (f": {err[0]}" if err else f" (see {rundir / (name + '.log')})"))
    return text


def error_lines(text: str) -> list:
    return [l.strip() for l in text.splitlines() if re.match(r"\s*error\b", l, re.I)]


_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")


def values(text: str, names: Iterable[str]) -> dict:
    """Every asked-for `name = value` line (a .meas result or a .control `print`), as floats.

    Each name must appear exactly once with a finite number; a missing, failed, repeated or
    unparsed one raises ToolError naming it (ngspice exits 0 when a measure fails).
    """
    want = [n.lower() for n in names]
    seen: dict = {}
    for line in text.splitlines():
        m = _VALUE.match(line)
        if m and m.group(1).lower() in want:
            seen.setdefault(m.group(1).lower(), []).append(m.group(2))
    out, bad = {}, []
    for n in want:
        got = seen.get(n, [])
        if not got:
            failed = any(re.search(rf"\b{re.escape(n)}\b.*failed", l, re.I) for l in text.splitlines())
            bad.append(f"{n} {'failed' if failed else 'missing'}")
            continue
        if len(got) > 1:
            bad.append(f"{n} printed {len(got)} times")
            continue
        try:
            v = float(got[0])
        except ValueError:
            bad.append(f"{n} unparsed ({got[0]!r})")
            continue
        if not math.isfinite(v):
            bad.append(f"{n} not finite ({got[0]!r})")
            continue
        out[n] = v
    if bad:
        shown = ", ".join(bad[:6]) + (f" and {len(bad) - 6} more" if len(bad) > 6 else "")
        raise ToolError(f"ngspice results incomplete: {shown}")
    return out
