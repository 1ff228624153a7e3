"""The flow dispatcher and the verdict shape: a crash, an empty step or a missing verdict is a failure."""
from __future__ import annotations

import json
import sys
import types

from carecomp import misses
from carecomp import flow
from carecomp.cells import all_cells, eval_expr
from carecomp.verdict import Verdict


def _ctx(tmp_path):
    return flow.Context(build=tmp_path, cells=all_cells())


def _fake_step(monkeypatch, fn):
    mod = types.ModuleType("carecomp_fake_step")
    mod.run = fn
    monkeypatch.setitem(sys.modules, "carecomp_fake_step", mod)
    monkeypatch.setitem(flow.STEPS, "fake", "carecomp_fake_step:run")


def test_crashing_step_fails(tmp_path, monkeypatch):
    def boom(ctx):
        raise RuntimeError("planted crash")
    _fake_step(monkeypatch, boom)
    vs = flow.run_step("fake", _ctx(tmp_path))
    assert len(vs) == 1 and not vs[0].passed and "planted crash" in vs[0].reasons[0]


def test_step_with_no_verdict_fails(tmp_path, monkeypatch):
    _fake_step(monkeypatch, lambda ctx: [])
    vs = flow.run_step("fake", _ctx(tmp_path))
    assert len(vs) == 1 and not vs[0].passed


def _unmet(tmp_path, *rows: str) -> Path:
    """An UNMET.md with the list of misses holding the rows (none: an empty list)."""
    p = tmp_path / "UNMET.md"
    p.write_text("\n".join(["# UNMET", misses.SECTION, "", "| step | subject | figure | reason |",
                             "|---|---|---|---|", *rows, ""]))
    return p


def test_one_failing_subject_among_passing_fails_the_report(tmp_path):
    b, u = tmp_path / "b", _unmet(tmp_path)
    for step in flow.STEPS:
        for subj, ok in (("a", True), ("b", True)):
            Verdict(step, subj, ok).write(flow.verdict_path(b, step, subj))
    assert flow.report(b, u) == 0
    Verdict("lvs", "b", False, reasons=["planted"]).write(flow.verdict_path(b, "lvs", "b"))
    assert flow.report(b, u) == 1


def test_missing_step_and_garbled_verdict_fail_the_report(tmp_path):
    b, u = tmp_path / "b", _unmet(tmp_path)
    for step in flow.STEPS:
        Verdict(step, "a", True).write(flow.verdict_path(b, step, "a"))
    assert flow.report(b, u) == 0
    (b / "verdicts" / "sim" / "a.json").unlink()
    assert flow.report(b, u) == 1
    Verdict("sim", "a", True).write(flow.verdict_path(b, "sim", "a"))
    (b / "verdicts" / "lef" / "a.json").write_text("{ truncated")
    assert flow.report(b, u) == 1


def test_a_listed_function_corner_miss_keeps_the_report_green_and_a_stale_row_fails_it(tmp_path):
    b = tmp_path / "b"
    for step in flow.STEPS:
        Verdict(step, "a", True).write(flow.verdict_path(b, step, "a"))
    fc = "x.function_corners"
    Verdict("sim", fc, False, reasons=["sf_m40: planted"]).write(flow.verdict_path(b, "sim", fc))
    assert flow.report(b, _unmet(tmp_path)) == 1                              # not listed
    listed = _unmet(tmp_path, f"| sim | {fc} | sf -40 C | planted |")
    assert flow.report(b, listed) == 0                                         # listed
    Verdict("sim", fc, True).write(flow.verdict_path(b, "sim", fc))
    assert flow.report(b, listed) == 1                                         # listed, passes now
    Verdict("lvs", "a", False, reasons=["planted"]).write(flow.verdict_path(b, "lvs", "a"))
    assert flow.report(b, _unmet(tmp_path, "| lvs | a | planted | planted |")) == 1   # not listable


def test_verdict_round_trip(tmp_path):
    v = Verdict("drc_magic", "tit_inv_2", False, {"violations": 1}, "r.txt", ["met1.2"])
    v.write(tmp_path / "v.json")
    assert Verdict.read(tmp_path / "v.json") == v
    assert json.loads((tmp_path / "v.json").read_text())["passed"] is False


def test_cell_registry_reads_every_folder():
    names = {c.folder for c in all_cells()}
    assert {"inv_2", "buf_4", "tap_1", "fill_1"} <= names
    for c in all_cells():
        assert c.name == f"carecomp_sc__{c.folder}"
        assert {"VPWR", "VGND"} <= set(c.pin_names)
        for vec in c.vectors():
            out = c.evaluate(vec)
            assert set(out) == set(c.outputs)


def test_liberty_function_evaluator():
    assert [eval_expr("!A", {"A": a}) for a in (0, 1)] == [1, 0]
    assert [eval_expr("A", {"A": a}) for a in (0, 1)] == [0, 1]
    assert eval_expr("(A&B)|C", {"A": 1, "B": 0, "C": 0}) == 0
    assert eval_expr("A^B", {"A": 1, "B": 0}) == 1


# ---- committed reports name files by their path inside the build folder

def _report_module():
    import importlib.util
    from carecomp import ROOT
    spec = importlib.util.spec_from_file_location("cc_report_script", ROOT / "scripts" / "report.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_report_names_build_files_inside_the_build_folder(tmp_path, monkeypatch):
    from carecomp.paths import absolute_paths
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    build = tmp_path / "build"
    for step in flow.STEPS:
        Verdict(step, "a", True, {"report": str(build / "cells" / "inv_2" / "x.rpt"),
                                  "deck": "/opt/pdk/sky130A/libs.tech/x.drc"}, str(build / "y.json")
                ).write(flow.verdict_path(build, step, "a"))
    text = _report_module().report_text(build)
    assert absolute_paths(text) == [], absolute_paths(text)
    assert "report=cells/inv_2/x.rpt" in text and "deck=$PDK_ROOT/sky130A/libs.tech/x.drc" in text
    assert str(tmp_path) not in text


def test_report_with_a_foreign_machine_path_is_refused(tmp_path):
    build = tmp_path / "build"
    for step in flow.STEPS:
        Verdict(step, "a", False, {}, "", ["see /var/tmp/elsewhere/netgen.log"]).write(
            flow.verdict_path(build, step, "a"))
    assert _report_module().main(["--build", str(build)]) == 1
    assert not (build / "signoff.md").exists()


def test_committed_reports_hold_no_machine_path():
    from carecomp import ROOT
    from carecomp.paths import absolute_paths
    for f in sorted((ROOT / "reports").glob("*.md")):
        assert absolute_paths(f.read_text()) == [], f.name


def test_absolute_path_finder():
    from carecomp.paths import absolute_paths
    assert absolute_paths("report=/tmp/ci.x/p/build/a.rpt ok") == ["/tmp/ci.x/p/build/a.rpt"]
    assert absolute_paths("0.12 ns / 0.058 pF, 1/2, cells/inv_2/x, $PDK_ROOT/sky130A/y") == []
