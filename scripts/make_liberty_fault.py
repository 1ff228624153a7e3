#!/usr/bin/env python3
"""Rewrite tests/faults/liberty_delay_halved.patch from the committed tt Liberty.

The patch halves one cell_rise value of carecomp_sc__inv_2 (the entry at the bench point,
0.12 ns / 0.058 pF) in lib/carecomp_sc__tt_025C_1v80.lib. Run it after every `make
update-views` so the patch keeps applying to the regenerated file:

    .venv/bin/python scripts/make_liberty_fault.py [--lib lib/carecomp_sc__tt_025C_1v80.lib]
"""
from __future__ import annotations

import argparse
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from carecomp.char import libfile as LF          # noqa: E402
from carecomp.char.check import points as bench_points  # noqa: E402

CELL = "inv_2"
HEADER = r"""# DELIBERATE TEST BUG: halves one cell_rise value of carecomp_sc__inv_2 (the entry at 0.12 ns / 0.058 pF) in the committed tt Liberty.
# Applied by tests/test_faults.py to a copy of the cells; never part of the product.
# Written by scripts/make_liberty_fault.py from the committed lib/carecomp_sc__tt_025C_1v80.lib.
# Its own reason: the committed cell_rise against the Liberty gate's separate bench.
# cells: inv_2
# expect-fail: liberty
# expect-reason: liberty: cell_rise\S*: Liberty \S+ vs .*bench
"""


def halve(text: str, cell: str) -> str:
    """The text with the bench-point cell_rise entry of the cell's first arc halved."""
    lib = LF.parse(text)
    cells = LF.cells_of(lib)
    if cell not in cells:
        raise SystemExit(f"{cell} is not in the Liberty file")
    lc = cells[cell]
    out_pin = next(p for p in lc.sub("pin") if p.attr("direction") == "output")
    timing = out_pin.sub("timing")[0]
    tab = LF.table(timing, "cell_rise")
    s, c = bench_points()[0]
    i, j = LF.find_index(tab.index_1, s), LF.find_index(tab.index_2, c)
    lines = text.splitlines(keepends=True)
    # locate the cell_rise group of that timing group by walking the text from the cell's line
    start = lc.line - 1
    k = next(n for n in range(start, len(lines)) if re.match(r'\s*timing\s*\(', lines[n]))
    k = next(n for n in range(k, len(lines)) if re.match(r'\s*cell_rise\s*\(', lines[n]))
    k = next(n for n in range(k, len(lines)) if re.match(r'\s*values\s*\(', lines[n]))
    row = k + 1 + i
    vals = re.search(r'"([^"]*)"', lines[row]).group(1).split(", ")
    old = float(vals[j])
    if abs(old - tab.values[i][j]) > 1e-12:
        raise SystemExit(f"the text at line {row + 1} does not hold the table entry {tab.values[i][j]}")
    vals[j] = LF.f6(old / 2)
    lines[row] = re.sub(r'"[^"]*"', '"' + ", ".join(vals) + '"', lines[row], count=1)
    return "".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", default=str(ROOT / "lib" / "carecomp_sc__tt_025C_1v80.lib"))
    ap.add_argument("--out", default=str(ROOT / "tests" / "faults" / "liberty_delay_halved.patch"))
    a = ap.parse_args(argv)
    lib = Path(a.lib)
    text = lib.read_text()
    write_patch(lib, text, halve(text, f"carecomp_sc__{CELL}"), HEADER, Path(a.out))
    return 0


def write_patch(lib: Path, text: str, new: str, header: str, out: Path) -> None:
    """The fault patch: its header, then the unified diff of the Liberty file `lib` (text) to new,
    named by its path in the repository (also used by scripts/make_best_state_fault.py)."""
    rel = f"lib/{lib.name}"
    diff = difflib.unified_diff(text.splitlines(keepends=True), new.splitlines(keepends=True),
                                f"a/{rel}", f"b/{rel}", n=3)
    out.write_text(header + "".join(diff))
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
