"""The specification's targets for a cell beside its kit counterpart (docs/spec.yaml
beside.targets; fa_1 beside sky130_fd_sc_hd__fa_1): each a greatest ratio ours / the kit cell's of
one figure on the same bench, judged at each corner (area: once). A target missed is reported as
UNMET in the report; the report step does not fail on it (docs/specification.md, Beside the kit).
"""
from __future__ import annotations

import math

from ..spec import spec
from ..tech import ToolError

# target key in docs/spec.yaml -> (label, figure key of whole_cell figures, per corner)
TARGETS = {
    "worst_delay_ratio_max": ("worst delay over every arc and edge", "worst_delay_ns", True),
    "energy_per_op_ratio_max": ("energy per operation from VPWR", "vpwr_pj", True),
    "energy_with_inputs_ratio_max": ("energy per operation, VPWR + inputs", "total_pj", True),
    "area_ratio_max": ("area", "area_um2", False),
}


def targets() -> dict:
    """{our folder: {'beside': kit cell, key: ratio}} of docs/spec.yaml beside.targets."""
    t = (spec().get("beside") or {}).get("targets") or {}
    for folder, row in t.items():
        unknown = [k for k in row if k != "beside" and k not in TARGETS]
        if unknown or "beside" not in row:
            raise ToolError(f"docs/spec.yaml beside.targets.{folder}: unknown keys {unknown} or no 'beside'")
        for k in TARGETS:
            if k in row and not (isinstance(row[k], (int, float)) and row[k] > 0):
                raise ToolError(f"docs/spec.yaml beside.targets.{folder}.{k} is not a positive number: {row[k]!r}")
    return t


def met(ours: float, kit: float, ratio_max: float) -> bool:
    """ours <= ratio_max x kit; a figure that is not a finite positive number is an error."""
    for what, v in (("ours", ours), ("kit", kit)):
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise ToolError(f"target figure ({what}) {v!r} is not a finite positive number")
    return ours <= ratio_max * kit


def judge(folder: str, kit: str, whole: dict, area: tuple) -> list:
    """Rows (target, corner, ours, kit, ratio, limit, met) for our cell `folder` beside `kit`.
    whole: {corner: (our whole-cell figures, the kit's)}; area: (ours, the kit's) um2."""
    t = targets().get(folder)
    if not t or t["beside"] != kit:
        return []
    rows = []
    for key, (label, fig, per_corner) in TARGETS.items():
        if key not in t:
            continue
        lim = float(t[key])
        pts = [(c, o[fig], k[fig]) for c, (o, k) in whole.items()] if per_corner else [("all", *area)]
        if not pts:
            raise ToolError(f"{folder} beside {kit}: no figures to judge {label} on")
        for cor, a, b in pts:
            rows.append({"target": label, "corner": cor, "ours": a, "kit": b, "ratio": a / b if b else math.inf,
                         "limit": lim, "met": met(a, b, lim)})
    return rows


def render(rows: list, ours: str, kit: str) -> list:
    if not rows:
        return []
    L = [f"### {ours} beside {kit}", "",
         "| target | corner | ours | hd | ours / hd | limit (ours / hd at most) | verdict |",
         "|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['target']} | {r['corner']} | {r['ours']:.4g} | {r['kit']:.4g} | {r['ratio']:.3f} | "
                 f"{r['limit']:g} | {'met' if r['met'] else 'UNMET'} |")
    L.append("")
    for r in rows:
        if not r["met"]:
            L.append(f"- UNMET: {ours} {r['target']} at {r['corner']}: {r['ours']:.4g} against {kit}'s "
                     f"{r['kit']:.4g} ({r['ratio']:.3f} x; the target is at most {r['limit']:g} x).")
    return L + [""]
