"""Our cells that take an input's complement from outside (cell.yaml `complement: {SN: S}`:
mux2tg_1 assumes SN = !S) stand beside a kit cell that makes the complement itself (mux2_1 has
its own select inverter). Such a cell goes on the bench as two variants, each a wrapper .subckt
around its extracted netlist with the complement pin driven inside, and the pins of the kit cell:

- `__ideal`: SN = VPWR - S by an ideal B-source (SN switches the other way on S's own ramp; its
  charge is counted as input energy through a 0 V meter, carecomp.beside.operation);
- `__inv_2`: SN from our inv_2 (its extracted netlist of the same mode), whose supply is VPWR
  and whose area adds to the cell's: the same job as the kit cell's, inverter included.

Wrapper netlists are written to BUILD/beside/wrap/<variant>/ and include the extracted netlists by
their path; nothing of them is copied.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ..cells import Cell
from ..char import bench as B
from ..lvs.extract import figure_netlist
from ..tech import ToolError

DRIVERS = ("ideal", "inv_2")


def complement_of(cell: Cell) -> dict:
    """{pin: the input it complements} from cell.yaml; both must be inputs of the cell."""
    y = cell.path / "cell.yaml" if cell.path else None
    if y is None or not y.is_file():
        return {}
    comp = (yaml.safe_load(y.read_text()) or {}).get("complement") or {}
    if not isinstance(comp, dict):
        raise ToolError(f"{cell.name}: cell.yaml complement is not a map: {comp!r}")
    bad = [f"{k}: {v}" for k, v in comp.items() if k not in cell.inputs or v not in cell.inputs or k == v]
    if bad:
        raise ToolError(f"{cell.name}: cell.yaml complement names no pair of distinct inputs: {bad}")
    return dict(comp)


def substituted(expr: str, comp: dict) -> str:
    """The function with each complement pin replaced by the negation of its source."""
    for pin, src in comp.items():
        expr = re.sub(rf"\b{re.escape(pin)}\b", f"(!{src})", expr)
    return expr


@dataclass
class Variant(Cell):
    """Our cell with its complement inputs driven inside a wrapper (a Cell-like object for the bench)."""
    vname: str = ""
    base: Cell = None
    driver: str = ""
    note: str = ""
    nets: dict = field(default_factory=dict)       # {mode: wrapper netlist}
    meters: dict = field(default_factory=dict)     # {pin: ngspice current into the pin}
    area_cells: list = field(default_factory=list)  # our cells whose LEF areas sum to the variant's

    @property
    def name(self) -> str:
        return self.vname


def wrapper(cell: Cell, comp: dict, driver: str, vname: str, nets: dict, mode: str, out: Path) -> Path:
    """Write the wrapper .subckt `vname` of one extraction mode; return its path."""
    ours = nets["ours"]
    ports = [p for p in cell.pin_names if p not in comp]
    node = {p: (f"n_{p.lower()}" if p in comp else p) for p in cell.pin_names}
    L = [f"* {vname}: {cell.name} with {', '.join(comp)} driven inside ({driver}); {mode} netlists",
         f".include {Path(ours).resolve()}"]
    if driver == "inv_2":
        L.append(f".include {Path(nets['inv']).resolve()}")
    L.append(f".subckt {vname} {' '.join(ports)}")
    L.append(f"xm {' '.join(node[p] for p in B.subckt_pins(ours, cell.name))} {cell.name}")
    for k, (pin, src) in enumerate(comp.items()):
        if driver == "ideal":
            L += [f"bc{k} n_{pin.lower()}_s VGND V = V(VPWR, VGND) - V({src}, VGND)",
                  f"vm_{pin.lower()} n_{pin.lower()}_s n_{pin.lower()} 0"]
        elif driver == "inv_2":
            inv = nets["inv_name"]
            m = {"A": src, "Y": f"n_{pin.lower()}", "VPWR": "VPWR", "VPB": "VPB", "VGND": "VGND", "VNB": "VNB"}
            pins = B.subckt_pins(nets["inv"], inv)
            if sorted(pins) != sorted(m):
                raise ToolError(f"{inv}: ports {pins} are not an inverter's {sorted(m)}")
            L.append(f"xi{k} {' '.join(m[p] for p in pins)} {inv}")
        else:
            raise ToolError(f"no complement driver {driver!r} (have {DRIVERS})")
    L += [".ends", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    return out


def variants(build: Path, cell: Cell, inv: Cell, modes: list) -> list:
    """The variants of a cell with a complement map (none without one)."""
    comp = complement_of(cell)
    if not comp:
        return []
    out = []
    for driver in DRIVERS:
        vname = f"{cell.name}__{driver}"
        d = Path(build) / "beside" / "wrap" / vname
        nets = {}
        for mode in modes:
            src = {"ours": Path(build) / "cells" / cell.folder / "ext" / f"{cell.name}.{mode}.spice",
                   "inv": Path(build) / "cells" / inv.folder / "ext" / f"{inv.name}.{mode}.spice",
                   "inv_name": inv.name}
            for k in ("ours",) + (("inv",) if driver == "inv_2" else ()):
                if not src[k].is_file():
                    raise ToolError(f"extracted netlist missing: {src[k]} (run the extract step)")
            nets[mode] = wrapper(cell, comp, driver, vname, src, mode, d / f"{vname}.{mode}.spice")
        func = {o: substituted(e, comp) for o, e in cell.function.items()}
        pins = [p for p in cell.pins if p.name not in comp]
        what = ", ".join(f"{p} = !{s}" for p, s in comp.items())
        note = (f"{what} from an ideal source (VPWR - {', '.join(comp.values())}, on the same ramp); "
                f"its charge counted as input energy" if driver == "ideal" else
                f"{what} from {inv.name} (R+C and C-only extractions as the cell's), its area added")
        meters = {p: f"i(v.xdut.vm_{p.lower()})" for p in comp} if driver == "ideal" else {}
        out.append(Variant(folder=cell.folder, kind=cell.kind, pins=pins, function=func, path=cell.path,
                           vname=vname, base=cell, driver=driver, note=note, nets=nets, meters=meters,
                           area_cells=[cell] + ([inv] if driver == "inv_2" else [])))
    return out


def netlists(build: Path, cell, modes: list) -> dict:
    """{mode: netlist} of a bench object: a variant's wrappers, or our cell's extractions."""
    if isinstance(cell, Variant):
        return dict(cell.nets)
    kinds = {"rc": "delay", "pex": "capacitance"}
    return {m: figure_netlist(build, cell, kinds[m])[0] for m in modes}
