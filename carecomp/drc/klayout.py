"""The kit's KLayout DRC deck (step "drc_klayout").

klayout_drc(gds, top, rundir) runs
    klayout -b -r <kit sky130A_mr.drc> -rd input=GDS -rd top_cell=TOP -rd report=RUNDIR/TOP.lyrdb
            -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1
(the switches are docs/spec.yaml drc.klayout_switches; every path is absolute, because the deck
resolves a relative report path against the input's folder) and reads the .lyrdb report with
xml.etree: the violation count is the sum of <multiplicity> over the <item>s. A report with no
rule category is a failure: with no switch on the deck runs no rule and reports nothing.

run(ctx) checks the same subjects as the Magic gate (carecomp.drc.magic.subjects).
"""
from __future__ import annotations

import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .. import spec, tools
from ..tech import ToolError, klayout_deck
from ..verdict import Verdict, fail
from .magic import run_gate

STEP = "drc_klayout"
LOG = "klayout_drc.log"
THREADS = 1          # one thread per run; runs go in parallel as separate processes


@dataclass
class Lyrdb:
    categories: list = field(default_factory=list)    # every rule category the deck defined
    counts: dict = field(default_factory=dict)        # category -> violations (sum of multiplicity)
    first: dict = field(default_factory=dict)         # category -> first value (geometry text)

    @property
    def total(self) -> int:
        return sum(self.counts.values())


def _category_names(node) -> list:
    """Names of the <category> elements under a <categories> element, sub-categories included
    (as parent.child, the name an item's <category> uses)."""
    names = []
    for cat in node.findall("category"):
        name = (cat.findtext("name") or "").strip()
        if not name:
            raise ToolError("KLayout report: a rule category without a name")
        names.append(name)
        sub = cat.find("categories")
        if sub is not None:
            names += [f"{name}.{n}" for n in _category_names(sub)]
    return names


def parse_lyrdb(text: str) -> Lyrdb:
    """Read a KLayout report database strictly; an unreadable report or one with no rule
    category is a ToolError."""
    if not text.strip():
        raise ToolError("KLayout report is empty")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ToolError(f"KLayout report unreadable (truncated?): {e}") from None
    if root.tag != "report-database":
        raise ToolError(f"KLayout report: root element is <{root.tag}>, not <report-database>")
    cats = root.find("categories")
    if cats is None:
        raise ToolError("KLayout report has no <categories> section")
    db = Lyrdb(categories=_category_names(cats))
    if not db.categories:
        raise ToolError("KLayout report has 0 rule categories: the deck ran no rule "
                        "(are the feol/beol/offgrid switches on?)")
    items = root.find("items")
    if items is None:
        raise ToolError("KLayout report has no <items> section")
    known = set(db.categories)
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip().replace("'", "")
        if not cat:
            raise ToolError("KLayout report: an item without a category")
        if cat not in known:
            raise ToolError(f"KLayout report: item of undeclared category {cat!r}")
        mult = (it.findtext("multiplicity") or "1").strip()
        try:
            n = int(mult)
        except ValueError:
            raise ToolError(f"KLayout report: unreadable multiplicity {mult!r} of {cat}") from None
        if n < 1:
            raise ToolError(f"KLayout report: multiplicity {n} of {cat}")
        db.counts[cat] = db.counts.get(cat, 0) + n
        db.first.setdefault(cat, (it.findtext("values/value") or "").strip())
    return db


def write_summary(path: Path, top: str, db: Lyrdb, lyrdb: Path) -> None:
    rows = [f"# KLayout {klayout_deck().name} of {top}: {db.total} violations in "
            f"{len(db.categories)} rule categories ({lyrdb.name})",
            "# category\tcount\tfirst"]
    rows += [f"{c}\t{n}\t{db.first[c]}" for c, n in sorted(db.counts.items())]
    path.write_text("\n".join(rows) + "\n")


def command(deck: Path, gds: Path, top: str, report: Path) -> list:
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}"]
    for sw in spec.spec()["drc"]["klayout_switches"]:
        cmd += ["-rd", f"{sw}=1"]
    return cmd + ["-rd", f"thr={THREADS}"]


def _log_reason(log: Path) -> str:
    """The deck's own words for a failed run (e.g. a top cell not in the input)."""
    try:
        for ln in log.read_text(errors="replace").splitlines():
            if "not found" in ln or "ERROR" in ln or "Error" in ln:
                return ln.strip()
    except OSError:
        pass
    return ""


def klayout_drc(gds, top: str, rundir, subject: str | None = None) -> Verdict:
    """The kit deck with feol, beol and offgrid on, over cell `top` of `gds`. Never raises."""
    subject = subject or top
    rundir = Path(rundir).resolve()
    gds = Path(gds).resolve()
    report = rundir / f"{top}.lyrdb"
    try:
        rundir.mkdir(parents=True, exist_ok=True)
        if not gds.is_file():
            raise ToolError(f"GDS file missing: {gds}")
        deck = klayout_deck()
        if report.exists():
            report.unlink()
        p = tools.run(command(deck, gds, top, report), rundir, LOG)
        if p.returncode != 0:
            why = _log_reason(rundir / LOG)
            raise ToolError(f"klayout exited {p.returncode}" + (f": {why}" if why else "")
                            + f" (see {rundir / LOG})")
        if not report.is_file():
            raise ToolError(f"klayout wrote no report {report} (see {rundir / LOG})")
        db = parse_lyrdb(report.read_text(errors="replace"))
        summary = rundir / f"{top}.klayout_drc.rpt"
        write_summary(summary, top, db, report)
    except (ToolError, OSError) as e:
        return fail(STEP, subject, str(e), str(report))
    limit = int(spec.spec()["drc"]["max_violations"])
    reasons = [f"{n} x {c} (first: {db.first[c]})" for c, n in sorted(db.counts.items())]
    if db.total > limit:
        reasons.insert(0, f"{db.total} KLayout DRC violations (limit {limit})")
    figures = {"violations": db.total, "categories": len(db.categories), "rules": dict(db.counts),
               "report": str(report)}
    return Verdict(STEP, subject, db.total <= limit, figures, str(report), reasons)


def run(ctx) -> list:
    return run_gate(ctx, STEP, klayout_drc)
