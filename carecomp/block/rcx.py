"""OpenRCX parasitics of the routed block, one SPEF per corner with that corner's rule file
(docs/spec.yaml corners.<corner>.rc_rules). What ran is recorded in BUILD/block/rcx/corners.json
({corner: {rules, spef, nets}}), which the specification test reads back.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from .. import spec, tech, tools
from ..tech import ToolError

TCL = Path(__file__).with_name("rcx.tcl")
RECORD = "corners.json"


def rules(corner: str) -> Path:
    """The corner's OpenRCX rule file from the specification ($PDK_ROOT expanded); must exist."""
    c = spec.corners().get(corner)
    if c is None or "rc_rules" not in c:
        raise ToolError(f"docs/spec.yaml has no rc_rules for corner {corner!r}")
    p = Path(tech.expand(c["rc_rules"]))
    if not p.is_file():
        raise ToolError(f"OpenRCX rule file of corner {corner} missing: {p}")
    return p


def spef_nets(path: Path) -> int:
    """Number of *D_NET entries of a SPEF; a SPEF without a header is a ToolError."""
    text = Path(path).read_text(errors="replace")
    if not text.startswith("*SPEF"):
        raise ToolError(f"{path} is not a SPEF file")
    return len(re.findall(r"^\*D_NET\s", text, re.M))


def extract(rundir: Path, corner: str, odb: Path, top: str) -> dict:
    """Run rcx.tcl for one corner; return {rules, spef, nets}."""
    tools.need("openroad")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    rule_file = rules(corner)
    spef = rundir / f"{top}.{corner}.spef"
    if spef.exists():
        spef.unlink()
    env = {"CC_ODB": str(Path(odb).resolve()), "CC_RC_RULES": str(rule_file), "CC_CORNER": corner,
           "CC_SPEF": str(spef)}
    p = tools.run(["openroad", "-no_init", "-exit", str(TCL)], rundir, "rcx.log", env=env)
    text = (rundir / "rcx.log").read_text(errors="replace")
    if p.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise ToolError(f"OpenRCX {corner} failed (exit {p.returncode}; see {rundir / 'rcx.log'})")
    used = re.search(r"^CCRESULT rules (\S+)", text, re.M)
    if not used or Path(used.group(1)) != rule_file:
        raise ToolError(f"OpenRCX {corner}: the log does not show the rule file {rule_file}")
    if not spef.is_file() or spef.stat().st_size == 0:
        raise ToolError(f"OpenRCX {corner} wrote no SPEF")
    nets = spef_nets(spef)
    if nets == 0:
        raise ToolError(f"OpenRCX {corner}: SPEF {spef} has no nets")
    return {"rules": str(rule_file), "spef": str(spef), "nets": nets}


def record(path: Path, corners: dict) -> Path:
    Path(path).write_text(json.dumps(corners, indent=1, sort_keys=True) + "\n")
    return Path(path)


def read_record(path: Path) -> dict:
    return json.loads(Path(path).read_text())
