"""A tie cell on our bench: its DC levels under the stated load current, and its leakage.

One ngspice run per (cell, corner) on the R+C netlist: VPB = VPWR, VNB = VGND as everywhere; a
current source draws docs/spec.yaml beside.tie_load_current_ua out of HI (HI sources it) and
another pushes the same current into LO (LO sinks it); an .op gives V(HI) and V(LO). A second .op
with both sources at 0 gives the VPWR current with no load (the leakage, at gmin
liberty.leakage_gmin_s). The kit's conb_1 and our tie_1 run on the same deck.
"""
from __future__ import annotations

from pathlib import Path

from .. import spec as specmod
from ..char import bench as B
from ..tech import ToolError

MARK = "TIE"
OUTS = ("HI", "LO")


def load_ua() -> float:
    """The tie cells' stated load current (docs/spec.yaml tolerances.tie_load_current_a), uA."""
    return specmod.tol("tie_load_current_a") * 1e6


def deck(cell, cor: B.Corner, netlist: Path) -> str:
    miss = [p for p in OUTS if p not in cell.outputs]
    if miss or cell.inputs:
        raise ToolError(f"{cell.name}: a tie cell has outputs HI and LO and no input "
                        f"(outputs {cell.outputs}, inputs {cell.inputs})")
    i = load_ua()
    L = B.deck_head(f"{cell.name} DC levels at {i:g} uA, corner {cor.name}", cor, netlist, cell)
    L += [f"ihi {B.signal_node('HI')} 0 DC {B.fmt(i)}u",
          f"ilo {B.SUPPLY_NODE} {B.signal_node('LO')} DC {B.fmt(i)}u",
          ".control", f"option gmin={B.fmt(B.lib_conventions()['gmin'])}"]
    for k, amps in enumerate((f"{B.fmt(i)}u", "0")):
        L += [f"alter ihi dc = {amps}", f"alter ilo dc = {amps}", "op",
              f"let vhi = v({B.signal_node('HI')})", f"let vlo = v({B.signal_node('LO')})",
              f"let ivpwr = v{B.SUPPLY_NODE}#branch",
              f"echo \"{MARK} {k}\"", "print vhi", "print vlo", "print ivpwr", "destroy all"]
    L += ["echo \"END\"", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def values(text: str, cell, cor: B.Corner) -> dict:
    """{'hi_v', 'lo_v', 'hi_drop_mv', 'lo_rise_mv', 'load_ua', 'leakage_nw'}; a missing value is an error."""
    pts = B.parse_points(text, ("vhi", "vlo", "ivpwr"), marker=MARK)
    if ("0",) not in pts or ("1",) not in pts:
        raise ToolError(f"{cell.name} {cor.name}: no DC level result (loaded and unloaded)")
    ld, un = pts[("0",)], pts[("1",)]
    for name, v in (("HI", ld["vhi"]), ("LO", ld["vlo"])):
        if not -0.1 * cor.vdd <= v <= 1.1 * cor.vdd:
            raise ToolError(f"{cell.name} {cor.name}: {name} at {v:.4g} V lies outside the supply range")
    return {"hi_v": ld["vhi"], "lo_v": ld["vlo"], "hi_drop_mv": (cor.vdd - ld["vhi"]) * 1e3,
            "lo_rise_mv": ld["vlo"] * 1e3, "load_ua": load_ua(),
            "leakage_nw": -un["ivpwr"] * cor.vdd * 1e9}
