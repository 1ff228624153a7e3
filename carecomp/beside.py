"""Beside the kit: area, delay, energy, input capacitance and leakage of each logic cell next to
the kit's cell of the same function and drive (sky130_fd_sc_hd from $PDK_ROOT and sky130_fd_sc_hs
from $FLOW_HOME/platforms/sky130hs), all read from Liberty at tt, 25 C, 1.80 V, at the bench point
of docs/spec.yaml (0.12 ns input transition, 0.058 pF load).

Our figures are read at an index point of our own tables; the kit's tables do not hold that point,
so theirs are interpolated bilinearly inside their indices (a point outside them is an error, never
an extrapolation). The kit's figures come from the kit's own characterisation, not from our bench.

    python -m carecomp.beside --build build      # writes BUILD/beside_kit.md
"""
from __future__ import annotations

import argparse
import bisect
import os
import sys
from pathlib import Path

from . import ROOT, provenance
from .cells import logic_cells
from .char import libfile as LF
from .spec import spec
from .tech import ToolError, kit_file, library

UNITS = ("time_unit", "voltage_unit", "leakage_power_unit")
FIGURES = ("area_um2", "cell_rise_ns", "cell_fall_ns", "rise_transition_ns", "fall_transition_ns",
           "rise_energy_pj", "fall_energy_pj", "input_cap_pf", "leakage_nw")


def kit_libs() -> dict:
    """The kit Liberty files at tt 25 C 1.80 V, read at run time."""
    hs = Path(os.environ.get("FLOW_HOME", "")) / "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"
    if not hs.is_file():
        raise ToolError(f"kit Liberty missing: {hs}")
    return {"sky130_fd_sc_hd": kit_file("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
            "sky130_fd_sc_hs": hs}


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


def figures(lib: LF.Group, cell: str, out_pin: str, in_pin: str, slew: float, load: float) -> dict:
    """The figures of one arc of one cell of a parsed Liberty file."""
    cells = LF.cells_of(lib)
    if cell not in cells:
        raise LF.LibertyError(f"no cell {cell}")
    c = cells[cell]
    out = LF.pin_of(c, out_pin)
    tim = LF.timing_of(out, in_pin)
    pwr = LF.power_of(out, in_pin)
    f = {"area_um2": float(c.attr("area"))}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        f[f"{kind}_ns"] = bilinear(LF.table(tim, kind), slew, load)
    f["rise_energy_pj"] = bilinear(LF.table(pwr, "rise_power"), slew, load)
    f["fall_energy_pj"] = bilinear(LF.table(pwr, "fall_power"), slew, load)
    f["input_cap_pf"] = float(LF.pin_of(c, in_pin).attr("capacitance"))
    f["leakage_nw"] = float(c.attr("cell_leakage_power"))
    return f


def units(lib: LF.Group) -> dict:
    return {u: str(lib.attr(u)).replace(" ", "").lower() for u in UNITS}


def compare(build: Path) -> str:
    b = spec()["bench"]
    slew, load = float(b["input_slew_ns"]), float(b["load_pf"])
    ours_path = ROOT / "lib" / f"{library()}__tt_025C_1v80.lib"
    libs = {library(): LF.parse(ours_path.read_text())}
    for name, path in kit_libs().items():
        libs[name] = LF.parse(Path(path).read_text())
    u0 = units(libs[library()])
    for name, lib in libs.items():
        if units(lib) != u0:
            raise ToolError(f"{name}: units {units(lib)} differ from ours {u0}: figures not comparable")
    rows = []
    for cell in logic_cells():
        out_pin, in_pin = cell.outputs[0], cell.inputs[0]
        for name, lib in libs.items():
            f = figures(lib, f"{name}__{cell.folder}", out_pin, in_pin, slew, load)
            rows.append((cell.folder, name, f))
    head = ["cell", "library"] + list(FIGURES)
    lines = ["# carecomp beside the kit", "", provenance("python -m carecomp.beside"), "",
             f"Read from Liberty at tt, 25 C, 1.80 V; the first input to the first output at "
             f"{slew} ns input transition and {load} pF load (the bench point). Energies are "
             f"internal_power (pJ per transition); leakage is cell_leakage_power. The kit's figures "
             f"are the kit's own characterisation, interpolated inside its table indices.", "",
             "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for folder, name, f in rows:
        lines.append(f"| {folder} | {name} | " + " | ".join(f"{f[k]:.4g}" for k in FIGURES) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m carecomp.beside")
    ap.add_argument("--build", default=str(ROOT / "build"))
    a = ap.parse_args(argv)
    try:
        text = compare(Path(a.build))
    except (ToolError, LF.LibertyError, OSError) as e:
        print(f"beside: FAIL: {e}", file=sys.stderr)
        return 1
    out = Path(a.build) / "beside_kit.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    print(f"beside: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
