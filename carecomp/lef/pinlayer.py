"""(d) pin layer: every signal pin of a cell LEF has PORT geometry on the rule table's pin_layer
(carecomp/template.yaml, `pin_layer`; docs/specification.md, template table "signal pins") and on
no other layer.

The router reaches a signal pin on that layer only; a pin whose PORT is written on another layer
(Magic's `lef write -toplayer` writes the topmost layer of a pin net, so a net joined through met1
gets a met1 PORT) or that has no shape on the pin layer fails. Power and ground pins (the rails on
met1, the body pins on the wells) are not signal pins and are not checked here. A pin of cell.yaml
missing from the LEF is reported by the attribute check (c), not twice here.
"""
from __future__ import annotations

from pathlib import Path

from ..cells import Cell
from ..tech import ToolError, template
from . import diff


def pin_layer() -> str:
    """The rule table's layer of signal pins; a rule table without one is a ToolError."""
    v = template().get("pin_layer")
    if not isinstance(v, str) or not v.strip():
        raise ToolError("the rule table (carecomp/template.yaml) has no pin_layer")
    return v.strip()


def reasons(m: diff.Macro, cell: Cell, layer: str | None = None) -> list:
    """Why the macro's signal pins are not on the pin layer alone (empty: they are)."""
    layer = layer or pin_layer()
    out = []
    for p in cell.pins:
        lp = m.pins.get(p.name)
        if not p.is_signal or lp is None:
            continue
        on = [n for n, polys in lp.layers.items() if polys]
        others = sorted(n for n in on if n != layer)
        if others:
            out.append(f"PIN {p.name} has PORT shapes on {', '.join(others)}: signal pins are on "
                       f"{layer} only (rule table pin_layer)")
        if layer not in on:
            out.append(f"PIN {p.name} has no PORT shape on {layer} (rule table pin_layer)")
    return out


def check_file(path: Path, cell: Cell, layer: str | None = None) -> list:
    """reasons() for the cell's macro in a LEF file; a missing or unreadable LEF is a ToolError."""
    return reasons(diff.read_macro(Path(path), cell.name), cell, layer)
