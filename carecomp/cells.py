"""The cell registry: one folder per cell under cells/, described by its cell.yaml.

Adding a cell is adding a folder: cells/<name>/ with
  cell.yaml                      kind, pins in canonical order, Liberty function
  carecomp_sc__<name>.spice      hand-written schematic (.subckt with X devices)
  carecomp_sc__<name>.v          Verilog functional model (logic cells)
  layout.py                      the layout generator: def draw(lay) -> klayout.db.Cell
  carecomp_sc__<name>.lef        committed LEF view (generated, checked against regeneration)
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import yaml

from . import CELLS_DIR
from .tech import cell_name


@dataclass
class Pin:
    name: str
    direction: str       # input | output | inout
    use: str             # signal | power | ground

    @property
    def is_signal(self) -> bool:
        return self.use == "signal"


@dataclass
class Cell:
    folder: str
    kind: str            # logic | tap | fill
    pins: list
    function: dict = field(default_factory=dict)   # output pin -> Liberty expression
    description: str = ""
    path: Path = None

    @property
    def name(self) -> str:
        return cell_name(self.folder)

    @property
    def inputs(self) -> list:
        return [p.name for p in self.pins if p.is_signal and p.direction == "input"]

    @property
    def outputs(self) -> list:
        return [p.name for p in self.pins if p.is_signal and p.direction == "output"]

    @property
    def pin_names(self) -> list:
        return [p.name for p in self.pins]

    def file(self, suffix: str) -> Path:
        """cells/<folder>/<library>__<folder><suffix>, e.g. .spice .v .lef"""
        return self.path / f"{self.name}{suffix}"

    def evaluate(self, values: dict) -> dict:
        """Outputs of the Liberty function for one input vector {pin: 0/1}."""
        return {o: eval_expr(e, values) for o, e in self.function.items()}

    def vectors(self):
        """Every input vector, in binary counting order."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()*+'])|(\S))")


def eval_expr(expr: str, values: dict) -> int:
    """Evaluate a Liberty function ('!A', 'A&!B', 'A^B', '(A B)|C', "A'", '1') over 0/1 values,
    with the Liberty precedence: inversion (! before, ' after its operand) first, then ^, then
    AND (& * or a space), then OR (| +)."""
    toks = []
    for tok, bad in _TOKEN.findall(expr):
        if bad:
            raise ValueError(f"unknown token {bad!r} in function {expr!r}")
        toks.append(tok)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        t = peek()
        pos[0] += t is not None
        return t

    def atom() -> int:
        t = take()
        if t == "!":
            return 1 ^ atom()
        if t == "(":
            v = orexpr()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in function {expr!r}")
        elif t in ("0", "1"):
            v = int(t)
        elif t is not None and t in values:
            v = int(values[t]) & 1
        else:
            raise ValueError(f"unknown token {t!r} in function {expr!r}")
        while peek() == "'":
            take()
            v ^= 1
        return v

    def xorexpr() -> int:
        v = atom()
        while peek() == "^":
            take()
            v ^= atom()
        return v

    def andexpr() -> int:
        v = xorexpr()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", ")", "^", "'")):
            if peek() in ("&", "*"):
                take()
            v &= xorexpr()
        return v

    def orexpr() -> int:
        v = andexpr()
        while peek() in ("|", "+"):
            take()
            v |= andexpr()
        return v

    out = orexpr()
    if pos[0] != len(toks):
        raise ValueError(f"unparsed {toks[pos[0]:]} in function {expr!r}")
    return out


def load(folder: str, cells_dir: Path = CELLS_DIR) -> Cell:
    d = Path(cells_dir) / folder
    y = d / "cell.yaml"
    if not y.is_file():
        raise FileNotFoundError(f"no cell.yaml in {d}")
    data = yaml.safe_load(y.read_text())
    pins = [Pin(**p) for p in data["pins"]]
    return Cell(folder=folder, kind=data["kind"], pins=pins, function=data.get("function") or {},
                description=data.get("description", ""), path=d)


@lru_cache(maxsize=None)
def _all(cells_dir: str) -> tuple:
    d = Path(cells_dir)
    return tuple(load(p.name, d) for p in sorted(d.iterdir()) if (p / "cell.yaml").is_file())


def all_cells(cells_dir: Path = CELLS_DIR) -> list:
    return list(_all(str(cells_dir)))


def logic_cells(cells_dir: Path = CELLS_DIR) -> list:
    return [c for c in all_cells(cells_dir) if c.kind == "logic"]
