"""The cell registry: one folder per cell under cells/, described by its cell.yaml.

Adding a cell is adding a folder: cells/<name>/ with
  cell.yaml                      kind, pins in canonical order, Liberty function; optional
                                 complement: {SN: S} (the cell assumes SN = !S: only such vectors
                                 are applied, and SN switches the other way on S's ramp) and
                                 diffusion_inputs: [A, ...] (pins that drive diffusion, not only
                                 gates: their input capacitance is measured from a library driver)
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


KINDS = ("logic", "tie", "tap", "fill")
DEVICE_KINDS = ("logic", "tie")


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
    kind: str            # logic | tie | tap | fill
    pins: list
    function: dict = field(default_factory=dict)   # output pin -> Liberty expression
    description: str = ""
    path: Path = None
    complement: dict = field(default_factory=dict)        # {SN: S}: SN is always !S
    diffusion_inputs: list = field(default_factory=list)  # inputs that drive diffusion

    @property
    def name(self) -> str:
        return cell_name(self.folder)

    @property
    def has_devices(self) -> bool:
        """Logic and tie cells hold transistors (drawn, extracted, compared by LVS, characterised);
        tap and fill cells hold none."""
        return self.kind in DEVICE_KINDS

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

    @property
    def free_inputs(self) -> list:
        """The inputs set on their own: every input but the complement pins (SN of {SN: S})."""
        return [i for i in self.inputs if i not in self.complement]

    def partner(self, pin: str) -> str | None:
        """The pin bound to `pin` by complement (S for SN, SN for S), or None."""
        for c, t in self.complement.items():
            if pin == c:
                return t
            if pin == t:
                return c
        return None

    def complete(self, values: dict) -> dict:
        """values with each complement pin set to the inverse of its pin, in input order (a value
        given for both pins of a pair is kept and must be complementary)."""
        out = dict(values)
        for c, t in self.complement.items():
            if t in out and c not in out:
                out[c] = 1 - int(out[t])
            elif c in out and t not in out:
                out[t] = 1 - int(out[c])
            elif c in out and t in out and int(out[c]) == int(out[t]):
                raise ValueError(f"{self.name}: {c} = {t} = {out[c]}, but the cell assumes {c} = !{t}")
        return {i: out[i] for i in self.inputs if i in out} | {k: v for k, v in out.items() if k not in self.inputs}

    def with_pin(self, side: dict, pin: str, value: int) -> dict:
        """side with pin at value and its complement partner (if any) at the inverse."""
        vals = {**side, pin: int(value)}
        p = self.partner(pin)
        if p is not None:
            vals[p] = 1 - int(value)
        return vals

    def vectors(self):
        """Every input vector the cell accepts (complement pins the inverse of their pin), in
        binary counting order of the free inputs."""
        free = self.free_inputs
        for bits in itertools.product((0, 1), repeat=len(free)):
            yield self.complete(dict(zip(free, bits)))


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
    cell = Cell(folder=folder, kind=data["kind"], pins=pins, function=data.get("function") or {},
                description=data.get("description", ""), path=d,
                complement=dict(data.get("complement") or {}),
                diffusion_inputs=list(data.get("diffusion_inputs") or []))
    check(cell)
    return cell


def check(cell: Cell) -> None:
    """complement and diffusion_inputs name input pins; a pin is in at most one complement pair."""
    ins = cell.inputs
    bad = [p for p in cell.diffusion_inputs if p not in ins]
    used = []
    for c, t in cell.complement.items():
        if c not in ins or t not in ins or c == t:
            bad.append(f"complement {c}: {t}")
        used += [c, t]
    if len(set(used)) != len(used):
        bad.append(f"a pin in two complement pairs: {cell.complement}")
    if bad:
        raise ValueError(f"cells/{cell.folder}/cell.yaml: not input pins of the cell: {bad}")


@lru_cache(maxsize=None)
def _all(cells_dir: str) -> tuple:
    d = Path(cells_dir)
    return tuple(load(p.name, d) for p in sorted(d.iterdir()) if (p / "cell.yaml").is_file())


def all_cells(cells_dir: Path = CELLS_DIR) -> list:
    return list(_all(str(cells_dir)))


def logic_cells(cells_dir: Path = CELLS_DIR) -> list:
    return [c for c in all_cells(cells_dir) if c.kind == "logic"]
