"""Cells with two outputs and non-unate arcs, on the stand-in XOR/XNOR tests/cases/standin_xnx2
(X = A^B, XN = !(A^B), from gates; written from the circuit, never drawn).

Its arc A -> X, XN has two sensitising side states (B = 0, B = 1) that take different pull paths,
sized unequally in two variants so that the slow state is B = 1 in one and B = 0 in the other
(both orders). Checked:
  * every step's arcs: each output its own arcs, every arc non_unate (function, characteriser,
    check bench), the Verilog specify lines of both outputs;
  * the characteriser (small tables): each output its own pin group in the written Liberty, one
    non_unate timing group per arc holding the greatest over the side states, point by point;
  * the Liberty gate's check bench: the worst over the side states at both points; a Liberty table
    holding the best state fails on cell_rise and cell_fall of both outputs (rise and fall), one
    holding the worst passes, in both variants;
  * the sim step on the stand-in: both outputs judged, at the corners and the function-only corners.
"""
from __future__ import annotations

import shutil

import pytest

from carecomp import spec as specmod
from carecomp.cells import load
from carecomp.char import bench as B
from carecomp.char import check as IB
from carecomp.char import libfile as LF
from carecomp.char import liberty as L
from carecomp.char import sweep as S
from carecomp.char.check import judge as J, measure as M, plan as P
from carecomp.flow import Context
from carecomp.sim import postext
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
NAME = "standin_xnx2"
SLOW = {"b1_slow": "B1", "b0_slow": "B0"}      # the slow side state (state key) of A -> X, XN
RESIM_REL = specmod.tol("resim_rel")
BP = P.point_name(P.points()[0])
FAR = P.point_name(P.points()[1])


def _cell():
    return load(NAME, CASES)


def _net(variant: str):
    c = _cell()
    return CASES / NAME / f"{c.name}.{variant}.spice"


def test_arcs_of_a_two_output_non_unate_cell():
    cell = _cell()
    assert cell.outputs == ["X", "XN"]
    for rel in ("A", "B"):
        for out in ("X", "XN"):
            assert B.sense_from_function(cell, rel, out) == "non_unate"
            gs = [g for g in B.arc_groups(cell) if (g.related, g.pin) == (rel, out)]
            assert len(gs) == 2 and {g.positive for g in gs} == {True, False}
    assert [(r, o, len(s)) for r, o, s in P.arcs(cell)] == [("A", "X", 2), ("B", "X", 2), ("A", "XN", 2), ("B", "XN", 2)]


# ------------------------------------------------------------------------------------ check bench

@pytest.fixture(scope="module", params=sorted(SLOW))
def bench_runs(request, tmp_path_factory):
    """The check bench's runs of input A (both outputs, both points, both side states) at tt:
    (variant, {arc: {point: {state: figures}}}, {arc: {point: merged}})."""
    variant = request.param
    cell = _cell()
    d = tmp_path_factory.mktemp(f"xnx2_{variant}")
    net = _net(variant)
    cor = [c for c in IB.corners() if c.name == "tt"]
    jobs = [j for j in IB.jobs(None, cell, cor, d, nets=(net, net)) if j.tag == ("rc", "tt", "A")]
    assert len(jobs) == 1
    IB.run_job(jobs[0])
    assert not jobs[0].error, jobs[0].error
    per = {}
    for k, r in enumerate(jobs[0].runs):
        if r.kind == "edge":
            per.setdefault(f"{r.rel}->{r.out}", {}).setdefault(P.point_name(r.point), {})[P.state_key(r.state)] = \
                jobs[0].result[k]
    merged = {arc: {pn: M.merge_states(st, p) for (pn, st), p in zip(pts.items(), P.points())}
              for arc, pts in per.items()}
    return variant, per, merged


# where the two side states of A -> out differ by more than twice the tolerance (read from runs of
# both variants): X at the bench point (at the far point its output inverter's 1.5 ns input ramp
# and 0.33 pF dominate), XN at both points
DIFFER = {("X", BP), ("XN", BP), ("XN", FAR)}


def test_side_states_differ_and_the_merge_is_the_worst(bench_runs):
    variant, per, merged = bench_runs
    slow = SLOW[variant]
    for (out, pn) in DIFFER:
        st = per[f"A->{out}"][pn]
        assert set(st) == {"B0", "B1"}
        assert {v["sense"] for v in st.values()} == {"positive", "negative"}
        for k in ("cell_rise", "cell_fall"):
            vals = {s: v[k] for s, v in st.items()}
            assert max(vals, key=vals.get) == slow, (out, pn, k, vals)
            assert max(vals.values()) > (1 + 2 * RESIM_REL) * min(vals.values()), (out, pn, k, vals)
    for arc, pts in merged.items():
        for pn, m in pts.items():
            assert m["sense"] == "non_unate"
            for k in J.TIME + J.POWER:
                assert m[k] == max(v[k] for v in per[arc][pn].values())


def _lib(cell, per: dict, pick) -> LF.Group:
    """A Liberty cell with the arcs A -> X and A -> XN (each output its own pin group, one
    non_unate timing group per arc) whose tables hold, at both points, the figure of the state
    `pick` chooses (max: the worst, min: the best)."""
    slews, loads = P.indices()
    w = LF.Writer()
    w.open('library ("standin")')
    w.open(f'cell ("{cell.name}")')
    for out in cell.outputs:
        w.open(f'pin ("{out}")')
        w.attr("direction", "output")
        for grp, keys in (("timing", J.TIME), ("internal_power", J.POWER)):
            w.open(f"{grp} ()")
            w.attr("related_pin", LF.q("A"))
            if grp == "timing":
                w.attr("timing_sense", "non_unate")
            for k in keys:
                vals = [[1.0] * len(loads) for _ in slews]
                for p in P.points():
                    vals[slews.index(p[0])][loads.index(p[1])] = pick(v[k] for v in per[f"A->{out}"][P.point_name(p)].values())
                w.table(k, "t", LF.Table(slews, loads, vals))
            w.close()
        w.close()
    w.close()
    w.close()
    return LF.cells_of(LF.parse(w.text()))[cell.name]


def test_worst_table_passes_best_table_fails_on_both_outputs(bench_runs):
    variant, per, merged = bench_runs
    cell = _cell()
    for out in cell.outputs:
        probs = []
        J._arc_checks(_lib(cell, per, max), "A", out, merged[f"A->{out}"], probs, {})
        assert probs == [], probs
    lib = _lib(cell, per, min)
    for out in cell.outputs:
        probs = []
        J._arc_checks(lib, "A", out, merged[f"A->{out}"], probs, {})
        for (o, pn) in DIFFER:
            if o != out:
                continue
            for k in ("cell_rise", "cell_fall"):
                assert any(p.startswith(f"A->{out}.{k}@{pn}") for p in probs), (out, pn, k, probs)


# ------------------------------------------------------------------------------------ characteriser

@pytest.fixture
def small_tables(monkeypatch):
    full = B.lib_conventions

    def conv():
        c = full()
        c["slews"], c["loads"] = [0.03, 0.12], [0.0054, 0.058]
        return c
    monkeypatch.setattr(B, "lib_conventions", conv)


@pytest.mark.parametrize("variant", sorted(SLOW))
def test_characteriser_two_pin_groups_non_unate_worst(tmp_path, small_tables, variant):
    cell = _cell()
    ext = tmp_path / "build" / "cells" / cell.folder / "ext"
    ext.mkdir(parents=True)
    for kind in ("rc", "pex"):
        shutil.copy(_net(variant), ext / f"{cell.name}.{kind}.spice")
    cor = B.corner("tt")
    done = S.run_all(S.char_jobs(tmp_path / "build", [cell], [cor], lambda c: tmp_path / "run"), 2)
    assert [j.error for j in done if j.error] == []
    entry = S.collect([cell], [cor], done)["tt"][cell.name]
    slow = {"B1": {"B": 1}, "B0": {"B": 0}}[SLOW[variant]]
    conv = B.lib_conventions()
    bp = (conv["slews"].index(0.12), conv["loads"].index(0.058))
    for out in ("X", "XN"):
        groups = [a for a in entry["arcs"] if (a["related"], a["pin"]) == ("A", out)]
        assert len(groups) == 2 and {a["positive"] for a in groups} == {True, False}
        t = L.arc_tables(entry, "A", out)
        for k in LF.TABLES:
            for i, row in enumerate(t[k]):
                for j, v in enumerate(row):
                    assert v == max(a["points"][i][j][k] for a in groups), (out, k, i, j)
        s = next(a for a in groups if a["side"] == slow)
        for k in ("cell_rise", "cell_fall"):
            assert t[k][bp[0]][bp[1]] == s["points"][bp[0]][bp[1]][k], (out, k)
    # the written Liberty: each output its own pin group, one non_unate timing group per arc
    w = LF.Writer()
    w.open('library ("t")')
    from carecomp.char.writer import write_cell
    write_cell(w, cell, entry, 1.0, "d", "e", cor.vdd)
    w.close()
    lc = LF.cells_of(LF.parse(w.text()))[cell.name]
    pins = {p.args[0]: p for p in lc.sub("pin")}
    assert set(pins) == {"A", "B", "X", "XN"}
    for out in ("X", "XN"):
        assert pins[out].attr("function").strip('"') == cell.function[out]
        ts = pins[out].sub("timing")
        assert sorted(t.attr("related_pin").strip('"') for t in ts) == ["A", "B"]
        assert all(t.attr("timing_sense") == "non_unate" for t in ts)


def test_specify_lines_of_both_outputs():
    """carecomp.char.liberty.specify_text on a Liberty of the two-output cell: one path per arc of
    each output, the bench point's cell_rise and cell_fall."""
    cell = _cell()
    slews, loads = P.indices()
    s, c = P.points()[0]
    w = LF.Writer()
    w.open('library ("t")')
    w.open(f'cell ("{cell.name}")')
    for n, out in enumerate(cell.outputs):
        w.open(f'pin ("{out}")')
        w.attr("direction", "output")
        for m, rel in enumerate(("B", "A")):
            w.open("timing ()")
            w.attr("related_pin", LF.q(rel))
            w.attr("timing_sense", "non_unate")
            for k, base in (("cell_rise", 0.1), ("cell_fall", 0.2)):
                vals = [[9.0] * len(loads) for _ in slews]
                vals[slews.index(s)][loads.index(c)] = base + 0.01 * n + 0.001 * m
                w.table(k, "t", LF.Table(slews, loads, vals))
            w.close()
        w.close()
    w.close()
    w.close()
    lines = L.specify_text(LF.parse(w.text()), cell)
    assert lines == ["  specify", "    (A => X) = (0.1010, 0.2010);", "    (B => X) = (0.1000, 0.2000);",
                     "    (A => XN) = (0.1110, 0.2110);", "    (B => XN) = (0.1100, 0.2100);", "  endspecify"]


# ------------------------------------------------------------------------------------ sim step

def test_sim_step_judges_both_outputs(tmp_path):
    """The post-extraction check on the stand-in (b1_slow): both outputs are sampled in every
    window at the corners and at the function-only corners, and pass; with X cut from its driver
    (tied to XN) both verdicts fail on X."""
    cell = _cell()
    for case in ("good", "cut"):
        ctx = Context(build=tmp_path / case, cells=[cell], jobs=2, cells_dir=CASES)
        p = ctx.build / "cells" / cell.folder / "ext" / f"{cell.name}.rc.spice"
        p.parent.mkdir(parents=True)
        # every pull path wide (the variants' narrow ones do not reach the rail in a 2 ns window at ss)
        text = _net("b1_slow").read_text().replace("w=1.0 ", "w=4.0 ").replace("w=0.5 ", "w=2.0 ")
        if case == "cut":
            text = text.replace("XON X XN VGND", "XON X XN XN").replace("XOP X XN VPWR", "XOP X XN XN")
        p.write_text(text)
        v, fv = postext.run(ctx)
        if case == "good":
            assert v.passed and fv.passed, (v.line(), fv.line())
            assert v.figures["windows"] == 5
        else:
            assert not v.passed and not fv.passed
            assert any("output X" in r for r in v.reasons), v.reasons
            assert fv.figures["failing_corners"] != "none"
