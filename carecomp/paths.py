"""Committed reports name files by their path inside the build folder, never by a path of the
machine that made them.

machine_free(text, build) rewrites the absolute paths a verdict carries:
  <build>/cells/inv_2/x.rpt   -> cells/inv_2/x.rpt       (the path inside the build folder)
  <repository>/cells/inv_2/y  -> cells/inv_2/y           (the path inside the repository)
  $PDK_ROOT/..., $FLOW_HOME/...                          (the kit and the flow by their variables)
absolute_paths(text) lists what is left that still looks like a machine path (the report writer
refuses to write a report that holds one).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from . import ROOT

_ABS = re.compile(r"(?<![\w.$])/(?:[\w.+-]+/)+[\w.+#-]*")


def _roots(build: Path) -> list:
    """(absolute prefix, replacement) pairs, the longest prefix first."""
    pairs = []
    for var in ("PDK_ROOT", "FLOW_HOME"):
        v = os.environ.get(var)
        if v:
            pairs.append((str(Path(v).resolve()), f"${var}"))
            pairs.append((str(Path(v)), f"${var}"))
    for p, rep in ((Path(build), ""), (ROOT, "")):
        pairs.append((str(p.resolve()), rep))
        pairs.append((str(p.absolute()), rep))
    return sorted(set(pairs), key=lambda x: -len(x[0]))


def machine_free(text: str, build: Path) -> str:
    for prefix, rep in _roots(build):
        if rep:
            text = text.replace(prefix, rep)
        else:
            text = text.replace(prefix + "/", "").replace(prefix, ".")
    return text


def absolute_paths(text: str) -> list:
    return sorted(set(_ABS.findall(text)))
