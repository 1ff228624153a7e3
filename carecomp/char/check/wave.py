"""Waveforms written by ngspice (`set filetype=ascii`, `write`), read and measured in Python.

read_raw(path) -> {"plot": name, "vectors": {name: [values]}}  (names lower case; time first)
crossings(t, v, level, rising)   every time v crosses level in that direction, linearly
                                 interpolated between the written points
at(t, v, x)                      v at time x, linearly interpolated
integral(t, y, a, b)             trapezoid integral of y over [a, b] (ends interpolated)

Anything the reader cannot read (no file, a header or point count that does not match the data,
a value that is not a finite number) raises carecomp.tech.ToolError.
"""
from __future__ import annotations

import math
from bisect import bisect_left, bisect_right
from pathlib import Path

from ...tech import ToolError


def read_raw(path: Path) -> dict:
    p = Path(path)
    if not p.is_file():
        raise ToolError(f"waveform file missing: {p.name} (ngspice wrote no data)")
    lines = p.read_text(errors="replace").splitlines()
    head, k = {}, 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        if ":" in lines[k]:
            a, b = lines[k].split(":", 1)
            head[a.strip().lower()] = b.strip()
        k += 1
    try:
        nvar = int(head["no. variables"])
        npts = int(head["no. points"])
    except (KeyError, ValueError):
        raise ToolError(f"{p.name}: no variable or point count in the header") from None
    if "real" not in head.get("flags", ""):
        raise ToolError(f"{p.name}: flags {head.get('flags')!r}, not real (write with filetype=ascii)")
    names = []
    for ln in lines[k + 1:k + 1 + nvar]:
        w = ln.split()
        if len(w) < 2:
            raise ToolError(f"{p.name}: unparsed variable line {ln!r}")
        names.append(w[1].lower())
    k += 1 + nvar
    if k >= len(lines) or not lines[k].startswith("Values:"):
        raise ToolError(f"{p.name}: no 'Values:' after the {nvar} variables")
    words = " ".join(lines[k + 1:]).split()
    if len(words) != npts * (nvar + 1):
        raise ToolError(f"{p.name}: {len(words)} numbers, not {npts} points x ({nvar} + index) (cut short?)")
    cols = [[] for _ in names]
    for n in range(npts):
        row = words[n * (nvar + 1):(n + 1) * (nvar + 1)]
        if row[0] != str(n):
            raise ToolError(f"{p.name}: point {row[0]} where {n} was expected")
        for c, w in enumerate(row[1:]):
            try:
                x = float(w)
            except ValueError:
                x = math.nan
            if not math.isfinite(x):
                raise ToolError(f"{p.name}: {names[c]} is {w!r} at point {n}")
            cols[c].append(x)
    return {"plot": head.get("plotname", ""), "vectors": dict(zip(names, cols))}


def vector(raw: dict, name: str) -> list:
    v = raw["vectors"].get(name.lower())
    if v is None:
        raise ToolError(f"no vector {name} in the waveform (have {sorted(raw['vectors'])})")
    return v


def crossings(t: list, v: list, level: float, rising: bool) -> list:
    out = []
    for k in range(len(t) - 1):
        a, b = v[k], v[k + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(t[k] + (level - a) * (t[k + 1] - t[k]) / (b - a))
    return out


def _inside(t: list, x: float) -> float:
    """x, moved onto the waveform's ends when it lies past them by rounding only (1e-9 of the span)."""
    eps = 1e-9 * (t[-1] - t[0]) if t else 0.0
    if not t or x < t[0] - eps or x > t[-1] + eps:
        raise ToolError(f"time {x:.4g} s lies outside the waveform")
    return min(max(x, t[0]), t[-1])


def at(t: list, v: list, x: float) -> float:
    x = _inside(t, x)
    k = bisect_left(t, x)
    if t[k] == x:
        return v[k]
    return v[k - 1] + (v[k] - v[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])


def integral(t: list, y: list, a: float, b: float) -> float:
    """Trapezoid rule over the written points inside [a, b], with both ends interpolated."""
    try:
        a, b = _inside(t, a), _inside(t, b)
    except ToolError:
        raise ToolError(f"integration window {a:.4g}-{b:.4g} s lies outside the waveform") from None
    if not a < b:
        raise ToolError(f"integration window {a:.4g}-{b:.4g} s is empty")
    i, j = bisect_right(t, a), bisect_left(t, b)
    xs = [a] + t[i:j] + [b]
    ys = [at(t, y, a)] + y[i:j] + [at(t, y, b)]
    return sum((xs[n + 1] - xs[n]) * (ys[n + 1] + ys[n]) / 2 for n in range(len(xs) - 1))
