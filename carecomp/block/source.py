"""The block's source design as a SPICE netlist: blocks/spine/spine.v, a structural Verilog of the
library's logic cells, written as X instances of the cells' hand-written schematics.

to_spice(verilog, top, cells, out) reads one module `top` and writes out:
    .subckt <top> <module ports> VGND VPWR
    X<instance> <nets in the .subckt port order of the cell's schematic> <cell>
    .ends
Each cell's port order is read from the .subckt line of cells/<folder>/<cell>.spice and must be
the pin order of its cell.yaml (the kit's: inputs, VGND VNB VPB VPWR, outputs). The supply pins
are bound as the PDN connects them: pins of use power (VPWR, VPB) to VPWR, pins of use ground
(VGND, VNB) to VGND.

What the reader takes, and nothing more: `module <top> (<ports>);`, `input`/`output`/`inout`/`wire`
lists of scalar names, instances `<cell> <name> (.<PIN>(<net>), ...);` of the library's cells of
kind logic (one output or two, as xnx2_1 and fa_1) or tie (no input; its outputs are the
constants), `endmodule`, and // or /* */ comments. Anything else raises SourceError naming the
statement: another module, a vector, a constant, an assign, an escaped name, a positional
connection, an unknown cell or pin, a signal pin left unconnected (missing or `.A()`), a pin
connected twice, a supply pin connected in the source (the PDN connects them), a tap or fill cell
(OpenROAD places them), a net used but never declared, a port without a direction, a net driven
twice (two outputs, or an output and an input port) or read but never driven.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..lvs.extract import find_subckt, read_spice
from ..tech import ToolError

SUPPLY_NET = {"power": "VPWR", "ground": "VGND"}
PLACED_KINDS = ("logic", "tie")      # the kinds of cell a source instances (OpenROAD places taps and fills)
_ID = r"[A-Za-z_][A-Za-z0-9_$]*"
_DIRS = ("input", "output", "inout")


class SourceError(ToolError):
    """spine.v could not be read into a netlist of the library's cells."""


@dataclass
class Source:
    top: str
    ports: list
    instances: list = field(default_factory=list)     # [(instance, cell name, {pin: net})]
    nets: set = field(default_factory=set)

    def count(self) -> dict:
        out: dict = {}
        for _, cell, _ in self.instances:
            out[cell] = out.get(cell, 0) + 1
        return dict(sorted(out.items()))


def _statements(text: str) -> list:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    if "/*" in text:
        raise SourceError("unterminated /* comment")
    text = re.sub(r"//[^\n]*", " ", text)
    body, end, tail = text.partition("endmodule")
    if not end:
        raise SourceError("no endmodule (truncated?)")
    if tail.strip():
        raise SourceError(f"text after endmodule: {tail.strip()[:60]!r} (one module only)")
    stmts = [" ".join(s.split()) for s in body.split(";")]
    if stmts[-1]:
        raise SourceError(f"statement without ';' before endmodule: {stmts[-1][:60]!r}")
    if not all(stmts[:-1]):
        raise SourceError("an empty statement (';;' or nothing before the first ';')")
    return stmts[:-1]


def parse(text: str, top: str, cells: dict) -> Source:
    """Source of module `top`; cells is {cell name: carecomp.cells.Cell}. Raises SourceError."""
    stmts = _statements(text)
    m = re.fullmatch(rf"module ({_ID}) ?\((.*)\)", stmts[0]) if stmts else None
    if not m:
        raise SourceError(f"first statement is not 'module <name> (<ports>)': {stmts[0][:60] if stmts else ''!r}")
    if m.group(1) != top:
        raise SourceError(f"module is {m.group(1)!r}, not {top!r}")
    ports = _names(m.group(2), "module port list")
    src = Source(top, ports)
    dirs: dict = {}
    for s in stmts[1:]:
        head = s.split(" ", 1)[0]
        if head in _DIRS + ("wire",):
            names = _names(s[len(head):], f"'{head}' list")
            for n in names:
                if n in src.nets:
                    raise SourceError(f"net {n} declared twice")
                src.nets.add(n)
                if head != "wire":
                    dirs[n] = head
        else:
            src.instances.append(_instance(s, cells))
    for n in ports:
        if n not in dirs:
            raise SourceError(f"port {n} has no input/output/inout declaration")
    extra = sorted(set(dirs) - set(ports))
    if extra:
        raise SourceError(f"declared input/output not in the module port list: {extra}")
    clash = sorted(src.nets & set(SUPPLY_NET.values()))
    if clash:
        raise SourceError(f"nets named as the supplies {clash}: the PDN's nets cannot be signals")
    names = [i for i, _, _ in src.instances]
    dup = sorted({i for i in names if names.count(i) > 1})
    if dup:
        raise SourceError(f"instance names used twice: {dup}")
    for inst, _, conn in src.instances:
        undeclared = sorted(set(conn.values()) - src.nets)
        if undeclared:
            raise SourceError(f"instance {inst}: nets not declared (no implicit nets): {undeclared}")
    if not src.instances:
        raise SourceError(f"module {top} has no instance")
    _drivers(src, dirs, cells)
    return src


def _drivers(src: Source, dirs: dict, cells: dict) -> None:
    """Each net driven once: by an input (or inout) port or by one cell output (a cell with two
    outputs drives two nets; a tie cell drives its constants). A net driven twice, a net that is
    read (by a cell input or an output port) but never driven, raises SourceError."""
    drv: dict = {n: [f"port {n}"] for n, d in dirs.items() if d in ("input", "inout")}
    read: dict = {n: [f"port {n}"] for n, d in dirs.items() if d == "output"}
    for inst, cname, conn in src.instances:
        pdir = {p.name: p.direction for p in cells[cname].pins}
        for pin, net in conn.items():
            (drv if pdir[pin] == "output" else read).setdefault(net, []).append(f"{inst}/{pin}")
    two = {n: d for n, d in drv.items() if len(d) > 1}
    if two:
        n = sorted(two)[0]
        raise SourceError(f"net {n} driven twice ({', '.join(two[n])})")
    floating = sorted(set(read) - set(drv))
    if floating:
        raise SourceError(f"nets read but never driven: {floating} (by {read[floating[0]]})")


def _names(s: str, what: str) -> list:
    parts = [p.strip() for p in s.split(",")]
    bad = [p for p in parts if not re.fullmatch(_ID, p)]
    if bad:
        raise SourceError(f"{what}: not a plain scalar name {bad[0]!r} (vectors, constants, escaped names unsupported)")
    return parts


def _instance(s: str, cells: dict) -> tuple:
    m = re.fullmatch(rf"({_ID}) ({_ID}) ?\((.*)\)", s)
    if not m:
        raise SourceError(f"unsupported statement: {s[:80]!r}")
    cname, inst, body = m.groups()
    if cname in ("assign", "module", "reg", "supply0", "supply1", "parameter", "localparam"):
        raise SourceError(f"unsupported statement: {s[:80]!r}")
    cell = cells.get(cname)
    if cell is None:
        raise SourceError(f"instance {inst}: unknown cell {cname!r} (the library has {sorted(cells)})")
    if cell.kind in ("tap", "fill"):
        raise SourceError(f"instance {inst}: {cname} is a {cell.kind} cell (OpenROAD places taps and fills)")
    if cell.kind not in PLACED_KINDS:
        raise SourceError(f"instance {inst}: {cname} is of kind {cell.kind!r}, not one of {list(PLACED_KINDS)}")
    conn: dict = {}
    for part in [p.strip() for p in body.split(",")]:
        pm = re.fullmatch(rf"\.({_ID}) ?\( ?(.*?) ?\)", part)
        if not pm:
            if part and not part.startswith("."):
                raise SourceError(f"instance {inst}: positional connection {part!r} (named .PIN(net) only)")
            raise SourceError(f"instance {inst}: unreadable connection {part!r}")
        pin, net = pm.groups()
        pins = {p.name: p for p in cell.pins}
        if pin not in pins:
            raise SourceError(f"instance {inst}: {cname} has no pin {pin}")
        if pin in conn:
            raise SourceError(f"instance {inst}: pin {pin} connected twice")
        if not pins[pin].is_signal:
            raise SourceError(f"instance {inst}: supply pin {pin} connected in the source (the PDN connects it)")
        if not net:
            raise SourceError(f"instance {inst}: pin {pin} unconnected ('.{pin}()')")
        if not re.fullmatch(_ID, net):
            raise SourceError(f"instance {inst}: pin {pin} to {net!r}, not a plain scalar net")
        conn[pin] = net
    missing = [p.name for p in cell.pins if p.is_signal and p.name not in conn]
    if missing:
        raise SourceError(f"instance {inst}: {cname} pins unconnected: {missing}")
    return inst, cname, conn


def port_order(cell) -> list:
    """The .subckt port order of the cell's schematic; it must be cell.yaml's pin order."""
    spice = cell.file(".spice")
    sub = find_subckt(read_spice(spice), cell.name)
    if sub is None:
        raise SourceError(f"no .subckt {cell.name} in {spice}")
    if sub.ports != cell.pin_names:
        raise SourceError(f"{spice}: .subckt ports {sub.ports} are not cell.yaml's pin order {cell.pin_names}")
    return sub.ports


def to_spice(verilog: Path, top: str, cells: list, out: Path) -> Source:
    """Write the source netlist of module top in verilog to out; return what was read."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise SourceError(f"source design missing: {verilog}")
    by_name = {c.name: c for c in cells}
    src = parse(verilog.read_text(errors="replace"), top, by_name)
    supplies = sorted(set(SUPPLY_NET.values()), key=lambda n: n != "VGND")
    lines = [f"* {top}: the source design {verilog.name} as X instances of the cells' schematics (carecomp.block.source)",
             f".subckt {top} {' '.join(src.ports + supplies)}"]
    for inst, cname, conn in src.instances:
        cell = by_name[cname]
        use = {p.name: p.use for p in cell.pins}
        odd = sorted(p for p, u in use.items() if u != "signal" and u not in SUPPLY_NET)
        if odd:
            raise SourceError(f"{cname}: pins of a use neither signal, power nor ground: {odd}")
        nets = [conn[p] if use[p] == "signal" else SUPPLY_NET[use[p]] for p in port_order(cell)]
        lines.append(f"X{inst} {' '.join(nets)} {cname}")
    lines.append(".ends")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return src
