"""Liberty text: the writer, a parser, the flattening into figures, and the compare.

The writer is the only producer of lib/carecomp_sc__*.lib; the parser reads any Liberty text of
the shape the writer makes (groups, simple and complex attributes, /* */ comments, line
continuations) and raises LibertyError on anything it cannot read (a truncated file, an unparsed
line, a table whose values do not match its indices).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TABLES = TIME_TABLES + POWER_TABLES
TIME_ATTRS = ("max_transition",)


class LibertyError(ValueError):
    """A Liberty text that cannot be read: a failure with the line that broke it."""


# ------------------------------------------------------------------------------------ parser

@dataclass
class Group:
    kind: str
    args: list
    line: int = 0
    attrs: list = field(default_factory=list)      # (name, value) simple attributes
    complex: list = field(default_factory=list)    # (name, [args]) complex attributes
    groups: list = field(default_factory=list)

    def attr(self, name: str, default=None):
        for k, v in self.attrs:
            if k == name:
                return v
        return default

    def cplx(self, name: str):
        for k, v in self.complex:
            if k == name:
                return v
        return None

    def sub(self, kind: str) -> list:
        return [g for g in self.groups if g.kind == kind]


_TOK = re.compile(r'''\s*(?:(?P<str>"(?:[^"\\]|\\.)*")|(?P<punct>[{}():;,])|(?P<word>[^\s{}():;,"]+))''')


def _strip_comments(text: str) -> str:
    """Blank out /* */ comments (keeping newlines, for line numbers) and line continuations."""
    def blank(m):
        return re.sub(r"[^\n]", " ", m.group(0))
    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    if "/*" in text:
        raise LibertyError(f"line {text[:text.index('/*')].count(chr(10)) + 1}: unclosed comment")
    return text.replace("\\\n", " \n")


def _tokens(text: str):
    text = _strip_comments(text)
    pos, line = 0, 1
    out = []
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 30]!r}")
        line += text.count("\n", pos, m.start())
        kind = m.lastgroup
        val = m.group(kind)
        out.append((kind, val, line))
        line += text.count("\n", m.start(), m.end())
        pos = m.end()
    return out


def _unq(v: str) -> str:
    return v[1:-1] if len(v) >= 2 and v[0] == '"' and v[-1] == '"' else v


def parse(text: str) -> Group:
    """The top `library (name) { ... }` group."""
    toks = _tokens(text)
    i = 0

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else ("eof", "", toks[-1][2] if toks else 0)

    def expect(val):
        nonlocal i
        t = peek()
        if t[1] != val:
            raise LibertyError(f"line {t[2]}: expected {val!r}, found {t[1] or 'end of file'!r}")
        i += 1

    def args():
        nonlocal i
        expect("(")
        out = []
        while peek()[1] != ")":
            t = peek()
            if t[0] == "eof":
                raise LibertyError(f"line {t[2]}: end of file inside ( )")
            if t[1] == ",":
                i += 1
                continue
            if t[0] == "punct":
                raise LibertyError(f"line {t[2]}: unexpected {t[1]!r} inside ( )")
            out.append(_unq(t[1]))
            i += 1
        expect(")")
        return out

    def body(g: Group):
        nonlocal i
        while True:
            t = peek()
            if t[0] == "eof":
                raise LibertyError(f"line {t[2]}: end of file inside group {g.kind} ({', '.join(g.args)}) "
                                   f"opened at line {g.line} (truncated file?)")
            if t[1] == "}":
                i += 1
                return
            if t[0] != "word":
                raise LibertyError(f"line {t[2]}: unexpected {t[1]!r}")
            name = t[1]
            i += 1
            nxt = peek()
            if nxt[1] == ":":
                i += 1
                v = peek()
                if v[0] not in ("word", "str"):
                    raise LibertyError(f"line {v[2]}: no value for attribute {name}")
                val = v[1]
                i += 1
                # a value may run over several words (e.g. an expression without quotes)
                while peek()[0] == "word" and peek()[2] == v[2]:
                    val += " " + peek()[1]
                    i += 1
                expect(";")
                g.attrs.append((name, _unq(val)))
            elif nxt[1] == "(":
                a = args()
                if peek()[1] == "{":
                    i += 1
                    sub = Group(name, a, t[2])
                    body(sub)
                    g.groups.append(sub)
                else:
                    if peek()[1] == ";":
                        i += 1
                    elif peek()[2] == t[2] or peek()[0] != "word":
                        raise LibertyError(f"line {peek()[2]}: expected ';' after {name}(...)")
                    g.complex.append((name, a))
            else:
                raise LibertyError(f"line {t[2]}: cannot read statement starting {name!r} "
                                   f"(followed by {nxt[1] or 'end of file'!r})")

    t = peek()
    if t[1] != "library":
        raise LibertyError(f"line {t[2]}: the file does not start with a library group")
    i += 1
    a = args()
    expect("{")
    lib = Group("library", a, t[2])
    body(lib)
    if i != len(toks):
        raise LibertyError(f"line {peek()[2]}: text after the end of the library group")
    return lib


# ------------------------------------------------------------------------------------ tables

def numbers(s: str) -> list:
    out = []
    for x in s.replace(",", " ").split():
        try:
            v = float(x)
        except ValueError:
            raise LibertyError(f"not a number: {x!r}") from None
        if not math.isfinite(v):
            raise LibertyError(f"not a finite number: {x!r}")
        out.append(v)
    return out


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list      # rows over index_1, columns over index_2

    def at(self, x1: float, x2: float) -> float:
        """The value at an index point (no interpolation: a point not in the indices is an error)."""
        i = find_index(self.index_1, x1)
        j = find_index(self.index_2, x2)
        return self.values[i][j]


def find_index(idx: list, x: float) -> int:
    for k, v in enumerate(idx):
        if abs(v - x) <= 1e-9 * max(1.0, abs(x)):
            return k
    raise LibertyError(f"{x} is not an index point of {idx} (no interpolation here)")


def table_of(g: Group, templates: dict | None = None) -> Table:
    i1 = g.cplx("index_1")
    i2 = g.cplx("index_2")
    tmpl = (templates or {}).get(g.args[0] if g.args else "", {})
    idx1 = numbers(",".join(i1)) if i1 else tmpl.get("index_1")
    idx2 = numbers(",".join(i2)) if i2 else tmpl.get("index_2")
    vals = g.cplx("values")
    if idx1 is None or idx2 is None or vals is None:
        raise LibertyError(f"line {g.line}: table {g.kind} without index_1/index_2/values")
    rows = [numbers(r) for r in vals]
    if len(rows) != len(idx1) or any(len(r) != len(idx2) for r in rows):
        raise LibertyError(f"line {g.line}: table {g.kind} has {len(rows)} rows of "
                           f"{sorted({len(r) for r in rows})} values for indices {len(idx1)} x {len(idx2)}")
    return Table(idx1, idx2, rows)


# ------------------------------------------------------------------------------------ figures

def _key_of(g: Group) -> str:
    """A name for a group that carries none: timing/internal_power by related pin, leakage by when."""
    if g.args:
        return f"{g.kind}[{','.join(g.args)}]"
    if g.kind in ("timing", "internal_power"):
        rp = g.attr("related_pin")
        w = g.attr("when")
        return f"{g.kind}[{rp}{'|' + w if w else ''}]"
    if g.kind == "leakage_power":
        return f"leakage_power[{g.attr('when', '')}]"
    return g.kind


def flatten(lib: Group) -> dict:
    """{path: value} for every figure: simple attributes (str or float), table indices and values
    (floats). Paths look like cell[X]/pin[Y]/timing[A]/cell_rise/values[1][2]."""
    out = {}

    def put(k, v, line):
        if k in out:
            raise LibertyError(f"line {line}: {k} appears twice")
        out[k] = v

    def num_or_str(v):
        try:
            x = float(v)
            return x if math.isfinite(x) else v
        except ValueError:
            return v

    def walk(g: Group, path: str):
        for k, v in g.attrs:
            put(f"{path}/{k}", num_or_str(v), g.line)
        if g.kind in TABLES:
            t = table_of(g)
            put(f"{path}/template", g.args[0] if g.args else "", g.line)
            for n, x in enumerate(t.index_1):
                put(f"{path}/index_1[{n}]", x, g.line)
            for n, x in enumerate(t.index_2):
                put(f"{path}/index_2[{n}]", x, g.line)
            for a, row in enumerate(t.values):
                for b, x in enumerate(row):
                    put(f"{path}/values[{a}][{b}]", x, g.line)
        else:
            for k, a in g.complex:
                put(f"{path}/{k}({','.join(a[:1])})", ",".join(a[1:]) if len(a) > 1 else
                    (num_or_str(a[0]) if a else ""), g.line)
        for sub in g.groups:
            if sub.kind in TABLES:
                walk(sub, f"{path}/{sub.kind}")
            else:
                walk(sub, f"{path}/{_key_of(sub)}")

    walk(lib, "lib")
    return out


def cell_of_key(k: str) -> str | None:
    m = re.match(r"lib/cell\[([^\]]+)\]", k)
    return m.group(1) if m else None


def is_time(k: str) -> bool:
    parts = k.split("/")
    if any(p in TIME_TABLES for p in parts) and parts[-1].startswith("values"):
        return True
    return parts[-1] in TIME_ATTRS


@dataclass
class Diff:
    key: str
    reason: str

    def __str__(self):
        return f"{self.key}: {self.reason}"


def within(a: float, ref: float, rel: float, abs_: float = 0.0) -> bool:
    return abs(a - ref) <= max(rel * abs(ref), abs_)


def compare(committed: dict, regenerated: dict, cells: list | None, rel: float, abs_ns: float) -> list:
    """Diffs between two flattened libraries: keys missing on either side, strings unequal,
    numbers off by more than rel (time figures: or abs_ns, whichever is larger). Only the given
    cells (and the library's own attributes) are compared; None compares every cell."""
    def wanted(k):
        c = cell_of_key(k)
        return c is None or cells is None or c in cells
    diffs = []
    keys = sorted({k for k in committed if wanted(k)} | {k for k in regenerated if wanted(k)})
    for k in keys:
        if k not in committed:
            diffs.append(Diff(k, "missing from the committed Liberty"))
            continue
        if k not in regenerated:
            diffs.append(Diff(k, "missing from the regenerated Liberty"))
            continue
        a, b = committed[k], regenerated[k]
        if isinstance(a, float) and isinstance(b, float):
            tol_abs = abs_ns if is_time(k) else 0.0
            if not within(a, b, rel, tol_abs):
                diffs.append(Diff(k, f"committed {a:.6g} vs regenerated {b:.6g} (limit {rel:.1%}"
                                     f"{f' or {tol_abs * 1000:g} ps' if tol_abs else ''})"))
        elif a != b:
            diffs.append(Diff(k, f"committed {a!r} vs regenerated {b!r}"))
    return diffs


# ------------------------------------------------------------------------------------ views

def cells_of(lib: Group) -> dict:
    return {g.args[0]: g for g in lib.sub("cell") if g.args}


def pin_of(cell: Group, name: str) -> Group:
    for p in cell.sub("pin"):
        if p.args and p.args[0] == name:
            return p
    raise LibertyError(f"cell {cell.args[0]}: no pin {name}")


def timing_of(pin: Group, related: str) -> Group:
    for t in pin.sub("timing"):
        if t.attr("related_pin") == related:
            return t
    raise LibertyError(f"pin {pin.args[0]}: no timing group with related_pin {related}")


def power_of(pin: Group, related: str) -> Group:
    for t in pin.sub("internal_power"):
        if t.attr("related_pin") == related:
            return t
    raise LibertyError(f"pin {pin.args[0]}: no internal_power group with related_pin {related}")


def table(group: Group, kind: str) -> Table:
    subs = group.sub(kind)
    if not subs:
        raise LibertyError(f"line {group.line}: no {kind} table")
    return table_of(subs[0])


# ------------------------------------------------------------------------------------ writer

def f6(x: float) -> str:
    """Six significant digits, never an exponent the reader would have to guess at."""
    if x == 0:
        return "0"
    s = f"{x:.6g}"
    if "e" in s:
        s = f"{x:.12f}".rstrip("0").rstrip(".")
    return s


def q(s: str) -> str:
    return f'"{s}"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def raw(self, s: str):
        self.lines.append("  " * self.depth + s)

    def attr(self, k, v):
        self.raw(f"{k} : {v};")

    def open(self, head):
        self.raw(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.raw("}")

    def table(self, kind: str, tmpl: str, t: Table):
        self.open(f"{kind} ({q(tmpl)})")
        self.raw(f"index_1 ({q(', '.join(f6(x) for x in t.index_1))});")
        self.raw(f"index_2 ({q(', '.join(f6(x) for x in t.index_2))});")
        rows = [q(", ".join(f6(x) for x in r)) for r in t.values]
        self.raw("values ( \\")
        for n, r in enumerate(rows):
            self.raw("  " + r + (", \\" if n < len(rows) - 1 else " \\"))
        self.raw(");")
        self.close()

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"
