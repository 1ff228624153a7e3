"""Listed misses: failing verdicts that UNMET.md lists, which do not fail CI.

A figure the product does not yet meet stays in as a failing verdict; it is never skipped and
never turned into a pass. Such a verdict is a *listed miss* when UNMET.md's section
"## Listed misses of the gates" holds a row naming its step and subject exactly:

    | step | subject | figure | reason |
    |---|---|---|---|
    | sim | carecomp_sc__xnx2_1.function_corners | sf -40 C: X at 1.0 V ... | ... |

Only the verdict kinds that docs/spec.yaml `listable_misses` names may be listed (per step, the
subject suffixes: the function-only corners, the specification's targets); a sign-off gate (DRC,
LVS, the tt/ss functional check, LEF, Liberty, the block) can never be listed. The judgement:
  - a failing verdict that is listed and listable: a listed miss (printed, CI stays green);
  - a failing verdict that is not listed, or listed but not listable: a failure;
  - a listed row whose verdict passes, or whose verdict does not exist: a failure (the list
    must say what is missed now, not what was missed once);
  - a section that is missing, or a row that cannot be read: a failure.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from . import spec as specmod

UNMET_FILE = ROOT / "UNMET.md"
SECTION = "## Listed misses of the gates"
HEAD = ["step", "subject", "figure", "reason"]


class ListError(ValueError):
    """UNMET.md's list of misses cannot be read."""


def listable() -> dict:
    """{step: [subject suffixes]} from docs/spec.yaml listable_misses."""
    data = specmod.spec().get("listable_misses")
    if not isinstance(data, dict) or not data:
        raise ListError("docs/spec.yaml has no listable_misses")
    return {str(k): [str(s) for s in v] for k, v in data.items()}


def is_listable(step: str, subject: str, allowed: dict) -> bool:
    return any(subject.endswith(s) for s in allowed.get(step, []))


def _cells(line: str) -> list:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def parse(text: str) -> dict:
    """{(step, subject): row text} of the section's table (the section must be there)."""
    lines = text.splitlines()
    try:
        i = next(k for k, ln in enumerate(lines) if ln.strip() == SECTION)
    except StopIteration:
        raise ListError(f"UNMET.md has no section {SECTION!r}") from None
    body = []
    for ln in lines[i + 1:]:
        if ln.startswith("## "):
            break
        if ln.strip().startswith("|"):
            body.append(ln)
    if len(body) < 2 or [c.lower() for c in _cells(body[0])] != HEAD:
        raise ListError(f"the table under {SECTION!r} must have the columns {HEAD}")
    if not re.fullmatch(r"\|?(\s*:?-+:?\s*\|)+\s*:?-*:?\s*\|?", body[1].strip()):
        raise ListError(f"the table under {SECTION!r} has no separator line")
    out = {}
    for ln in body[2:]:
        c = _cells(ln)
        if len(c) != 4 or not c[0] or not c[1] or not c[2] or not c[3]:
            raise ListError(f"unreadable row under {SECTION!r}: {ln.strip()!r}")
        key = (c[0], c[1].strip("`"))
        if key in out:
            raise ListError(f"row listed twice: {key}")
        out[key] = ln.strip()
    return out


def read(path: Path = UNMET_FILE) -> dict:
    p = Path(path)
    if not p.is_file():
        raise ListError(f"{p.name} is missing")
    return parse(p.read_text())


@dataclass
class Judgement:
    failing: list = field(default_factory=list)     # verdict lines that fail CI
    listed: list = field(default_factory=list)      # verdict lines that are listed misses
    errors: list = field(default_factory=list)      # list rows that are wrong (stale, not listable)

    @property
    def passed(self) -> bool:
        return not self.failing and not self.errors


def judge(verdicts: list, rows: dict, allowed: dict, steps: list | None = None,
          require_all: bool = True) -> Judgement:
    """verdicts: every Verdict of the steps judged (`steps`: those steps; rows of other steps are
    left alone). rows: parse()'s {(step, subject): text}; allowed: listable(). require_all=False
    (a run over some of the cells) leaves alone a listed row whose verdict was not written."""
    j = Judgement()
    seen = {}
    for v in verdicts:
        seen[(v.step, v.subject)] = v
        if v.passed:
            continue
        key = (v.step, v.subject)
        if key in rows and is_listable(v.step, v.subject, allowed):
            j.listed.append("MISS (listed on UNMET.md) " + v.line()[len("FAIL "):])
        else:
            j.failing.append(v.line())
    for key in rows:
        step, subject = key
        if steps is not None and step not in steps:
            continue
        if not is_listable(step, subject, allowed):
            j.errors.append(f"UNMET.md lists {step} {subject}, which is not a listable verdict "
                            f"(docs/spec.yaml listable_misses)")
        elif key not in seen:
            if require_all:
                j.errors.append(f"UNMET.md lists {step} {subject}, but the flow wrote no such verdict")
        elif seen[key].passed:
            j.errors.append(f"UNMET.md lists {step} {subject} as a miss, but it passes now: "
                            f"take the row off")
    return j


def judge_build(build: Path, steps: list, unmet: Path = UNMET_FILE, require_all: bool = True) -> Judgement:
    """Every verdict written under BUILD/verdicts/<step>/ for the steps, against UNMET.md."""
    from .verdict import Verdict
    vs, unreadable = [], []
    for s in steps:
        d = Path(build) / "verdicts" / s
        for f in sorted(d.glob("*.json")) if d.is_dir() else []:
            try:
                vs.append(Verdict.read(f))
            except Exception as e:                      # a garbled verdict fails, never passes
                unreadable.append(f"FAIL {s}: unreadable verdict {f.name}: {type(e).__name__}")
    try:
        rows, allowed = read(unmet), listable()
    except ListError as e:
        j = judge(vs, {}, {}, steps, require_all)
        j.errors.append(str(e))
    else:
        j = judge(vs, rows, allowed, steps, require_all)
    j.failing += unreadable
    return j
