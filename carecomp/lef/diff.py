"""A strict reader of cell LEF files and a geometric compare of two macros.

read_lef(path) -> {macro name: Macro}. The reader knows the statements Magic's `lef write` and the
kit's cell LEFs use (library header, MACRO CLASS/FOREIGN/ORIGIN/SIZE/SYMMETRY/SITE, PIN
DIRECTION/USE/SHAPE/ANTENNA*, PORT LAYER/RECT/POLYGON, OBS LAYER/RECT/POLYGON); any other
statement, a file with no END LIBRARY, a block with no END, or an unreadable number raises
LefError (a ToolError: the gate fails, it never skips).

compare(a, b, grid) -> Diff: macro attributes compared as values; geometry per pin and per layer
(all PORTs of a pin merged) and OBS per layer, as merged klayout.db.Region on the grid (the grid
step is one database unit, so a shape moved by one grid step gives a non-zero XOR). A pin or
layer present on one side only is a difference.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..tech import ToolError


class LefError(ToolError):
    """A LEF file that cannot be read completely."""


# statements (ending in ';') accepted at each level; any other keyword is an unparsed statement
HEADER_STATEMENTS = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS",
                     "NAMESCASESENSITIVE"}
MACRO_STATEMENTS = {"CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE"}
PIN_STATEMENTS = {"DIRECTION", "USE", "SHAPE"}
PIN_ANTENNA = re.compile(r"^ANTENNA[A-Z]+$")
GEOMETRY_STATEMENTS = {"LAYER", "RECT", "POLYGON"}

_TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shape: str = ""
    antenna: dict = field(default_factory=dict)          # ANTENNAGATEAREA -> [values]
    layers: dict = field(default_factory=dict)           # layer -> [polygon point lists, um]


@dataclass
class Macro:
    name: str
    cls: str = ""
    foreign: tuple = ()
    origin: tuple = ()
    size: tuple = ()
    symmetry: tuple = ()
    site: str = ""
    pins: dict = field(default_factory=dict)             # name -> Pin (file order kept)
    obs: dict = field(default_factory=dict)              # layer -> [polygon point lists, um]


def _tokens(text: str):
    """(line number, token) pairs with '#' comments removed."""
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0]
        for t in _TOKEN.findall(line):
            yield n, t


class _Stream:
    def __init__(self, text: str, where: str):
        self.toks = list(_tokens(text))
        self.i = 0
        self.where = where

    def peek(self):
        return self.toks[self.i][1] if self.i < len(self.toks) else None

    def line(self) -> int:
        return self.toks[min(self.i, len(self.toks) - 1)][0] if self.toks else 0

    def next(self, what: str) -> str:
        if self.i >= len(self.toks):
            raise LefError(f"{self.where}: file ends inside {what} (truncated LEF)")
        t = self.toks[self.i][1]
        self.i += 1
        return t

    def statement(self, what: str) -> list:
        """The tokens up to the next ';' (the ';' consumed)."""
        out = []
        while True:
            t = self.next(what)
            if t == ";":
                return out
            out.append(t)

    def end(self, name: str, what: str) -> None:
        t = self.next(what)
        if t != name:
            raise LefError(f"{self.where}:{self.line()}: 'END {t}' closes {what}, expected 'END {name}'")


def _num(tok: str, where: str) -> float:
    try:
        return float(tok)
    except ValueError:
        raise LefError(f"{where}: not a number: {tok!r}") from None


def _geometry(s: _Stream, layers: dict, what: str) -> None:
    """LAYER / RECT / POLYGON statements up to END of a PORT or OBS (END consumed)."""
    layer = None
    while True:
        line = s.line()
        kw = s.next(what)
        if kw == "END":
            return
        if kw not in GEOMETRY_STATEMENTS:
            raise LefError(f"{s.where}:{line}: unparsed statement {kw!r} in {what}")
        args = s.statement(what)
        if kw == "LAYER":
            if len(args) < 1:
                raise LefError(f"{s.where}:{line}: LAYER without a name in {what}")
            if len(args) > 1:
                raise LefError(f"{s.where}:{line}: unparsed LAYER options {args[1:]} in {what}")
            layer = args[0]
            layers.setdefault(layer, [])
            continue
        if layer is None:
            raise LefError(f"{s.where}:{line}: {kw} before any LAYER in {what}")
        v = [_num(a, f"{s.where}:{line}") for a in args]
        if kw == "RECT":
            if len(v) != 4:
                raise LefError(f"{s.where}:{line}: RECT needs 4 numbers, has {len(v)}")
            x1, y1, x2, y2 = v
            pts = [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]
        else:
            if len(v) < 6 or len(v) % 2:
                raise LefError(f"{s.where}:{line}: POLYGON needs 3 or more x y pairs")
            pts = list(zip(v[0::2], v[1::2]))
        layers[layer].append(pts)


def _pin(s: _Stream, name: str) -> Pin:
    pin = Pin(name)
    what = f"PIN {name}"
    while True:
        line = s.line()
        kw = s.next(what)
        if kw == "END":
            s.end(name, what)
            return pin
        if kw == "PORT":
            _geometry(s, pin.layers, f"a PORT of PIN {name}")
        elif kw in PIN_STATEMENTS:
            args = s.statement(what)
            if len(args) != 1:
                raise LefError(f"{s.where}:{line}: {kw} needs one value in {what}: {args}")
            setattr(pin, kw.lower(), args[0].upper())
        elif PIN_ANTENNA.match(kw):
            args = s.statement(what)
            pin.antenna.setdefault(kw, []).append(
                tuple(a if a.isalpha() else round(_num(a, f"{s.where}:{line}"), 6) for a in args))
        else:
            raise LefError(f"{s.where}:{line}: unparsed statement {kw!r} in {what}")


def _macro(s: _Stream, name: str) -> Macro:
    m = Macro(name)
    what = f"MACRO {name}"
    while True:
        line = s.line()
        kw = s.next(what)
        if kw == "END":
            s.end(name, what)
            return m
        if kw == "PIN":
            pname = s.next(what)
            if pname in m.pins:
                raise LefError(f"{s.where}:{line}: PIN {pname} defined twice in {what}")
            m.pins[pname] = _pin(s, pname)
        elif kw == "OBS":
            _geometry(s, m.obs, f"OBS of {name}")
        elif kw in MACRO_STATEMENTS:
            args = s.statement(what)
            where = f"{s.where}:{line}"
            if kw == "CLASS":
                m.cls = " ".join(args).upper()
            elif kw == "FOREIGN":
                if not args:
                    raise LefError(f"{where}: FOREIGN without a name")
                m.foreign = (args[0],) + tuple(_num(a, where) for a in args[1:3]) + tuple(args[3:])
            elif kw == "ORIGIN":
                m.origin = tuple(_num(a, where) for a in args)
            elif kw == "SIZE":
                if len(args) != 3 or args[1].upper() != "BY":
                    raise LefError(f"{where}: SIZE is not 'w BY h': {args}")
                m.size = (_num(args[0], where), _num(args[2], where))
            elif kw == "SYMMETRY":
                m.symmetry = tuple(sorted(a.upper() for a in args))
            elif kw == "SITE":
                if len(args) != 1:
                    raise LefError(f"{where}: SITE needs one name: {args}")
                m.site = args[0]
        else:
            raise LefError(f"{s.where}:{line}: unparsed statement {kw!r} in {what}")


def parse_lef(text: str, where: str = "LEF") -> dict:
    """{macro name: Macro}; the file must end with END LIBRARY."""
    s = _Stream(text, where)
    macros = {}
    while True:
        if s.peek() is None:
            raise LefError(f"{where}: no END LIBRARY (truncated LEF)")
        line = s.line()
        kw = s.next("the library")
        if kw == "END":
            t = s.next("the library")
            if t != "LIBRARY":
                raise LefError(f"{where}:{line}: 'END {t}' at library level")
            if s.peek() is not None:
                raise LefError(f"{where}:{s.line()}: text after END LIBRARY: {s.peek()!r}")
            return macros
        if kw == "MACRO":
            name = s.next("the library")
            if name in macros:
                raise LefError(f"{where}:{line}: MACRO {name} defined twice")
            macros[name] = _macro(s, name)
        elif kw in HEADER_STATEMENTS:
            s.statement("the library header")
        else:
            raise LefError(f"{where}:{line}: unparsed statement {kw!r} at library level")


def read_lef(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise LefError(f"LEF file missing: {path}")
    return parse_lef(path.read_text(), str(path))


def read_macro(path: Path, name: str) -> Macro:
    macros = read_lef(path)
    if name not in macros:
        raise LefError(f"{path}: no MACRO {name} (has {sorted(macros) or 'none'})")
    return macros[name]


# ---------------------------------------------------------------- geometry on the grid

def grid_units(v: float, grid: float, where: str) -> int:
    """v (um) in grid steps; a coordinate off the grid is a LefError (the LEF must be on it)."""
    q = v / grid
    n = round(q)
    if abs(q - n) > 1e-6:
        raise LefError(f"{where}: coordinate {v} is not on the {grid} um grid")
    return int(n)


def region(polys: list, grid: float, where: str = "LEF") -> kdb.Region:
    """Merged region of polygons (um) in grid units."""
    r = kdb.Region()
    for pts in polys:
        r.insert(kdb.Polygon([kdb.Point(grid_units(x, grid, where), grid_units(y, grid, where))
                              for x, y in pts]))
    r.merge()
    return r


def area_um2(r: kdb.Region, grid: float) -> float:
    return round(r.area() * grid * grid, 6)


def greatest(values: dict) -> tuple:
    """(key, value) of the greatest value (ties: the first key in name order); ("", 0.0) when
    there is no value above zero."""
    pos = {k: v for k, v in values.items() if v > 0}
    if not pos:
        return "", 0.0
    k = max(sorted(pos), key=lambda x: pos[x])
    return k, pos[k]


@dataclass
class Diff:
    attributes: list = field(default_factory=list)   # "what: a vs b"
    missing: list = field(default_factory=list)       # "PIN X only in a", "Y/met1 only in b"
    xor_um2: dict = field(default_factory=dict)       # "PIN Y/li1" or "OBS/li1" -> XOR area um2

    @property
    def same(self) -> bool:
        return not self.attributes and not self.missing and not any(self.xor_um2.values())

    @property
    def xor_total_um2(self) -> float:
        return round(sum(self.xor_um2.values()), 6)

    @property
    def xor_max(self) -> tuple:
        """(item, area) of the greatest XOR area; ("", 0.0) when every area is zero."""
        return greatest(self.xor_um2)

    def reasons(self, limit: int = 12) -> list:
        out = list(self.attributes) + list(self.missing)
        out += [f"{k}: XOR area {v} um2" for k, v in sorted(self.xor_um2.items()) if v]
        return out[:limit] + ([f"... {len(out) - limit} more"] if len(out) > limit else [])


def _compare_layers(la: dict, lb: dict, label: str, grid: float, d: Diff, names=("a", "b")) -> None:
    for layer in sorted(set(la) | set(lb)):
        key = f"{label}/{layer}"
        ra = region(la.get(layer, []), grid, f"{names[0]} {key}")
        rb = region(lb.get(layer, []), grid, f"{names[1]} {key}")
        if (layer in la) != (layer in lb):
            d.missing.append(f"{key} only in {names[0] if layer in la else names[1]}")
        d.xor_um2[key] = area_um2(ra ^ rb, grid)


def compare(a: Macro, b: Macro, grid: float, names=("committed", "regenerated")) -> Diff:
    """Every attribute and every pin/layer region of a against b."""
    d = Diff()
    for attr in ("cls", "foreign", "origin", "size", "symmetry", "site"):
        va, vb = getattr(a, attr), getattr(b, attr)
        if attr in ("origin", "size"):
            va = tuple(grid_units(v, grid, f"{names[0]} {attr}") for v in va)
            vb = tuple(grid_units(v, grid, f"{names[1]} {attr}") for v in vb)
        if va != vb:
            d.attributes.append(f"{attr.upper().replace('CLS', 'CLASS')}: {getattr(a, attr)} ({names[0]}) "
                                f"vs {getattr(b, attr)} ({names[1]})")
    for pname in sorted(set(a.pins) | set(b.pins)):
        if pname not in b.pins or pname not in a.pins:
            side = names[0] if pname in a.pins else names[1]
            d.missing.append(f"PIN {pname} only in {side}")
            continue
        pa, pb = a.pins[pname], b.pins[pname]
        for attr in ("direction", "use", "shape", "antenna"):
            if getattr(pa, attr) != getattr(pb, attr):
                d.attributes.append(f"PIN {pname} {attr.upper()}: {getattr(pa, attr) or '-'} ({names[0]}) "
                                    f"vs {getattr(pb, attr) or '-'} ({names[1]})")
        _compare_layers(pa.layers, pb.layers, f"PIN {pname}", grid, d, names)
    _compare_layers(a.obs, b.obs, "OBS", grid, d, names)
    return d
