"""The block's tech LEF, written at run time from the kit's sky130_fd_sc_hd nominal tech LEF.

The kit file is read, never copied into the repository. Two things change:
  * the kit's SITE blocks (unithd, unithddbl) are replaced by the rule table's site
    (carecomp_site, 0.48 x 3.33, CLASS CORE, SYMMETRY Y);
  * each routing layer's PITCH and OFFSET are set from the rule table's `tracks` (the
    preferred direction's pitch: y for a horizontal layer, x for a vertical one; li1 gets
    both), so met1 has the template's 0.37 um pitch.
Layers, rules, vias and RC figures stay the kit's.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import tech
from ..tech import ToolError

KIT_TLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

_SITE_BLOCK = re.compile(r"^SITE\s+(\S+)\s*\n.*?^END\s+\1\s*\n", re.S | re.M)
_LAYER_BLOCK = re.compile(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1[ \t]*$", re.S | re.M)


def kit_tlef() -> Path:
    return tech.kit_file(KIT_TLEF)


def site_block() -> str:
    s = tech.template()["site"]
    return (f"SITE {s['name']}\n  SYMMETRY Y ;\n  CLASS CORE ;\n"
            f"  SIZE {s['width']:.3f} BY {s['height']:.3f} ;\nEND {s['name']}\n")


def _fmt(v: float) -> str:
    return f"{float(v):.3f}".rstrip("0").rstrip(".")


def _layer_pitch(name: str, body: str) -> str:
    """Set PITCH/OFFSET of one routing layer from the template's tracks."""
    tr = tech.template()["tracks"].get(name)
    if tr is None or "TYPE ROUTING" not in body:
        return body
    m = re.search(r"DIRECTION\s+(HORIZONTAL|VERTICAL)", body)
    if not m:
        raise ToolError(f"kit tech LEF: routing layer {name} has no DIRECTION")
    if name == "li1":            # the kit gives li1 an x and a y pitch
        pitch = f"PITCH {_fmt(tr['x_pitch'])} {_fmt(tr['y_pitch'])} ;"
        offset = f"OFFSET {_fmt(tr['x_offset'])} {_fmt(tr['y_offset'])} ;"
    elif m.group(1) == "HORIZONTAL":
        pitch, offset = f"PITCH {_fmt(tr['y_pitch'])} ;", f"OFFSET {_fmt(tr['y_offset'])} ;"
    else:
        pitch, offset = f"PITCH {_fmt(tr['x_pitch'])} ;", f"OFFSET {_fmt(tr['x_offset'])} ;"
    body, n1 = re.subn(r"^[ \t]*PITCH\s+[^;]*;", "  " + pitch, body, count=1, flags=re.M)
    body, n2 = re.subn(r"^[ \t]*OFFSET\s+[^;]*;", "  " + offset, body, count=1, flags=re.M)
    if n1 != 1 or n2 != 1:
        raise ToolError(f"kit tech LEF: no PITCH/OFFSET line in routing layer {name}")
    return body


def transform(text: str) -> str:
    """The kit tech LEF text -> ours (pure function: tested on its own)."""
    sites = _SITE_BLOCK.findall(text)
    if "unithd" not in sites:
        raise ToolError(f"kit tech LEF has no SITE unithd (sites found: {sites})")
    first = True

    def site_sub(m):
        nonlocal first
        out = site_block() if first else ""
        first = False
        return out
    text = _SITE_BLOCK.sub(site_sub, text)
    text = _LAYER_BLOCK.sub(lambda m: f"LAYER {m.group(1)}\n{_layer_pitch(m.group(1), m.group(2))}END {m.group(1)}",
                            text)
    pitch = met1_pitch(text)
    if abs(pitch - float(tech.template()["met1_pitch"])) > 1e-9:
        raise ToolError(f"tech LEF met1 pitch {pitch} differs from the rule table's {tech.template()['met1_pitch']}")
    return "# Written by carecomp.block.techlef from the kit's sky130_fd_sc_hd__nom.tlef:\n" \
           "# SITE and routing pitches from carecomp/template.yaml.\n" + text


def met1_pitch(text: str) -> float:
    for m in _LAYER_BLOCK.finditer(text):
        if m.group(1) == "met1":
            p = re.search(r"PITCH\s+([\d.]+)", m.group(2))
            if p:
                return float(p.group(1))
    raise ToolError("tech LEF has no met1 PITCH")


def sites(text: str) -> dict:
    """{site name: (width, height)} of a LEF text."""
    out = {}
    for m in _SITE_BLOCK.finditer(text):
        sz = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(0))
        out[m.group(1)] = (float(sz.group(1)), float(sz.group(2))) if sz else None
    return out


def write(out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(transform(kit_tlef().read_text()))
    return out
