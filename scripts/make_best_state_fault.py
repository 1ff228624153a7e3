#!/usr/bin/env python3
"""Rewrite tests/faults/liberty_best_state.patch from the committed tt Liberty and the build's
characterisation results (BUILD/liberty/char_tt.json, one table per sensitising side state).

The patch replaces one timing table of carecomp_sc__xnx2_1 in lib/carecomp_sc__tt_025C_1v80.lib,
which holds the greatest value over the side-input states that sensitise the arc, by the least
over them (the best state instead of the worst). The arc and table kind are the ones whose two
states differ most at the bench point (0.12 ns / 0.058 pF), so the choice is fixed by the cell,
never drawn at random. Run by `python -m carecomp.views update` after the Liberty is copied:

    .venv/bin/python scripts/make_best_state_fault.py --char BUILD/liberty/char_tt.json
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from carecomp.char import libfile as LF          # noqa: E402
from carecomp.char.check import points as bench_points  # noqa: E402
from make_liberty_fault import write_patch               # noqa: E402

CELL = "carecomp_sc__xnx2_1"
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
HEADER = """# DELIBERATE TEST BUG: one timing table of carecomp_sc__xnx2_1 ({rel} -> {pin}, {kind}) in the committed tt Liberty holds the least value over the side-input states that sensitise the arc (the best state) instead of the greatest.
# Applied by tests/test_faults.py to a copy of the cells; never part of the product.
# Written by scripts/make_best_state_fault.py from the committed lib/carecomp_sc__tt_025C_1v80.lib and the characterisation results of the build.
# At the bench point the states read {worst:.4g} ns (worst) and {best:.4g} ns (best).
# Its own reason: the table against the Liberty gate's separate bench, which takes the worst over every sensitising state.
# buf_4 is in the copy as the library driver of xnx2_1's diffusion-driving inputs (their capacitance runs).
# cells: xnx2_1 buf_4
# expect-fail: liberty
# expect-reason: liberty: {rel}->{pin}\\.{kind}@\\S*: Liberty \\S+ vs .*bench
"""


def tables(char: dict, related: str, pin: str, kind: str) -> list:
    """The kind's table of every side state of the arc (lists of rows)."""
    out = [[[p[kind] for p in row] for row in a["points"]]
           for a in char[CELL]["arcs"] if a["related"] == related and a["pin"] == pin]
    if len(out) < 2:
        raise SystemExit(f"{related} -> {pin} of {CELL} has {len(out)} side states; need two")
    return out


def choose(char: dict, i: int, j: int) -> tuple:
    """(related, pin, kind, worst, best): the arc and kind whose states differ most at (i, j)."""
    best = None
    for a in char[CELL]["arcs"]:
        for kind in KINDS:
            ts = tables(char, a["related"], a["pin"], kind)
            vals = [t[i][j] for t in ts]
            score = max(vals) / min(vals)
            key = (score, a["related"], a["pin"], kind)
            if best is None or key > best[0]:
                best = (key, max(vals), min(vals))
    (_, rel, pin, kind), worst, least = best
    return rel, pin, kind, worst, least


def best_state(text: str, char: dict) -> tuple:
    lib = LF.parse(text)
    lc = LF.cells_of(lib)[CELL]
    t0 = None
    for p in lc.sub("pin"):
        for t in p.sub("timing"):
            t0 = LF.table(t, "cell_rise")
            break
        if t0:
            break
    s, c = bench_points()[0]
    i, j = LF.find_index(t0.index_1, s), LF.find_index(t0.index_2, c)
    rel, pin, kind, worst, least = choose(char, i, j)
    ts = tables(char, rel, pin, kind)
    low = [[min(t[r][k] for t in ts) for k in range(len(ts[0][0]))] for r in range(len(ts[0]))]
    lines = text.splitlines(keepends=True)
    k = lc.line - 1
    k = next(n for n in range(k, len(lines)) if re.match(rf'\s*pin\s*\(\s*"{pin}"\s*\)', lines[n]))
    while True:       # the timing group of the related pin inside that pin group
        k = next(n for n in range(k + 1, len(lines)) if re.match(r'\s*timing\s*\(', lines[n]))
        m = next(n for n in range(k, len(lines)) if re.match(r'\s*related_pin\s*:', lines[n]))
        if f'"{rel}"' in lines[m]:
            break
    k = next(n for n in range(k, len(lines)) if re.match(rf'\s*{kind}\s*\(', lines[n]))
    k = next(n for n in range(k, len(lines)) if re.match(r'\s*values\s*\(', lines[n]))
    for r, row in enumerate(low):
        old = [float(x) for x in re.search(r'"([^"]*)"', lines[k + 1 + r]).group(1).split(", ")]
        hi = [max(t[r][q] for t in ts) for q in range(len(row))]
        if any(abs(a - b) > 1e-5 * max(1e-3, abs(b)) for a, b in zip(old, hi)):
            raise SystemExit(f"line {k + 2 + r} does not hold the greatest over the states: {old} vs {hi}")
        lines[k + 1 + r] = re.sub(r'"[^"]*"', '"' + ", ".join(LF.f6(x) for x in row) + '"',
                                  lines[k + 1 + r], count=1)
    return "".join(lines), dict(rel=rel, pin=pin, kind=kind, worst=worst, best=least)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", default=str(ROOT / "lib" / "carecomp_sc__tt_025C_1v80.lib"))
    ap.add_argument("--char", required=True, help="BUILD/liberty/char_tt.json of the same run")
    ap.add_argument("--out", default=str(ROOT / "tests" / "faults" / "liberty_best_state.patch"))
    a = ap.parse_args(argv)
    lib = Path(a.lib)
    text = lib.read_text()
    new, info = best_state(text, json.loads(Path(a.char).read_text()))
    write_patch(lib, text, new, HEADER.format(**info), Path(a.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
