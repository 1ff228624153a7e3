"""The block's SDC, written from docs/spec.yaml `sdc`, and a strict reader of it.

The reader accepts only the lines the writer produces; any other line is an error, so a test
that compares the written SDC with the specification cannot be fooled by an extra command.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import spec
from ..tech import ToolError

KEYS = ("clock", "clock_period_ns", "input_delay_ns", "output_delay_ns", "input_transition_ns",
        "output_load_pf", "max_transition_ns", "derate_early", "derate_late")


def values() -> dict:
    s = spec.spec()["sdc"]
    missing = [k for k in KEYS if k not in s]
    if missing:
        raise ToolError(f"docs/spec.yaml sdc: missing {missing}")
    return {k: (s[k] if k == "clock" else float(s[k])) for k in KEYS}


def text(v: dict | None = None) -> str:
    v = v or values()
    return "\n".join([
        "# Written by carecomp.block.sdc from docs/spec.yaml (sdc); regenerated on every run, never edited.",
        f"create_clock -name {v['clock']} -period {v['clock_period_ns']:g}",
        f"set_input_delay {v['input_delay_ns']:g} -clock {v['clock']} [all_inputs]",
        f"set_output_delay {v['output_delay_ns']:g} -clock {v['clock']} [all_outputs]",
        f"set_input_transition {v['input_transition_ns']:g} [all_inputs]",
        f"set_load {v['output_load_pf']:g} [all_outputs]",
        f"set_max_transition {v['max_transition_ns']:g} [current_design]",
        f"set_timing_derate -early {v['derate_early']:g}",
        f"set_timing_derate -late {v['derate_late']:g}",
    ]) + "\n"


def write(out: Path, v: dict | None = None) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(v))
    return out


_NUM = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
_LINES = [
    (re.compile(rf"create_clock -name (\S+) -period {_NUM}$"), ("clock", "clock_period_ns")),
    (re.compile(rf"set_input_delay {_NUM} -clock (\S+) \[all_inputs\]$"), ("input_delay_ns", "@clock")),
    (re.compile(rf"set_output_delay {_NUM} -clock (\S+) \[all_outputs\]$"), ("output_delay_ns", "@clock")),
    (re.compile(rf"set_input_transition {_NUM} \[all_inputs\]$"), ("input_transition_ns",)),
    (re.compile(rf"set_load {_NUM} \[all_outputs\]$"), ("output_load_pf",)),
    (re.compile(rf"set_max_transition {_NUM} \[current_design\]$"), ("max_transition_ns",)),
    (re.compile(rf"set_timing_derate -early {_NUM}$"), ("derate_early",)),
    (re.compile(rf"set_timing_derate -late {_NUM}$"), ("derate_late",)),
]


def parse(path: Path) -> dict:
    """The values of an SDC written by write(); an unknown, repeated or missing line is a ToolError."""
    out: dict = {}
    clocks = set()
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        for rx, keys in _LINES:
            m = rx.match(line)
            if not m:
                continue
            for k, g in zip(keys, m.groups()):
                if k == "@clock":
                    clocks.add(g)
                    continue
                if k in out:
                    raise ToolError(f"{path}:{n}: {k} set twice")
                out[k] = g if k == "clock" else float(g)
            break
        else:
            raise ToolError(f"{path}:{n}: unparsed SDC line: {line!r}")
    missing = [k for k in KEYS if k not in out]
    if missing:
        raise ToolError(f"{path}: SDC lacks {missing}")
    if clocks - {out["clock"]}:
        raise ToolError(f"{path}: delays refer to clocks {sorted(clocks)} but the clock is {out['clock']}")
    return out
