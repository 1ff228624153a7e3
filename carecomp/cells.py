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
    diffusion_inputs: list = field(default_factory=list)   # input pins that drive diffusion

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


_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()*+'])")


def eval_expr(expr: str, values: dict) -> int:
    """Evaluate a Liberty function ('!A', 'A&B', 'A^B', '(A B)|C') over 0/1 values."""
    py = []
    for tok in _TOKEN.findall(expr):
        if tok in values:
            py.append(f"({int(values[tok])})")
        elif tok in ("!",):
            py.append(" 1^")
        elif tok in ("&", "*"):
            py.append("&")
        elif tok in ("|", "+"):
            py.append("|")
        elif tok in ("^", "(", ")"):
            py.append(tok)
        else:
            raise ValueError(f"unknown token {tok!r} in function {expr!r}")
    return int(eval("".join(py), {"__builtins__": {}}, {})) & 1


def load(folder: str, cells_dir: Path = CELLS_DIR) -> Cell:
    d = Path(cells_dir) / folder
    y = d / "cell.yaml"
    if not y.is_file():
        raise FileNotFoundError(f"no cell.yaml in {d}")
    data = yaml.safe_load(y.read_text())
    pins = [Pin(**p) for p in data["pins"]]
    return Cell(folder=folder, kind=data["kind"], pins=pins, function=data.get("function") or {},
                description=data.get("description", ""), path=d,
                diffusion_inputs=list(data.get("diffusion_inputs") or []))


@lru_cache(maxsize=None)
def _all(cells_dir: str) -> tuple:
    d = Path(cells_dir)
    return tuple(load(p.name, d) for p in sorted(d.iterdir()) if (p / "cell.yaml").is_file())


def all_cells(cells_dir: Path = CELLS_DIR) -> list:
    return list(_all(str(cells_dir)))


def logic_cells(cells_dir: Path = CELLS_DIR) -> list:
    return [c for c in all_cells(cells_dir) if c.kind == "logic"]
