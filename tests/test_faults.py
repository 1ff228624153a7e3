"""The fixed list of planted faults: each patch in tests/faults/ is applied to a copy of the cells
(never a switch in the product) and must be caught by the gates its header names, for the reason
its header names, while the gates it names as passing still pass.

A patch's header (comment lines before the diff; the first says `# DELIBERATE TEST BUG`):
    # cells: <cell folders the steps run on>
    # expect-fail: <steps that must fail>
    # expect-pass: <steps that must pass>
    # expect-reason: <step>: <regular expression>    (one or more per expect-fail step)
    # regenerate-views: yes | no                     (default no)
    # observe: <steps run and printed, neither passed nor failed by the test>
A step counts as catching the fault only when one of its failing verdicts carries a reason that
matches each of the step's expect-reason expressions (re.search on each reason string): a step
that fails for another reason only does not count.

regenerate-views: yes marks a fault that must be a consistent design failing one gate alone (the
LVS-alone cases lvs_width and lvs_port_swap). The copy then holds the damaged cell and the cells
that are not of kind logic (the tap cell is the bread of the DRC test structures; tap and fill have
no arc to characterise), so one logic cell is characterised. On it the test runs the gds, extract,
lef and liberty steps into a build folder of its own, copies the regenerated views over the
copy's committed ones with `python -m carecomp.views update --build <that build> --lib-dir
<copy>/lib --cells-dir <copy>/cells` (checking that every file it writes is inside the copy and
that the repository's cells/, lib/ and tests/faults/ are unchanged), and then runs every cell
step of carecomp.flow (all but block) on the whole copy in a fresh build folder: the header must
name each of them, the damaged gate in expect-fail and every other one in expect-pass.

The block step is not run for these cases. It is the design-level gate over the spine, which
instances every logic cell: the copy would have to hold and recharacterise every cell (the
Liberty step twice per cell, regeneration and gate) and route the block, for each case. Its own
LVS verdict (spine.lvs) reads the same hand-written cell schematics as the cell LVS, so it would
be expected to fail with it; its P&R, DRC, RC and STA verdicts are not checked on these designs
(listed on UNMET.md).
"""
from __future__ import annotations

import hashlib
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from carecomp.flow import STEPS
from carecomp.verdict import Verdict
from conftest import ROOT, copy_repo_views, run_steps, update_views

FAULT_DIR = ROOT / "tests" / "faults"
# The faults issues 2, 5 and 6 ask for; every one runs on every CI run (nothing is drawn at random).
REQUIRED = {
    "drc_spacing": "a spacing cut below the rule: both DRCs fail on li.3",
    "drc_poly_endcap": "a 0.12 um poly endcap (poly.8: 0.13 um): Magic's drc(full) fails on poly.8",
    "lvs_contact_removed": "the only contact of a node removed: LVS fails on the cut-off pin",
    "buf4_inner_cut": "buf_4's inner node cut: LVS (net count) and the simulation (level of X) fail",
    "lef_pin_moved": "a LEF pin moved off its shape: the LEF regeneration and pin-on-metal checks fail",
    "liberty_delay_halved": "a Liberty delay halved: cell_rise against the separate bench fails",
    "lvs_width": "one device's W just past netgen's 1 % tolerance: LVS alone fails (views regenerated)",
    "lvs_port_swap": "two ports swapped in the subcircuit line: LVS alone fails (views regenerated)",
    # issue 6: the static leaves
    "mux2tg_data_swap": "mux2tg_1's data inputs swapped: LVS and the post-extraction simulation fail",
    "fa1_inner_cut": "an inner node of fa_1 cut (sn to the SUM inverter): LVS and the simulation fail",
    "xnx2_restore_n_removed": "xnx2_1's restoring nfet removed: LVS fails, the simulation's level check fails on X",
    "liberty_best_state": "an xnx2_1 table holding the best side-input state: the separate bench fails",
}
# faults that must be consistent designs failing one gate alone
REGENERATED = {"lvs_width", "lvs_port_swap"}
CELL_STEPS = [s for s in STEPS if s != "block"]
REGEN_STEPS = ["gds", "extract", "lef", "liberty"]
FAULTS = sorted(FAULT_DIR.glob("*.patch"))
KEY = re.compile(r"^#\s*([a-z][a-z0-9-]*)\s*:(.*)$")
LIST_KEYS = ("cells", "expect-fail", "expect-pass", "observe")


@dataclass
class Header:
    cells: list = field(default_factory=list)
    expect_fail: list = field(default_factory=list)
    expect_pass: list = field(default_factory=list)
    observe: list = field(default_factory=list)
    reasons: dict = field(default_factory=dict)      # step -> [compiled expressions]
    regenerate: bool = False


def parse_header(text: str, name: str = "patch") -> Header:
    """The header of a fault patch; a malformed one is an AssertionError naming what is wrong."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# DELIBERATE TEST BUG"):
        raise AssertionError(f"{name}: first line must say it is a deliberate test bug")
    h = Header()
    seen = set()
    for ln in lines[1:]:
        if not ln.startswith("#"):
            break
        m = KEY.match(ln)
        if not m:
            continue                      # a comment line in words
        key, val = m.group(1), m.group(2).strip()
        if key in LIST_KEYS:
            if key in seen:
                raise AssertionError(f"{name}: '{key}' given twice")
            seen.add(key)
            setattr(h, key.replace("-", "_"), val.split())
        elif key == "expect-reason":
            step, sep, expr = val.partition(":")
            step, expr = step.strip(), expr.strip()
            if not sep or not step or not expr:
                raise AssertionError(f"{name}: expect-reason needs '<step>: <expression>': {ln!r}")
            try:
                h.reasons.setdefault(step, []).append(re.compile(expr))
            except re.error as e:
                raise AssertionError(f"{name}: expect-reason of {step}: bad expression {expr!r}: {e}") from None
        elif key == "regenerate-views":
            if val not in ("yes", "no"):
                raise AssertionError(f"{name}: regenerate-views must be yes or no, not {val!r}")
            h.regenerate = val == "yes"
        else:
            raise AssertionError(f"{name}: unknown header key '{key}'")
    if not h.expect_fail:
        raise AssertionError(f"{name}: no expect-fail line")
    named = h.expect_fail + h.expect_pass + h.observe + list(h.reasons)
    unknown = sorted(set(named) - set(STEPS))
    if unknown:
        raise AssertionError(f"{name}: unknown steps {unknown} (steps: {list(STEPS)})")
    both = sorted((set(h.expect_fail) & set(h.expect_pass)) | (set(h.observe) & set(h.expect_fail + h.expect_pass)))
    if both:
        raise AssertionError(f"{name}: steps named twice among expect-fail, expect-pass, observe: {both}")
    stray = sorted(set(h.reasons) - set(h.expect_fail))
    if stray:
        raise AssertionError(f"{name}: expect-reason for steps not in expect-fail: {stray}")
    bare = [s for s in h.expect_fail if not h.reasons.get(s)]
    if bare:
        raise AssertionError(f"{name}: no expect-reason for the expect-fail steps {bare}")
    if h.regenerate:
        left = [s for s in CELL_STEPS if s not in h.expect_fail + h.expect_pass]
        if left:
            raise AssertionError(f"{name}: regenerate-views: yes must name every cell step; not named: {left}")
    return h


def header(path: Path) -> Header:
    return parse_header(Path(path).read_text(), Path(path).name)


def unmatched(verdicts: list, patterns: list) -> list:
    """The expressions that no reason of a failing verdict matches."""
    reasons = [str(r) for v in verdicts if not v.passed for r in v.reasons]
    return [p.pattern for p in patterns if not any(p.search(r) for r in reasons)]


def judge(h: Header, res: dict) -> list:
    """What is wrong with the results {step: [Verdict]} against the header (empty: caught as
    required)."""
    out = []
    for s in h.expect_fail:
        vs = res.get(s) or []
        if not vs:
            out.append(f"step {s} wrote no verdict")
        elif all(v.passed for v in vs):
            out.append(f"step {s} did not catch the fault (every verdict passes)")
        else:
            miss = unmatched(vs, h.reasons[s])
            if miss:
                got = [f"{v.subject}: {r}" for v in vs if not v.passed for r in v.reasons]
                out.append(f"step {s} failed, but not for the fault's reason: no failing reason matches "
                           f"{miss}; its reasons: {got}")
    for s in h.expect_pass:
        vs = res.get(s) or []
        if not vs:
            out.append(f"step {s} wrote no verdict")
        bad = [v.line() for v in vs if not v.passed]
        if bad:
            out.append(f"step {s} should pass on this fault but failed: {bad}")
    return out


# ------------------------------------------------------------------------------------ the faults

def test_every_required_fault_is_planted():
    have = {p.stem for p in FAULTS}
    missing = sorted(set(REQUIRED) - have)
    assert not missing, f"fault patches missing from tests/faults/: {missing}"
    flat = sorted(n for n in REGENERATED if n in have and not header(FAULT_DIR / f"{n}.patch").regenerate)
    assert not flat, f"LVS-alone faults without regenerate-views: yes: {flat}"


def _digest(*folders: Path) -> dict:
    return {str(f): hashlib.sha256(f.read_bytes()).hexdigest()
            for d in folders for f in sorted(d.rglob("*")) if f.is_file() and "__pycache__" not in f.parts}


def regenerate_views(repo: Path, build: Path, times: dict) -> list:
    """The damaged copy's own views: gds, extract, lef and liberty steps into build, then
    carecomp.views update onto the copy. Returns the files written (all inside the copy)."""
    run_steps(REGEN_STEPS, None, repo / "cells", repo / "lib", build, times)
    before = _digest(ROOT / "cells", ROOT / "lib", FAULT_DIR)
    t0 = time.time()
    written = update_views(repo, build)
    times["views update"] = round(time.time() - t0, 1)
    outside = [str(p) for p in written if not p.resolve().is_relative_to(repo.resolve())]
    assert not outside, f"views update wrote outside the copy: {outside}"
    assert written, "views update on the copy wrote no file"
    after = _digest(ROOT / "cells", ROOT / "lib", FAULT_DIR)
    changed = sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))
    assert not changed, f"views update on the copy changed the repository's files: {changed}"
    return written


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_is_caught(patch, tmp_path):
    t_start = time.time()
    h = header(patch)
    repo = copy_repo_views(tmp_path / "repo", keep=h.cells if h.regenerate else None)
    p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=repo,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} does not apply: {p.stdout}{p.stderr}"
    assert "fuzz" not in p.stdout, f"{patch.name} applies only with fuzz (its context moved): {p.stdout}"
    regen_times, times = {}, {}
    if h.regenerate:
        written = [w.resolve().relative_to(repo.resolve())
                   for w in regenerate_views(repo, tmp_path / "regen", regen_times)]
        moved = [str(w) for w in written if not (ROOT / w).is_file()
                 or (ROOT / w).read_bytes() != (repo / w).read_bytes()]
        print(f"{patch.stem}: views update wrote {sorted(map(str, written))} on the copy; of these, differ "
              f"from the repository's committed file: {sorted(moved)} (lib/ holds only the copy's cells)")
    steps = h.expect_fail + h.expect_pass + h.observe
    # a regenerated copy is one consistent design: every step runs on every cell of it
    res = run_steps(steps, None if h.regenerate else h.cells, repo / "cells", repo / "lib",
                    tmp_path / "build", times)
    for s in h.observe:
        for v in res.get(s) or []:
            print(f"{patch.stem}: observed (not judged): {v.line()}")
    for s in h.expect_fail:
        hits = [f"{v.subject}: {r}" for v in res.get(s) or [] if not v.passed for r in v.reasons
                if any(pat.search(str(r)) for pat in h.reasons[s])]
        print(f"{patch.stem}: {s} expected reasons {[p.pattern for p in h.reasons[s]]} matched by {hits}")
    print(f"{patch.stem}: regeneration steps {regen_times}; gate steps {times}; "
          f"total {time.time() - t_start:.1f} s")
    problems = judge(h, res)
    assert not problems, f"{patch.stem}: " + "\n".join(problems)


# ------------------------------------------------------------------------------------ the header and the judge

GOOD = """# DELIBERATE TEST BUG: a test header
# Applied to a copy: this line is words.
# cells: inv_2
# expect-fail: lvs drc_magic
# expect-pass: gds
# expect-reason: lvs: delta=1\\.\\d+%
# expect-reason: drc_magic: \\(li\\.3\\)
--- a/cells/inv_2/layout.py
"""


def test_fault_header_is_required(tmp_path):
    bad = tmp_path / "x.patch"
    bad.write_text("--- a/cells/inv_2/layout.py\n+++ b/cells/inv_2/layout.py\n")
    with pytest.raises(AssertionError, match="deliberate test bug"):
        header(bad)


def test_header_parses():
    h = parse_header(GOOD)
    assert h.cells == ["inv_2"] and h.expect_fail == ["lvs", "drc_magic"] and h.expect_pass == ["gds"]
    assert [p.pattern for p in h.reasons["lvs"]] == [r"delta=1\.\d+%"]
    assert [p.pattern for p in h.reasons["drc_magic"]] == [r"\(li\.3\)"]
    assert not h.regenerate and h.observe == []


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("# expect-reason: lvs: delta=1\\.\\d+%\n", ""), "no expect-reason for the expect-fail steps"),
    (lambda t: t.replace("# expect-fail: lvs drc_magic\n", ""), "no expect-fail line"),
    (lambda t: t.replace("expect-reason: drc_magic:", "expect-reason: sim:"), "not in expect-fail"),
    (lambda t: t.replace("delta=1\\.\\d+%", "delta=(1"), "bad expression"),
    (lambda t: t.replace("# expect-reason: lvs: delta", "# expect-reason: lvs delta"), "needs '<step>: <expression>'"),
    (lambda t: t.replace("expect-pass:", "expect-passes:"), "unknown header key"),
    (lambda t: t.replace("expect-pass: gds", "expect-pass: gds lvs"), "named twice"),
    (lambda t: t.replace("expect-pass: gds", "expect-pass: gds nokit_step"), "unknown steps"),
    (lambda t: t.replace("# cells: inv_2\n", "# cells: inv_2\n# regenerate-views: yes\n"), "must name every cell step"),
    (lambda t: t.replace("# cells: inv_2\n", "# cells: inv_2\n# regenerate-views: maybe\n"), "yes or no"),
    (lambda t: t.replace("# cells: inv_2\n", "# cells: inv_2\n# cells: buf_4\n"), "given twice"),
])
def test_header_rejects(edit, why):
    with pytest.raises(AssertionError, match=re.escape(why)):
        parse_header(edit(GOOD))


def test_regenerated_header_names_every_cell_step():
    others = [s for s in CELL_STEPS if s != "lvs"]
    text = ("# DELIBERATE TEST BUG: x\n# regenerate-views: yes\n# expect-fail: lvs\n"
            f"# expect-pass: {' '.join(others)}\n# expect-reason: lvs: x\n")
    h = parse_header(text)
    assert h.regenerate and sorted(h.expect_fail + h.expect_pass) == sorted(CELL_STEPS)


def _v(step, passed, *reasons, subject="carecomp_sc__inv_2"):
    return Verdict(step, subject, passed, {}, "", list(reasons))


LVS_PROP = "netgen property: w circuit1: 0.75   circuit2: 0.74   (delta=1.34%, cutoff=1%)"
DRC_LI3 = "8 x Local interconnect spacing < 0.17um (li.3) (first box 1.1 1.7 1.1 1.9 um)"


def test_judge_caught_for_its_reason():
    h = parse_header(GOOD)
    res = {"lvs": [_v("lvs", False, "netgen: 'Property errors were found'", LVS_PROP)],
           "drc_magic": [_v("drc_magic", True, subject="tit_inv_2"),
                         _v("drc_magic", False, "8 DRC error boxes (limit 0)", DRC_LI3, subject="abut_array")],
           "gds": [_v("gds", True)]}
    assert judge(h, res) == []


def test_judge_other_reason_only_fails():
    h = parse_header(GOOD)
    res = {"lvs": [_v("lvs", False, "netgen: pins differ: layout ['A'] vs schematic ['Y']")],
           "drc_magic": [_v("drc_magic", False, DRC_LI3)], "gds": [_v("gds", True)]}
    out = judge(h, res)
    assert len(out) == 1 and "step lvs failed, but not for the fault's reason" in out[0]


def test_judge_reason_on_a_passing_verdict_does_not_count():
    h = parse_header(GOOD)
    res = {"lvs": [_v("lvs", True, LVS_PROP), _v("lvs", False, "netgen: 'Netlists do not match'",
                                                 subject="carecomp_sc__buf_4")],
           "drc_magic": [_v("drc_magic", False, DRC_LI3)], "gds": [_v("gds", True)]}
    assert any("not for the fault's reason" in p for p in judge(h, res))


def test_judge_every_expression_of_a_step_must_match():
    h = parse_header(GOOD.replace("# expect-pass", "# expect-reason: lvs: cutoff=1%\n"
                                  "# expect-reason: lvs: circuit1: 0\\.80\n# expect-pass"))
    assert len(h.reasons["lvs"]) == 3
    assert unmatched([_v("lvs", False, LVS_PROP)], h.reasons["lvs"]) == [r"circuit1: 0\.80"]
    res = {"lvs": [_v("lvs", False, LVS_PROP)], "drc_magic": [_v("drc_magic", False, DRC_LI3)],
           "gds": [_v("gds", True)]}
    out = judge(h, res)
    assert len(out) == 1 and "step lvs failed, but not for the fault's reason" in out[0]


def test_judge_uncaught_missing_and_failing_pass_step():
    h = parse_header(GOOD)
    res = {"lvs": [_v("lvs", True)], "gds": [_v("gds", False, "no GDS written")]}
    out = judge(h, res)
    assert any("step lvs did not catch the fault" in p for p in out)
    assert any("step drc_magic wrote no verdict" in p for p in out)
    assert any("step gds should pass on this fault but failed" in p for p in out)
    assert len(out) == 3
    assert any("step gds wrote no verdict" in p for p in judge(h, {"lvs": [_v("lvs", False, LVS_PROP)],
                                                                   "drc_magic": [_v("drc_magic", False, DRC_LI3)]}))


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_header_parses(patch):
    h = header(patch)
    for s in h.expect_fail:
        assert h.reasons.get(s), f"{patch.name}: no expect-reason for {s}"
