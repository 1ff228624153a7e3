"""The tie cell (tie_1) and the wider fills (fill_2, fill_4, fill_8).

The tie's DC test (carecomp.sim.tie): the judge is fed synthetic levels just inside and just past
the margin (tolerances.output_margin_frac of docs/spec.yaml) for each output at each corner, one
failing while the rest pass, the worst taken in both orders, and garbled or missing inputs; the
sim step is run on the built tie netlist (passes), on a copy with HI and LO joined (fails), with
a load current far past the specification's (fails: the load is applied) and with no stated load
current (fails). The tie's Liberty: its leakage check against the check bench (carecomp.char.check
.judge.tie_leakage_checks) just under and just over the .op's floor, and the writer's cell. The
block: fills ordered widest first, and the built block uses every fill and the tie.
"""
from __future__ import annotations

import copy
import math
from pathlib import Path

import pytest

from carecomp import CELLS_DIR, spec as specmod
from carecomp.cells import all_cells, eval_expr, load
from carecomp.char import libfile as LF
from carecomp.char.check import judge as J
from carecomp.flow import Context, verdict_path
from carecomp.sim import postext, tie
from carecomp.tech import ToolError
from carecomp.verdict import Verdict
from conftest import BUILD as BUILD_DIR

MARGIN = specmod.tol("output_margin_frac")
CORNERS = list(specmod.corners())
VDD = {c: float(specmod.corners()[c]["vdd"]) for c in CORNERS}
EXP = {"HI": 1, "LO": 0}
MV = 0.001


def _good() -> dict:
    return {c: {"HI": VDD[c] - 0.01, "LO": 0.01} for c in CORNERS}


def _edge(c: str, out: str) -> float:
    """The failing threshold of out at corner c."""
    band = MARGIN * VDD[c]
    return VDD[c] - band if EXP[out] else band


# ----------------------------------------------------------------------------- judge_tie

def test_tie_levels_well_inside_pass():
    j = tie.judge_tie(_good(), EXP, VDD, MARGIN, CORNERS)
    assert j.passed and not j.failures and j.worst_margin_v > 0


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("out", ["HI", "LO"])
@pytest.mark.parametrize("past", [True, False])
def test_one_output_at_one_corner_just_past_or_inside_the_margin(corner, out, past):
    """HI 1 mV under (past) or over (inside) VPWR - margin; LO 1 mV over (past) or under (inside)
    the margin above VGND; only that output at that corner is moved, the rest stay well inside."""
    lv = _good()
    step = MV if past else -MV
    lv[corner][out] = _edge(corner, out) + (-step if EXP[out] else step)
    j = tie.judge_tie(lv, EXP, VDD, MARGIN, CORNERS)
    assert j.passed is (not past), j.failures
    assert j.worst_key == (corner, out)
    assert j.worst_margin_v == pytest.approx(-MV if past else MV, abs=1e-9)
    if past:
        assert len(j.failures) == 1 and j.failures[0].startswith(f"{corner}: {out} = "), j.failures


@pytest.mark.parametrize("out", ["HI", "LO"])
def test_an_output_at_the_wrong_rail_fails(out):
    lv = _good()
    lv["ss"][out] = VDD["ss"] - lv["ss"][out]
    j = tie.judge_tie(lv, EXP, VDD, MARGIN, CORNERS)
    assert not j.passed and any(f.startswith(f"ss: {out}") for f in j.failures)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_output_and_corner_picked_in_both_orders(order):
    """Unequal margins (HI at ss the least) in both orders of the corners and outputs."""
    lv = {"tt": {"HI": 1.75, "LO": 0.03}, "ss": {"HI": 1.70, "LO": 0.05}}
    corners = CORNERS if order == 0 else CORNERS[::-1]
    exp = EXP if order == 0 else dict(reversed(list(EXP.items())))
    lv = {c: (lv[c] if order == 0 else dict(reversed(list(lv[c].items())))) for c in corners}
    j = tie.judge_tie(lv, exp, VDD, MARGIN, corners)
    assert j.passed and j.worst_key == ("ss", "HI") and j.worst_level_v == 1.70
    assert j.worst_margin_v == pytest.approx(1.70 - (VDD["ss"] - MARGIN * VDD["ss"]))


@pytest.mark.parametrize("garble", ["no_corner", "no_output", "nan", "text", "none", "extra_output",
                                    "no_expected", "bad_expected", "no_vdd", "no_corners", "bad_margin"])
def test_garbled_or_missing_levels_fail(garble):
    lv, exp, vdd, margin, corners = _good(), dict(EXP), dict(VDD), MARGIN, list(CORNERS)
    if garble == "no_corner":
        del lv["ss"]
    elif garble == "no_output":
        del lv["tt"]["LO"]
    elif garble == "nan":
        lv["tt"]["HI"] = math.nan
    elif garble == "text":
        lv["ss"]["LO"] = "0.01"
    elif garble == "none":
        lv["tt"]["HI"] = None
    elif garble == "extra_output":
        lv["tt"]["MID"] = 0.9
    elif garble == "no_expected":
        exp = {}
    elif garble == "bad_expected":
        exp["LO"] = 2
    elif garble == "no_vdd":
        del vdd["ss"]
    elif garble == "no_corners":
        corners = []
    elif garble == "bad_margin":
        margin = 0.0
    j = tie.judge_tie(lv, exp, vdd, margin, corners)
    assert not j.passed and j.failures, garble


def test_constant_functions_evaluate():
    assert eval_expr("1", {}) == 1 and eval_expr("0", {}) == 0 and eval_expr("!A", {"A": 0}) == 1
    cell = load("tie_1", CELLS_DIR)
    assert cell.kind == "tie" and cell.has_devices and cell.inputs == [] and tie.expected(cell) == EXP


def test_tie_deck_sources_hi_and_sinks_lo():
    cell = load("tie_1", CELLS_DIR)
    i = tie.load_current_a()
    d = tie.deck(cell, Path("x.spice"), cell.name, ["vgnd", "vgnd", "vpwr", "vpwr", "n_hi", "n_lo"], "tt", i)
    assert f"I_hi n_hi vgnd DC {i:g}" in d and f"I_lo vpwr n_lo DC {i:g}" in d


# ----------------------------------------------------------------------------- the sim step

def _ctx(tmp_path: Path, cells: list) -> Context:
    return Context(build=tmp_path / "build", cells=cells, jobs=2, cells_dir=CELLS_DIR)


def _built_tie(tmp_path: Path, extra: str = "") -> tuple:
    """A run folder holding a copy of the built tie netlist, with `extra` lines before .ends."""
    cell = load("tie_1", CELLS_DIR)
    path, kind = postext.netlist_for(BUILD_DIR, cell)
    lines = path.read_text().splitlines()
    if extra:
        end = max(i for i, l in enumerate(lines) if l.strip().lower().startswith(".ends"))
        lines.insert(end, extra)
    ctx = _ctx(tmp_path, [cell])
    p = ctx.build / "cells" / cell.folder / "ext" / path.name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(lines) + "\n")
    return ctx, cell


def test_built_tie_verdict_passes_with_levels_at_both_corners():
    cell = load("tie_1", CELLS_DIR)
    v = Verdict.read(verdict_path(BUILD_DIR, "sim", cell.name))
    assert v.passed, v.line()
    assert v.figures["load_current_a"] == specmod.tol("tie_load_current_a")
    for c in CORNERS:
        assert v.figures[f"{c}_HI_v"] > VDD[c] * (1 - MARGIN) and v.figures[f"{c}_LO_v"] < VDD[c] * MARGIN
        # the loads are applied: VPWR delivers both outputs' currents
        assert v.figures[f"{c}_vpwr_current_a"] == pytest.approx(2 * specmod.tol("tie_load_current_a"), rel=0.01)
    assert v.figures["verilog"] == "match"


def test_tie_copy_passes_and_hi_joined_to_lo_fails(tmp_path):
    ctx, _ = _built_tie(tmp_path / "a")
    [v] = postext.run(ctx)
    assert v.passed, v.line()
    ctx, _ = _built_tie(tmp_path / "b", "Rcc_join HI LO 1k")
    [v] = postext.run(ctx)
    assert not v.passed
    for c in CORNERS:
        assert any(r.startswith(f"{c}: HI") for r in v.reasons) and any(r.startswith(f"{c}: LO") for r in v.reasons)


def test_a_load_far_past_the_stated_one_fails(tmp_path, monkeypatch):
    """1 mA instead of the stated current: HI and LO leave their margins (the load is applied)."""
    ctx, _ = _built_tie(tmp_path)
    monkeypatch.setattr(tie, "load_current_a", lambda: 1e-3)
    [v] = postext.run(ctx)
    assert not v.passed and v.figures["load_current_a"] == 1e-3
    assert any(": HI = " in r for r in v.reasons) and any(": LO = " in r for r in v.reasons)


@pytest.mark.parametrize("value", [None, 0.0, -1e-5, "ten"])
def test_no_or_a_garbled_stated_load_current_fails(tmp_path, monkeypatch, value):
    ctx, _ = _built_tie(tmp_path)
    y = copy.deepcopy(specmod.spec())
    if value is None:
        del y["tolerances"]["tie_load_current_a"]
    else:
        y["tolerances"]["tie_load_current_a"] = value
    monkeypatch.setattr(specmod, "spec", lambda: y)
    [v] = postext.run(ctx)
    assert not v.passed and "tie_load_current_a" in v.reasons[0], v.reasons


def test_missing_tie_netlist_fails(tmp_path):
    [v] = postext.run(_ctx(tmp_path, [load("tie_1", CELLS_DIR)]))
    assert not v.passed and "extracted netlist missing" in v.reasons[0]


def test_a_tie_with_an_input_is_refused():
    cell = copy.deepcopy(load("tie_1", CELLS_DIR))
    cell.pins = [copy.deepcopy(cell.pins[-1])] + cell.pins
    cell.pins[0].name, cell.pins[0].direction = "A", "input"
    with pytest.raises(ToolError, match="no inputs"):
        tie.expected(cell)


# ----------------------------------------------------------------------------- Liberty

def _lc(leak: str | None, groups: bool = False):
    lines = ['library (x) {', '  cell ("t") {']
    if leak is not None:
        lines.append(f"    cell_leakage_power : {leak};")
    if groups:
        lines += ["    leakage_power () {", "      value : 0;", "    }"]
    lines += ["  }", "}"]
    return LF.cells_of(LF.parse("\n".join(lines) + "\n"))["t"]


def _bres(nw: float) -> dict:
    return {"leakage": {"": nw}, "cell_leakage": nw, "vdd": max(VDD.values())}


FLOOR = J.leak_floor_nw()


def test_leak_floor_is_gmin_times_vdd_squared():
    g = float(specmod.spec()["liberty"]["leakage_gmin_s"])
    assert FLOOR == pytest.approx(g * max(VDD.values()) ** 2 * 1e9)


@pytest.mark.parametrize("lib,bench,ok", [
    ("0", -0.99 * FLOOR, True), ("0", 0.99 * FLOOR, True),         # residue under the floor: 0 written
    ("0", 1.01 * FLOOR, False), ("0", -1.01 * FLOOR, False),       # a real leak over it: 0 is wrong
    (f"{0.5 * FLOOR:.6g}", 0.5 * FLOOR, False),                     # under the floor: must be written as 0
    (f"{1.04 * 2 * FLOOR:.6g}", 2 * FLOOR, True),                   # over it: 5 % either side
    (f"{1.06 * 2 * FLOOR:.6g}", 2 * FLOOR, False), (f"{0.94 * 2 * FLOOR:.6g}", 2 * FLOOR, False),
])
def test_tie_leakage_check_at_the_floor(lib, bench, ok):
    probs = J.tie_leakage_checks(_lc(lib), _bres(bench), {})
    assert (not probs) is ok, probs


@pytest.mark.parametrize("case", ["no_attr", "groups", "no_bench", "two_states", "no_vdd"])
def test_tie_leakage_check_garbled_fails(case):
    lc = _lc(None if case == "no_attr" else "0", groups=case == "groups")
    b = _bres(0.0)
    if case == "no_bench":
        b = {"leakage": {}}
    elif case == "two_states":
        b["leakage"]["A"] = 0.0
    elif case == "no_vdd":
        b.pop("vdd")
    assert J.tie_leakage_checks(lc, b, {})


def test_written_tie_cell_is_the_kits_shape():
    """The regenerated Liberty's tie_1: HI function 1, LO function 0, no timing or internal_power,
    no input pin, no leakage_power group, cell_leakage_power present, not dont_use."""
    from carecomp.char import bench as B
    from carecomp.char.liberty import lib_path, read_lib
    cell = load("tie_1", CELLS_DIR)
    for cor in B.corners():
        lc = LF.cells_of(read_lib(lib_path(BUILD_DIR / "liberty", cor)))[cell.name]
        pins = {p.args[0]: p for p in lc.sub("pin")}
        assert set(pins) == {"HI", "LO"}
        assert pins["HI"].attr("function").strip('"') == "1" and pins["LO"].attr("function").strip('"') == "0"
        assert all(not p.sub("timing") and not p.sub("internal_power") for p in pins.values())
        assert not lc.sub("leakage_power") and lc.attr("cell_leakage_power") is not None
        assert lc.attr("dont_use") is None


def test_writer_zeroes_a_tie_residue_and_keeps_a_real_leak():
    from carecomp.char import bench as B
    from carecomp.char.writer import leak_floor_nw, write_cell
    cell = load("tie_1", CELLS_DIR)
    cor = B.corners()[0]
    floor = leak_floor_nw(B.lib_conventions()["gmin"], cor.vdd)
    for nw, want in ((-0.5 * floor, 0.0), (0.5 * floor, 0.0), (2 * floor, 2 * floor)):
        w = LF.Writer()
        w.open("library (x)")
        write_cell(w, cell, {"arcs": [], "caps": [], "leakage": {"": nw}}, 1.44, "d", "e", cor.vdd)
        w.close()
        lc = LF.cells_of(LF.parse(w.text()))[cell.name]
        assert float(lc.attr("cell_leakage_power")) == pytest.approx(want, rel=1e-5)


# ----------------------------------------------------------------------------- fills and the block

def test_fill_cells_are_one_two_four_eight_sites():
    from carecomp.block.pnr import lef_sizes
    fills = {c.folder: c for c in all_cells(CELLS_DIR) if c.kind == "fill"}
    assert set(fills) == {"fill_1", "fill_2", "fill_4", "fill_8"}
    for f, c in fills.items():
        [(name, (w, _))] = lef_sizes(c.file(".lef")).items()
        assert name == c.name and w == pytest.approx(0.48 * int(f.split("_")[1]))


def test_fills_ordered_widest_first(tmp_path):
    from carecomp.block.pnr import widest_first
    lef = tmp_path / "x.lef"
    lef.write_text("".join(f"MACRO {n}\n  SIZE {w} BY 3.33 ;\nEND {n}\n"
                           for n, w in (("f1", 0.48), ("f8", 3.84), ("f2", 0.96), ("f4", 1.92))))
    assert widest_first(["f1", "f2", "f4", "f8"], lef) == ["f8", "f4", "f2", "f1"]
    assert widest_first(["f8", "f4", "f2", "f1"], lef) == ["f8", "f4", "f2", "f1"]
    with pytest.raises(ToolError, match="not in"):
        widest_first(["f1", "f16"], lef)


def test_built_block_places_every_fill_and_the_tie():
    v = Verdict.read(verdict_path(BUILD_DIR, "block", "spine.pnr"))
    assert v.passed, v.line()
    for f in ("fill_8", "fill_4", "fill_2", "fill_1"):
        assert v.figures.get(f"n_{f}", 0) > 0, (f, v.figures)
    assert v.figures.get("n_tie_1") == 1, v.figures
    src = Verdict.read(verdict_path(BUILD_DIR, "block", "spine.lvs_source"))
    assert src.passed and src.figures["layout_n_tie_1"] == src.figures["source_n_tie_1"] == 1, src.line()
