"""Magic DRC, full rule style (step "drc_magic").

magic_drc(gds, top, rundir) runs carecomp/tcl/magic_drc.tcl in Magic with the kit's rcfile:
gds read, drc style drc(full), load top, select top cell (drc listall only reports errors under
the box), expand, drc check, drc catchup, drc listall why. The violation count is the number of
error boxes summed over the rules (Magic's "error tiles" count is not used). A GDS coordinate off
Magic's grid is snapped on read with only a warning ("off lambda grid"): that warning is a failure
here too (the KLayout deck's offgrid rules are the main check of the grid).

run(ctx) checks, for each cell of ctx.cells, its tap sandwich tit_<folder> (tap | cell | tap; a tap
cell is checked as the bread of every sandwich), and once the two-row abutment array abut_array
(the second row mirrored), as written by carecomp.layout.build.arrays(ctx).
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import spec, tools
from ..tech import ToolError
from ..verdict import Verdict, fail

STEP = "drc_magic"
TCL = Path(__file__).resolve().parent.parent / "tcl" / "magic_drc.tcl"
LISTING = "magic_drc.listing"
LOG = "magic_drc.log"
OFFGRID = re.compile(r"off lambda grid", re.IGNORECASE)
READ_ERROR = re.compile(r"^\s*Error while reading|read error", re.IGNORECASE)
ABUT_ARRAY = "abut_array"


@dataclass
class Listing:
    """What the Tcl wrote: per rule the box count and the first box (um)."""
    top: str
    rules: dict = field(default_factory=dict)       # rule -> box count
    first: dict = field(default_factory=dict)       # rule -> (x1, y1, x2, y2) um

    @property
    def total(self) -> int:
        return sum(self.rules.values())


def parse_listing(text: str, top: str) -> Listing:
    """Read the listing of magic_drc.tcl strictly: BEGIN, RULE lines, END with the same total.
    Anything else (a missing marker, an unknown line, a count that does not add up) is a ToolError."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise ToolError("Magic DRC listing is empty")
    if lines[0].split()[:3] == ["CCDRC", "NOCELL", top]:
        raise ToolError(f"the GDS holds no cell named {top}")
    head = lines[0].split()
    if len(head) != 4 or head[:2] != ["CCDRC", "BEGIN"] or head[2] != top:
        raise ToolError(f"Magic DRC listing does not start with 'CCDRC BEGIN {top}': {lines[0]!r}")
    try:
        scale = float(head[3])
    except ValueError:
        raise ToolError(f"Magic DRC listing: unreadable unit in {lines[0]!r}") from None
    if not scale > 0:
        raise ToolError(f"Magic DRC listing: unit {scale} is not positive")
    tail = lines[-1].split()
    if len(lines) < 2 or len(tail) != 4 or tail[:2] != ["CCDRC", "END"] or tail[2] != top:
        raise ToolError(f"Magic DRC listing has no 'CCDRC END {top}' line (truncated?)")
    lst = Listing(top)
    for ln in lines[1:-1]:
        f = ln.split(None, 7)
        if len(f) != 8 or f[:2] != ["CCDRC", "RULE"]:
            raise ToolError(f"Magic DRC listing: unparsed line {ln!r}")
        try:
            n = int(f[2])
            box = tuple(round(float(v) * scale, 4) for v in f[3:7])
        except ValueError:
            raise ToolError(f"Magic DRC listing: unparsed numbers in {ln!r}") from None
        rule = f[7].strip()
        if n <= 0:
            raise ToolError(f"Magic DRC listing: rule with {n} boxes: {ln!r}")
        lst.rules[rule] = lst.rules.get(rule, 0) + n
        lst.first.setdefault(rule, box)
    try:
        total = int(tail[3])
    except ValueError:
        raise ToolError(f"Magic DRC listing: unreadable total in {lines[-1]!r}") from None
    if total != lst.total:
        raise ToolError(f"Magic DRC listing: END total {total} differs from the rule lines' {lst.total}")
    return lst


def drc_style() -> str:
    return str(spec.spec()["drc"]["magic_style"])


def offgrid_warnings(log_text: str) -> list:
    """Magic's warnings that it snapped input coordinates to its grid."""
    return [ln.strip() for ln in log_text.splitlines() if OFFGRID.search(ln)]


def write_report(path: Path, lst: Listing, snapped: list) -> None:
    rows = [f"# Magic {drc_style()} of {lst.top}: {lst.total} error boxes",
            "# rule\tboxes\tfirst box x1 y1 x2 y2 (um)"]
    for rule in sorted(lst.rules):
        rows.append(f"{rule}\t{lst.rules[rule]}\t" + " ".join(f"{v:g}" for v in lst.first[rule]))
    rows += [f"# input snapped to Magic's grid: {s}" for s in snapped]
    path.write_text("\n".join(rows) + "\n")


def magic_drc(gds, top: str, rundir, subject: str | None = None) -> Verdict:
    """Magic drc(full) of cell `top` in `gds`; run files in `rundir`. Never raises."""
    subject = subject or top
    rundir = Path(rundir).resolve()
    gds = Path(gds).resolve()
    try:
        rundir.mkdir(parents=True, exist_ok=True)
        if not gds.is_file():
            raise ToolError(f"GDS file missing: {gds}")
        out = rundir / LISTING
        if out.exists():
            out.unlink()
        style = drc_style()
        env = {"CC_GDS": str(gds), "CC_TOP": top, "CC_OUT": str(out), "CC_DRC_STYLE": style}
        tools.magic(TCL, rundir, LOG, env=env, check=True)
        log = (rundir / LOG).read_text(errors="replace")
        broken = [ln.strip() for ln in log.splitlines() if READ_ERROR.search(ln)]
        if broken:
            raise ToolError(f"Magic could not read {gds.name}: {broken[0]}")
        if not out.is_file():
            raise ToolError(f"Magic wrote no DRC listing (see {rundir / LOG})")
        lst = parse_listing(out.read_text(errors="replace"), top)
        if f'DRC style is now "{style}"' not in log:
            raise ToolError(f"Magic did not confirm the DRC style {style} (see {rundir / LOG})")
        snapped = offgrid_warnings(log)
    except (ToolError, OSError) as e:
        return fail(STEP, subject, str(e), str(rundir / LOG))
    report = rundir / f"{top}.magic_drc.rpt"
    write_report(report, lst, snapped)
    limit = int(spec.spec()["drc"]["max_violations"])
    reasons = [f"{n} x {rule} (first box {' '.join(f'{v:g}' for v in lst.first[rule])} um)"
               for rule, n in sorted(lst.rules.items())]
    if snapped:
        reasons.append(f"input off Magic's grid, snapped on read: {snapped[0]}"
                       + (f" (+{len(snapped) - 1} more)" if len(snapped) > 1 else ""))
    passed = lst.total <= limit and not snapped
    if lst.total > limit:
        reasons.insert(0, f"{lst.total} DRC error boxes (limit {limit})")
    figures = {"violations": lst.total, "rules": dict(lst.rules), "offgrid_snapped": len(snapped),
               "report": str(report)}
    return Verdict(STEP, subject, passed, figures, str(report), reasons)


# ---- the step: tap sandwiches and the abutment array ------------------------------------------

def subjects(ctx, step: str) -> list:
    """[(subject, gds or None, rundir, reason-if-missing)]: the tap sandwich tit_<folder> of each
    cell of ctx.cells (a tap cell has none: it is the bread of every sandwich and of the array)
    and the abutment array, as carecomp.layout.build.arrays(ctx) writes them."""
    try:
        from ..layout.build import arrays
        have = {top: Path(p) for top, p in arrays(ctx)}
        why = "carecomp.layout.build.arrays(ctx) returned no such array"
    except Exception as e:          # the arrays could not be made: every subject fails
        have, why = {}, f"arrays not available: {type(e).__name__}: {e}"
    out = [(f"tit_{c.folder}", have.get(f"tit_{c.folder}"), ctx.cell_dir(c) / step, why)
           for c in ctx.cells if c.kind != "tap" or f"tit_{c.folder}" in have]
    out.append((ABUT_ARRAY, have.get(ABUT_ARRAY), Path(ctx.build) / "arrays" / step / ABUT_ARRAY, why))
    return out


def run_gate(ctx, step: str, check) -> list:
    """check(gds, top, rundir, subject) over the subjects, ctx.jobs tool runs at a time."""
    subj = subjects(ctx, step)
    verdicts = {top: fail(step, top, f"{top}: {why}") for top, gds, _, why in subj if gds is None}
    jobs = [(gds, top, rundir, top) for top, gds, rundir, _ in subj if gds is not None]
    with ThreadPoolExecutor(max_workers=max(1, int(ctx.jobs))) as ex:
        for v in ex.map(lambda a: check(*a), jobs):
            verdicts[v.subject] = v
    return [verdicts[top] for top, *_ in subj]


def run(ctx) -> list:
    return run_gate(ctx, STEP, magic_drc)
