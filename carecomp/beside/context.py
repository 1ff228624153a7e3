"""Context for the beside-the-kit report: the kit's own Liberty figures (sky130_fd_sc_hd from
$PDK_ROOT, sky130_fd_sc_hs from $FLOW_HOME/platforms/sky130hs) at the bench point of
docs/spec.yaml. These are the kit's own characterisation, printed beside the comparison on our
bench, never as the comparison.

The kit's tables do not hold the bench point, so the figures are interpolated bilinearly inside
their indices (a point outside them is an error, never an extrapolation).
"""
from __future__ import annotations

import bisect
import os
from pathlib import Path

from ..char import libfile as LF
from ..spec import spec
from ..tech import ToolError, pdk_dir
from .kit import KIT_LIB, liberty_cell

UNITS = ("time_unit", "voltage_unit", "leakage_power_unit")

def interp1(idx: list, x: float) -> tuple:
    """(k, t): x lies between idx[k] and idx[k+1] at fraction t; outside the indices is an error."""
    if not idx or x < idx[0] - 1e-12 or x > idx[-1] + 1e-12:
        raise LF.LibertyError(f"{x} lies outside the table indices {idx}: no extrapolation")
    if len(idx) == 1:
        return 0, 0.0
    k = min(max(bisect.bisect_right(idx, x) - 1, 0), len(idx) - 2)
    return k, (x - idx[k]) / (idx[k + 1] - idx[k])


def bilinear(t: LF.Table, x1: float, x2: float) -> float:
    i, u = interp1(t.index_1, x1)
    j, v = interp1(t.index_2, x2)
    at = lambda a, b: t.values[min(a, len(t.index_1) - 1)][min(b, len(t.index_2) - 1)]
    return ((1 - u) * (1 - v) * at(i, j) + u * (1 - v) * at(i + 1, j)
            + (1 - u) * v * at(i, j + 1) + u * v * at(i + 1, j + 1))


def groups_of(pin: LF.Group, kind: str, related: str) -> list:
    """Every `kind` group (timing, internal_power) of the pin with that related_pin: the kit writes
    one per side-input state (`when`) for its non-unate cells."""
    out = [g for g in pin.sub(kind) if str(g.attr("related_pin")).strip('"') == related]
    if not out:
        raise LF.LibertyError(f"pin {pin.args[0]}: no {kind} group with related_pin {related}")
    return out


def figures(lib: LF.Group, cell: str, out_pin: str, in_pin: str, slew: float, load: float) -> dict:
    """The figures of one arc of one cell of a parsed Liberty file; where the kit writes one group
    per side-input state, the greatest over them (as our bench takes the worst side state)."""
    cells = LF.cells_of(lib)
    if cell not in cells:
        raise LF.LibertyError(f"no cell {cell}")
    c = cells[cell]
    out = LF.pin_of(c, out_pin)
    tims = groups_of(out, "timing", in_pin)
    pwrs = groups_of(out, "internal_power", in_pin)
    f = {"area_um2": float(c.attr("area"))}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        vals = [bilinear(LF.table(t, kind), slew, load) for t in tims if t.sub(kind)]
        if not vals:
            raise LF.LibertyError(f"{cell} {in_pin} -> {out_pin}: no {kind} table")
        f[f"{kind}_ns"] = max(vals)
    for kind, key in (("rise_power", "rise_energy_pj"), ("fall_power", "fall_energy_pj")):
        vals = [bilinear(LF.table(t, kind), slew, load) for t in pwrs if t.sub(kind)]
        if not vals:
            raise LF.LibertyError(f"{cell} {in_pin} -> {out_pin}: no {kind} table")
        f[key] = max(vals)
    f["input_cap_pf"] = float(LF.pin_of(c, in_pin).attr("capacitance"))
    f["leakage_nw"] = float(c.attr("cell_leakage_power"))
    return f


def units(lib: LF.Group) -> dict:
    return {u: str(lib.attr(u)).replace(" ", "").lower() for u in UNITS}


def hs_lib(suffix: str) -> Path:
    return Path(os.environ.get("FLOW_HOME", "")) / f"platforms/sky130hs/lib/sky130_fd_sc_hs__{suffix}.lib"


def context(corner_suffix: str, kit_cell: str, in_pin: str, out_pin: str, ours_units: dict) -> dict:
    """{library: figures or a reason string}: the kit Liberty figures of `kit_cell` (and of its
    sky130_fd_sc_hs namesake) at the bench point, for the corner of that Liberty suffix. A
    library with no file at that corner, or no such cell, gets the reason instead; a file whose
    units differ from ours is an error."""
    b = spec()["bench"]
    slew, load = float(b["input_slew_ns"]), float(b["load_pf"])
    hd = pdk_dir() / f"libs.ref/{KIT_LIB}/lib/{KIT_LIB}__{corner_suffix}.lib"
    hs_name = kit_cell.replace(f"{KIT_LIB}__", "sky130_fd_sc_hs__")
    out = {}
    for lib, path, cell in ((KIT_LIB, hd, kit_cell), ("sky130_fd_sc_hs", hs_lib(corner_suffix), hs_name)):
        if not path.is_file():
            out[lib] = f"no {lib} Liberty at {corner_suffix}"
            continue
        try:
            g = liberty_cell(path.read_text(), cell)
        except LF.LibertyError:
            out[lib] = f"no {cell} in {path.name}"
            continue
        if units(g) != ours_units:
            raise ToolError(f"{path.name}: units {units(g)} differ from ours {ours_units}: figures not comparable")
        out[lib] = figures(g, cell, out_pin, in_pin, slew, load)
    return out


