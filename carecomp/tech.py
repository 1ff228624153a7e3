"""The process in one module: the rule table, the kit's paths and layer numbers."""
from __future__ import annotations

import os
from functools import lru_cache
from pathlib import Path

import yaml

TEMPLATE_FILE = Path(__file__).with_name("template.yaml")


class ToolError(RuntimeError):
    """A check could not run (missing tool, file, kit, unparsed output): never a pass."""


@lru_cache(maxsize=None)
def template() -> dict:
    with open(TEMPLATE_FILE) as f:
        return yaml.safe_load(f)


def layer(name: str) -> tuple[int, int]:
    l, d = template()["layers"][name]
    return int(l), int(d)


def library() -> str:
    return template()["library"]


def cell_name(folder: str) -> str:
    """carecomp_sc__inv_2 for the folder inv_2."""
    return f"{library()}__{folder}"


def folder_of(cell: str) -> str:
    prefix = library() + "__"
    if not cell.startswith(prefix):
        raise ValueError(f"{cell} is not a {library()} cell")
    return cell[len(prefix):]


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    return Path(root)


def pdk() -> str:
    return os.environ.get("PDK", "sky130A")


def pdk_dir() -> Path:
    """$PDK_ROOT/$PDK; a kit that is not there (e.g. the made-up name nokit) is a ToolError."""
    d = pdk_root() / pdk()
    if not (d / "libs.tech").is_dir():
        raise ToolError(f"process kit {pdk()!r} not found under {pdk_root()}")
    return d


def kit_file(rel: str) -> Path:
    """A file of the kit, read at run time (never copied into the repository)."""
    p = pdk_dir() / rel
    if not p.exists():
        raise ToolError(f"kit file missing: {p}")
    return p


def magicrc() -> Path:
    return kit_file(f"libs.tech/magic/{pdk()}.magicrc")


def netgen_setup() -> Path:
    return kit_file(f"libs.tech/netgen/{pdk()}_setup.tcl")


def klayout_deck() -> Path:
    return kit_file(f"libs.tech/klayout/drc/{pdk()}_mr.drc")


def spice_models() -> Path:
    return kit_file("libs.tech/combined/sky130.lib.spice")


def expand(s: str) -> str:
    """Expand $PDK_ROOT etc. in a specification value; fail if a variable is unset."""
    out = os.path.expandvars(s)
    if "$" in out:
        raise ToolError(f"unset variable in {s!r}")
    return out


def env() -> dict:
    """CC_* variables that hand the rule table to Tcl scripts."""
    t = template()
    return {
        "CC_LIBRARY": t["library"],
        "CC_SITE": t["site"]["name"],
        "CC_SITE_W": str(t["site"]["width"]),
        "CC_ROW_H": str(t["row_height"]),
        "CC_RAIL_W": str(t["rails"]["width"]),
        "CC_MET1_PITCH": str(t["met1_pitch"]),
        "CC_TEMPLATE": str(TEMPLATE_FILE),
    }
