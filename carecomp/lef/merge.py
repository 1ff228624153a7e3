"""The merged cell LEF of the library, BUILD/lef/carecomp_sc.lef, read by OpenROAD with the tech LEF.

Each cell LEF is read with carecomp.lef.diff first (a file it cannot read is a ToolError), then its
MACRO ... END <name> block is copied as written. The merged file has the library header and the
macros only: the SITE is defined by the tech LEF.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..tech import ToolError, library
from .diff import read_lef

HEADER = 'VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\n'


def merged_path(build: Path) -> Path:
    return Path(build) / "lef" / f"{library()}.lef"


def macro_block(text: str, name: str) -> str:
    """The lines from 'MACRO name' to 'END name' (inclusive)."""
    m = re.search(rf"^[ \t]*MACRO[ \t]+{re.escape(name)}[ \t]*\n.*?^[ \t]*END[ \t]+{re.escape(name)}[ \t]*$",
                  text, re.S | re.M)
    if not m:
        raise ToolError(f"no MACRO {name} ... END {name} block")
    return m.group(0).strip("\n") + "\n"


def merge(lefs: list, out: Path) -> Path:
    """Write the macros of the given cell LEFs, in the given order, into one library LEF."""
    blocks, seen = [], set()
    for p in lefs:
        macros = read_lef(p)          # raises on a missing or unreadable LEF
        text = Path(p).read_text()
        for name in macros:
            if name in seen:
                raise ToolError(f"MACRO {name} in more than one LEF ({p})")
            seen.add(name)
            blocks.append(macro_block(text, name))
    if not blocks:
        raise ToolError("no cell LEF to merge")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(HEADER + "".join(blocks) + "END LIBRARY\n")
    return out
