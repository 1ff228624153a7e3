"""The kit's counterparts of our logic cells: which kit cell stands beside which of ours, the kit
cell as a Cell-like object for our bench, and its extraction from the kit's GDS with our script.

Everything of the kit is read from $PDK_ROOT at run time: the GDS, the LEF (SIZE and pins), the
kit's SPICE netlist (the devices the extraction must find) and the Liberty (the cell's function).
The only copy made is a one-cell GDS written into the build folder (BUILD/beside/kit/<cell>/),
so that Magic does not read the whole library once per extraction.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..cells import Cell, Pin
from ..char import libfile as LF
from ..lvs import extract as X
from ..tech import ToolError, kit_file

KIT_LIB = "sky130_fd_sc_hd"
KIT_GDS = f"libs.ref/{KIT_LIB}/gds/{KIT_LIB}.gds"
KIT_LEF = f"libs.ref/{KIT_LIB}/lef/{KIT_LIB}.lef"
KIT_SPICE = f"libs.ref/{KIT_LIB}/spice/{KIT_LIB}.spice"
KIT_LIBERTY_TT = f"libs.ref/{KIT_LIB}/lib/{KIT_LIB}__tt_025C_1v80.lib"
POWER = ("VGND", "VNB", "VPB", "VPWR")

# One row per pairing: (our cell folder, the kit cell beside it, {our signal pin: kit pin}).
# A cell of ours may stand beside several kit cells, each for the pins it maps (xnx2_1 beside
# xor2_1 for one output and xnor2_1 for the other); power pins keep their names.
COUNTERPARTS = (
    ("inv_2", f"{KIT_LIB}__inv_2", {"A": "A", "Y": "Y"}),
    ("buf_4", f"{KIT_LIB}__buf_4", {"A": "A", "X": "X"}),
    ("xnx2_1", f"{KIT_LIB}__xor2_1", {"A": "A", "B": "B", "X": "X"}),
    ("xnx2_1", f"{KIT_LIB}__xnor2_1", {"A": "A", "B": "B", "XN": "Y"}),
    # mux2_1 makes its own !S; ours takes SN (cell.yaml complement), so it stands beside mux2_1 as
    # the variants of carecomp.beside.variants (SN an ideal complement of S, or from our inv_2)
    ("mux2tg_1", f"{KIT_LIB}__mux2_1", {"A0": "A0", "A1": "A1", "S": "S", "X": "X"}),
    ("fa_1", f"{KIT_LIB}__fa_1", {"A": "A", "B": "B", "CIN": "CIN", "COUT": "COUT", "SUM": "SUM"}),
    ("tie_1", f"{KIT_LIB}__conb_1", {"HI": "HI", "LO": "LO"}),
)


def counterparts(folder: str) -> list:
    """[(kit cell, pin map)] of our cell `folder` (empty: no counterpart named yet)."""
    return [(k, m) for f, k, m in COUNTERPARTS if f == folder]


@dataclass
class KitCell(Cell):
    """A kit cell in the shape our bench reads: its own name, its pins (the kit's order) and its
    function (from the kit's Liberty)."""
    kit_name: str = ""

    @property
    def name(self) -> str:
        return self.kit_name


# ------------------------------------------------------------------------------------ kit files

def lef_macro(lef_text: str, name: str) -> str:
    m = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", lef_text, re.M | re.S)
    if not m:
        raise ToolError(f"no MACRO {name} in the LEF")
    return m.group(1)


def lef_size(lef_text: str, name: str) -> tuple:
    """(width, height) um of the macro's SIZE."""
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef_macro(lef_text, name), re.M)
    if not m:
        raise ToolError(f"MACRO {name} has no SIZE")
    return float(m.group(1)), float(m.group(2))


def lef_pins(lef_text: str, name: str) -> dict:
    """{pin: (direction, use)} of the macro, lower case."""
    out = {}
    for m in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", lef_macro(lef_text, name), re.M | re.S):
        d = re.search(r"DIRECTION\s+(\w+)", m.group(2))
        u = re.search(r"USE\s+(\w+)", m.group(2))
        if not d or not u:
            raise ToolError(f"MACRO {name} pin {m.group(1)} has no DIRECTION or USE")
        out[m.group(1)] = (d.group(1).lower(), u.group(1).lower())
    if not out:
        raise ToolError(f"MACRO {name} has no PIN")
    return out


def liberty_cell(text: str, name: str) -> LF.Group:
    """The library header and one cell group of a Liberty text, parsed (a whole kit Liberty takes
    seconds to parse; its cell groups are independent)."""
    head_end = re.search(r"^\s*cell\s*\(", text, re.M)
    m = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text, re.M)
    if not head_end or not m:
        raise LF.LibertyError(f"no cell {name} in the Liberty text")
    depth, i = 1, m.end()
    while depth and i < len(text):
        c = text[i]
        depth += (c == "{") - (c == "}")
        i += 1
    if depth:
        raise LF.LibertyError(f"cell {name}: unbalanced braces (truncated?)")
    return LF.parse(text[:head_end.start()] + text[m.start():i] + "\n}\n")


def kit_cell(name: str) -> KitCell:
    """The kit cell `name`: pins in the order of the kit's .subckt line, direction and use from
    the kit LEF, the function of each output from the kit's tt Liberty."""
    subs = X.read_spice(kit_file(KIT_SPICE))
    sub = X.find_subckt(subs, name)
    if sub is None:
        raise ToolError(f"no .subckt {name} in the kit's {KIT_SPICE}")
    pins = lef_pins(kit_file(KIT_LEF).read_text(), name)
    if sorted(pins) != sorted(sub.ports):
        raise ToolError(f"{name}: LEF pins {sorted(pins)} differ from the kit .subckt ports {sub.ports}")
    lib = liberty_cell(kit_file(KIT_LIBERTY_TT).read_text(), name)
    cell = LF.cells_of(lib)[name]
    plist = [Pin(p, *pins[p]) for p in sub.ports]
    func = {p.name: str(LF.pin_of(cell, p.name).attr("function")).strip('"')
            for p in plist if p.is_signal and p.direction == "output"}
    kind = "logic" if any(p.direction == "input" and p.is_signal for p in plist) else "tie"
    return KitCell(folder=name, kind=kind, pins=plist, function=func, kit_name=name)


def check_map(ours: Cell, kit: KitCell, pin_map: dict) -> None:
    """The map names pins of both cells, and the kit cell's function equals ours on every input
    vector (through the map): a wrong map or a cell of another function is an error."""
    bad = [p for p in pin_map if p not in ours.pin_names] + \
          [p for p in pin_map.values() if p not in kit.pin_names]
    if bad:
        raise ToolError(f"{ours.name} beside {kit.name}: pin map {pin_map} names unknown pins {bad}")
    ins = [p for p in ours.inputs if p in pin_map]
    if sorted(pin_map[p] for p in ins) != sorted(kit.inputs):
        raise ToolError(f"{ours.name} beside {kit.name}: the map covers inputs {ins}, the kit cell has {kit.inputs}")
    if not ours.inputs or not kit.inputs:
        if ours.inputs or kit.inputs or ours.kind != kit.kind:
            raise ToolError(f"{ours.name} beside {kit.name}: a {ours.kind} cell beside a {kit.kind} cell")
    if ours.kind == "tie" and not ours.function:           # no function stated: HI is 1, LO is 0
        if pin_map != {"HI": "HI", "LO": "LO"} or kit.evaluate({}) != {"HI": 1, "LO": 0}:
            raise ToolError(f"{ours.name} beside {kit.name}: a tie maps HI to HI and LO to LO of a kit "
                            f"cell whose HI is 1 and LO is 0 (map {pin_map}, kit {kit.function})")
        return
    for v in ours.vectors():
        mine = ours.evaluate(v)
        missing = [o for o in ours.outputs if o in pin_map and o not in mine]
        if missing:
            raise ToolError(f"{ours.name}: no function for {missing} in its cell.yaml")
        theirs = kit.evaluate({pin_map[p]: b for p, b in v.items() if p in pin_map})
        for o in ours.outputs:
            if o in pin_map and mine[o] != theirs[pin_map[o]]:
                raise ToolError(f"{ours.name} beside {kit.name}: {o} = {mine[o]} but {pin_map[o]} = "
                                f"{theirs[pin_map[o]]} at {v}: not the same function")


# ------------------------------------------------------------------------------------ extraction

def cell_gds(name: str, out: Path) -> Path:
    """A GDS of the kit cell `name` alone (its hierarchy kept), written to `out`."""
    import klayout.db as kdb
    src = kit_file(KIT_GDS)
    ly = kdb.Layout()
    ly.read(str(src))
    c = ly.cell(name)
    if c is None:
        raise ToolError(f"no cell {name} in the kit GDS {src}")
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(c.cell_index())
    ly.write(str(out), opt)
    return out


def kit_dir(build: Path, name: str) -> Path:
    return Path(build) / "beside" / "kit" / name


def extract_kit(build: Path, kit: KitCell, modes=("rc", "pex")) -> dict:
    """{mode: netlist} of the kit cell, extracted by carecomp.lvs.extract.extract (our Tcl script,
    our modes) from its one-cell GDS; each netlist is checked (check_devices)."""
    d = kit_dir(build, kit.name)
    gds = cell_gds(kit.name, d / f"{kit.name}.gds")
    out = {}
    for mode in modes:
        out[mode] = X.extract(gds, kit.name, d / mode, mode)
        check_devices(out[mode], kit, mode)
    return out


def check_devices(netlist: Path, kit: KitCell, mode: str) -> None:
    """The extracted .subckt has the kit cell's pins as ports and the devices of the kit's own
    SPICE netlist: the same models (pfet_01v8_hvt kept), the same W/L list, and parasitics."""
    subs = X.read_spice(netlist)
    sub = X.find_subckt(subs, kit.name)
    if sub is None:
        raise ToolError(f"{mode}: no .subckt {kit.name} in {netlist}")
    if sorted(sub.ports) != sorted(kit.pin_names):
        raise ToolError(f"{mode}: ports {sub.ports} of {netlist} differ from the kit's pins {kit.pin_names}")
    ref = X.find_subckt(X.read_spice(kit_file(KIT_SPICE)), kit.name)
    got = sorted(X.device_wl(e)[:3] for e in X.devices(sub, subs))
    want = sorted(X.device_wl(e)[:3] for e in X.devices(ref))
    if got != want:
        raise ToolError(f"{mode}: devices of {netlist} {got} differ from the kit's SPICE netlist {want}")
    if mode in ("pex", "rc") and not sub.of_kind("C"):
        raise ToolError(f"{mode}: no capacitor in {netlist}")
    if mode == "lvs" and (sub.of_kind("C") or sub.of_kind("R")):
        raise ToolError(f"lvs: parasitic R or C in {netlist}")
    if mode == "rc" and not sub.of_kind("R"):
        raise ToolError(f"rc: no resistor in {netlist}")
