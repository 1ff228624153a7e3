"""The list of misses (carecomp.misses): a failing verdict stays failing unless UNMET.md lists it
and docs/spec.yaml listable_misses allows its kind; a listed row that passes, that names no verdict,
or that cannot be read, fails. Synthetic verdicts and tables only."""
from __future__ import annotations

import pytest

from carecomp import misses
from carecomp.verdict import Verdict

ALLOWED = {"sim": [".function_corners"]}
XNX = "carecomp_sc__xnx2_1.function_corners"


def table(*rows: str, head: str = "| step | subject | figure | reason |") -> str:
    return "\n".join(["# UNMET", "", misses.SECTION, "", head, "|---|---|---|---|", *rows, "",
                      "## next section", "| a | b |"]) + "\n"


ROW = f"| sim | {XNX} | sf -40 C: X at 1.0 V | the pfet pass stops at its threshold |"


def v(subject: str, passed: bool, step: str = "sim") -> Verdict:
    return Verdict(step, subject, passed, {}, "", [] if passed else ["reason"])


def test_the_specification_allows_only_function_corners():
    assert misses.listable() == ALLOWED


def test_a_listed_failing_function_corner_verdict_is_a_listed_miss():
    j = misses.judge([v(XNX, False), v("carecomp_sc__inv_2", True)], misses.parse(table(ROW)), ALLOWED)
    assert j.passed and len(j.listed) == 1 and not j.failing


def test_an_unlisted_failing_verdict_fails():
    j = misses.judge([v(XNX, False)], misses.parse(table()), ALLOWED)
    assert not j.passed and j.failing


def test_one_listed_and_one_unlisted_failing_verdict_fails_on_the_unlisted_one():
    other = "carecomp_sc__fa_1.function_corners"
    j = misses.judge([v(XNX, False), v(other, False)], misses.parse(table(ROW)), ALLOWED)
    assert not j.passed and len(j.failing) == 1 and other in j.failing[0]


def test_a_listed_row_whose_verdict_passes_fails():
    j = misses.judge([v(XNX, True)], misses.parse(table(ROW)), ALLOWED)
    assert not j.passed and "passes now" in j.errors[0]


def test_a_listed_row_with_no_verdict_fails_on_a_whole_run_only():
    rows = misses.parse(table(ROW))
    assert not misses.judge([], rows, ALLOWED).passed
    assert misses.judge([], rows, ALLOWED, require_all=False).passed


@pytest.mark.parametrize("step,subject", [("lvs", "carecomp_sc__xnx2_1"), ("sim", "carecomp_sc__xnx2_1"),
                                          ("drc_magic", XNX)])
def test_a_sign_off_gate_cannot_be_listed(step, subject):
    row = f"| {step} | {subject} | a figure | a reason |"
    j = misses.judge([v(subject, False, step)], misses.parse(table(row)), ALLOWED)
    assert not j.passed and j.failing and "not a listable verdict" in j.errors[0]


def test_rows_of_steps_not_judged_are_left_alone():
    j = misses.judge([v("x", True, "lvs")], misses.parse(table(ROW)), ALLOWED, steps=["lvs"])
    assert j.passed


@pytest.mark.parametrize("text", [
    "# UNMET\n\nno section\n",
    table(ROW, head="| step | subject | figure |"),
    table(f"| sim | {XNX} | | a reason |"),
    table(f"| sim | {XNX} | a figure |"),
    table(ROW, ROW),
    "\n".join(["# UNMET", misses.SECTION, "| step | subject | figure | reason |", ROW]),
])
def test_a_missing_or_garbled_list_fails(text):
    with pytest.raises(misses.ListError):
        misses.parse(text)


def test_a_garbled_list_fails_the_build_judgement(tmp_path):
    (tmp_path / "verdicts" / "sim").mkdir(parents=True)
    v(XNX, False).write(tmp_path / "verdicts" / "sim" / "x.json")
    bad = tmp_path / "UNMET.md"
    bad.write_text("# UNMET\n")
    j = misses.judge_build(tmp_path, ["sim"], unmet=bad)
    assert not j.passed and j.failing
    bad.write_text(table(ROW))
    assert misses.judge_build(tmp_path, ["sim"], unmet=bad).passed
    assert not misses.judge_build(tmp_path, ["sim"], unmet=tmp_path / "missing.md").passed


def test_the_committed_unmet_list_reads():
    rows = misses.read()
    allowed = misses.listable()
    assert all(misses.is_listable(s, subj, allowed) for s, subj in rows)
