"""Not a kit cell: XOR on diff, poly, li1, met1 against every kit cell in 8 orientations.

Kit cells are read from the kit at test time (never copied into the repository) and written,
moved, mirrored or touched up, to tmp_path as candidates.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from carecomp import flow, kitxor
from carecomp.cells import all_cells, load
from carecomp.tech import ToolError, cell_name
from carecomp.verdict import Verdict
from conftest import BUILD

LIMIT = kitxor.near_copy_ratio()
HS_INV = "sky130_fd_sc_hs__inv_2"          # read from the hs GDS: its dbu is 0.0009999999999999998


@pytest.fixture(scope="module")
def kit():
    return kitxor.load_kits()


def kit_gds(lib: str) -> Path:
    return dict(kitxor.kit_libraries())[lib]


def kit_copy(out: Path, src_cell: str, lib: str, trans: kdb.DCplxTrans, top: str = "cand",
             extra: list = ()) -> Path:
    """A kit cell flattened into a new layout (dbu 0.001) under `trans`, plus extra li1 boxes (um)."""
    src = kdb.Layout()
    src.read(str(kit_gds(lib)))
    sc = src.cell(src_cell)
    lay = kdb.Layout()
    lay.dbu = 0.001
    cell = lay.create_cell(top)
    for li in src.layer_indexes():
        info = src.get_info(li)
        tgt = lay.layer(info.layer, info.datatype)
        it = sc.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_box() or s.is_polygon() or s.is_path():
                cell.shapes(tgt).insert(s.dpolygon.transformed(it.dtrans()).transformed(trans))
            it.next()
    for box in extra:
        cell.shapes(lay.layer(67, 20)).insert(kdb.DBox(*box))
    lay.write(str(out))
    return out


# ---- the built cells --------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [c.folder for c in all_cells()])
def test_built_cell_is_not_a_kit_cell(cell):
    p = flow.verdict_path(BUILD, "kitxor", cell_name(cell))
    assert p.is_file(), f"no kitxor verdict for {cell} under {BUILD} (run `make flow`)"
    v = Verdict.read(p)
    assert v.passed, v.line()
    assert v.figures["least_xored_ratio"] is None or v.figures["least_xored_ratio"] >= LIMIT
    assert all(n > 0 for n in v.figures["kit_cells_read"].values()) and len(v.figures["kit_cells_read"]) == 3


def test_built_inv_2_passes_in_process(kit):
    c = load("inv_2")
    gds = BUILD / "cells" / "inv_2" / f"{c.name}.gds"
    v = kitxor.check_cell(gds, c.name, kit)
    assert v.passed and not v.figures["exact"], v.line()


# ---- kit copies ---------------------------------------------------------------------------------

def test_kit_cell_moved_and_mirrored_is_exact(tmp_path, kit):
    gds = kit_copy(tmp_path / "c.gds", HS_INV, "sky130_fd_sc_hs", kdb.DCplxTrans(1, 0, True, 5.0, 7.0))
    v = kitxor.check_cell(gds, "cand", kit)
    assert not v.passed
    assert any(e.startswith(HS_INV) for e in v.figures["exact"]), v.figures
    assert v.figures["least_xored_ratio"] == 0 and v.figures["least_xored_kit_cell"] == HS_INV
    assert any("equal to kit cell" in r for r in v.reasons)


def test_kit_cell_rotated_hd_is_exact(tmp_path, kit):
    gds = kit_copy(tmp_path / "c.gds", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd",
                   kdb.DCplxTrans(1, 270, False, -3.0, 2.0))
    v = kitxor.check_cell(gds, "cand", kit)
    assert not v.passed and any(e.startswith("sky130_fd_sc_hd__nand2_1") for e in v.figures["exact"])


def test_kit_cell_plus_one_rectangle_is_a_near_copy(tmp_path, kit):
    gds = kit_copy(tmp_path / "c.gds", HS_INV, "sky130_fd_sc_hs", kdb.DCplxTrans(1, 180, False, 2.0, 0.0),
                   extra=[(1.0, -1.5, 1.17, -1.3)])            # inside the moved cell's bbox
    v = kitxor.check_cell(gds, "cand", kit)
    assert not v.passed and not v.figures["exact"], v.figures
    assert 0 < v.figures["least_xored_ratio"] < LIMIT and v.figures["least_xored_kit_cell"] == HS_INV
    assert any("near copy" in r for r in v.reasons)


def test_kit_cell_plus_a_rectangle_beyond_its_edge_is_a_near_copy(tmp_path, kit):
    """A rectangle beyond the copied cell's lower-left moves that corner of the bbox: the
    alignment at the opposite corner still finds the copy."""
    gds = kit_copy(tmp_path / "c.gds", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd", kdb.DCplxTrans(),
                   extra=[(-0.12, -0.45, 0.05, -0.28)])   # bbox grows under 10 %
    v = kitxor.check_cell(gds, "cand", kit)
    assert not v.passed and not v.figures["exact"], v.figures
    assert v.figures["least_xored_ratio"] < LIMIT and v.figures["least_xored_kit_cell"] == "sky130_fd_sc_hd__nand2_1"


def test_one_kit_copy_among_cells_fails_the_rest_pass(tmp_path, kit):
    """run() over two cells: inv_2 is the built one, buf_4's GDS is a kit cell renamed."""
    inv, buf = load("inv_2"), load("buf_4")
    ctx = flow.Context(build=tmp_path / "b", cells=[inv, buf], jobs=1)
    lay = kdb.Layout()
    lay.read(str(BUILD / "cells" / "inv_2" / f"{inv.name}.gds"))
    ctx.cell_dir(inv)
    lay.write(str(ctx.gds(inv)))
    ctx.cell_dir(buf)
    kit_copy(ctx.gds(buf), "sky130_fd_sc_hdll__buf_4", "sky130_fd_sc_hdll", kdb.DCplxTrans(), top=buf.name)
    vs = {v.subject: v for v in kitxor.run(ctx)}
    assert vs[inv.name].passed, vs[inv.name].line()
    assert not vs[buf.name].passed and vs[buf.name].figures["least_xored_kit_cell"] == "sky130_fd_sc_hdll__buf_4"
    assert Path(vs[buf.name].report).is_file()


# ---- the judging function, the least ratio ----------------------------------------------------

@pytest.mark.parametrize("ratio,ok", [(LIMIT * 0.999, False), (LIMIT, True), (LIMIT * 1.001, True)])
def test_judge_at_the_limit(ratio, ok):
    passed, reasons = kitxor.judge([], kitxor.Match(ratio, "k", "r0"), LIMIT)
    assert passed is ok and (not reasons) is ok


def test_judge_exact_fails_whatever_the_ratio():
    passed, reasons = kitxor.judge([("k", "m0")], kitxor.Match(0.9, "j", "r0"), LIMIT)
    assert not passed and "equal to kit cell k" in reasons[0]


def test_least_ratio_in_both_orders():
    ms = [kitxor.Match(0.30, "a", "r0"), kitxor.Match(0.04, "b", "m90"), kitxor.Match(0.12, "c", "r180")]
    for order in (ms, ms[::-1]):
        best = kitxor.least(order)
        assert (best.ratio, best.kit_cell, best.orientation) == (0.04, "b", "m90")
    assert kitxor.least([]) is None


def test_xor_ratio_and_area_bound():
    def shape(boxes):
        li1 = kdb.Region()
        for b in boxes:
            li1.insert(kdb.Box(*b))
        return kitxor.normalise("s", [kdb.Region(), kdb.Region(), li1, kdb.Region()])
    a = shape([(0, 0, 1000, 1000)])
    b = shape([(0, 0, 1000, 1000), (0, 0, 1000, 1100)])
    assert kitxor.xor_ratio(a, a) == 0
    assert abs(kitxor.xor_ratio(a, b) - 100 / 1100) < 1e-12 and kitxor.xor_ratio(a, b) == kitxor.xor_ratio(b, a)
    # the screen's bound never exceeds the true ratio, in either order, and is 0 for equal areas
    assert kitxor.ratio_bound(a, b) <= kitxor.xor_ratio(a, b) + 1e-12
    assert kitxor.ratio_bound(b, a) == kitxor.ratio_bound(a, b) == 100 / 2100
    c = shape([(5000, 5000, 6000, 6000)])         # same area, disjoint once moved: bound 0, ratio > 0
    assert kitxor.ratio_bound(a, c) == 0.0


def test_area_screen_keeps_a_padded_copy(tmp_path):
    """A kit-like cell grown by a long thin strip (bbox far outside any size window, XOR small)
    is still compared and caught as a near copy."""
    def shape(boxes):
        li1 = kdb.Region()
        for b in boxes:
            li1.insert(kdb.Box(*b))
        return kitxor.normalise("s", [kdb.Region(), kdb.Region(), li1, kdb.Region()])
    kit_cell = shape([(0, 0, 1000, 3330)])
    padded = shape([(0, 0, 1000, 3330), (1000, 0, 3000, 20)])    # bbox 3x as wide, +1.2 % area
    kit = kitxor.Kit(cells=[kit_cell], read={"k": 1}, by_fp={kit_cell.fp: ["k"]})
    limit = 0.05
    exact, ratios = kitxor.compare(padded, kit, limit)
    best = kitxor.least(ratios)
    assert not exact and best is not None and best.ratio < limit
    assert not kitxor.judge(exact, best, limit)[0]


# ---- missing kits -------------------------------------------------------------------------------

def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(ToolError, match="not found"):
        kitxor.load_kits([("sky130_fd_sc_hd", tmp_path / "absent.gds")])


def test_kit_with_zero_cells_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    kdb.Layout().write(str(empty))
    with pytest.raises(ToolError, match="zero cells"):
        kitxor.load_kits([("sky130_fd_sc_hd", empty)])
    # cells, but nothing on diff/poly/li1/met1 (e.g. a kit read with the wrong layer numbers)
    other = tmp_path / "other.gds"
    lay = kdb.Layout()
    lay.create_cell("k").shapes(lay.layer(1, 0)).insert(kdb.Box(0, 0, 100, 100))
    lay.write(str(other))
    with pytest.raises(ToolError, match="zero cells"):
        kitxor.load_kits([("sky130_fd_sc_hd", other)])


def test_step_fails_when_a_kit_is_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))           # no sky130hs platform there
    ctx = flow.Context(build=tmp_path / "b", cells=[load("inv_2"), load("tap_1")], jobs=1)
    vs = kitxor.run(ctx)
    assert len(vs) == 2 and all(not v.passed and "sky130_fd_sc_hs" in v.reasons[0] for v in vs)


def test_step_fails_on_unknown_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    vs = kitxor.run(flow.Context(build=tmp_path / "b", cells=[load("inv_2")], jobs=1))
    assert not vs[0].passed and "'nokit' not found" in vs[0].reasons[0]


def test_missing_candidate_gds_and_wrong_top_fail(tmp_path, kit):
    v = kitxor.check_cell(tmp_path / "absent.gds", "x", kit)
    assert not v.passed and "GDS file missing" in v.reasons[0]
    gds = kit_copy(tmp_path / "c.gds", HS_INV, "sky130_fd_sc_hs", kdb.DCplxTrans())
    v = kitxor.check_cell(gds, "not_there", kit)
    assert not v.passed and "no cell named not_there" in v.reasons[0]


def test_truncated_or_garbled_candidate_gds_fails(tmp_path, kit):
    """A candidate GDS cut short or not a GDS at all fails with a reason."""
    c = load("inv_2")
    src = BUILD / "cells" / "inv_2" / f"{c.name}.gds"
    cut = tmp_path / "cut.gds"
    cut.write_bytes(src.read_bytes()[: src.stat().st_size // 2])
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a GDS stream\n" * 20)
    for p in (cut, junk):
        v = kitxor.check_cell(p, c.name, kit)
        assert not v.passed and v.reasons and p.name in v.reasons[0], v.line()


def test_candidate_with_nothing_on_the_compared_layers_fails(tmp_path, kit):
    lay = kdb.Layout()
    lay.dbu = 0.001
    lay.create_cell("empty").shapes(lay.layer(235, 4)).insert(kdb.Box(0, 0, 480, 3330))
    p = tmp_path / "e.gds"
    lay.write(str(p))
    v = kitxor.check_cell(p, "empty", kit)
    assert not v.passed and "nothing on the compared layers" in v.reasons[0], v.line()


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_aligned_ratio_takes_the_least_corner_alignment(side):
    """A kit cell of two bars, with a thin strip added 50 nm beyond one
    side: the least ratio over the four corner alignments is the strip's share (50/850), whichever
    side it is on; the greatest of the four is larger (so taking the max would be caught)."""
    def shape(boxes):
        li1 = kdb.Region()
        for bx in boxes:
            li1.insert(kdb.Box(*bx))
        return kitxor.normalise("s", [kdb.Region(), kdb.Region(), li1, kdb.Region()])
    bars = [(0, 0, 400, 1000), (600, 0, 1000, 1000)] if side in ("left", "right") else \
           [(0, 0, 1000, 400), (0, 600, 1000, 1000)]
    strip = {"left": (-100, 0, -50, 1000), "right": (1050, 0, 1100, 1000),
             "bottom": (0, -100, 1000, -50), "top": (0, 1050, 1000, 1100)}[side]
    kit_bars, cand = shape(bars), shape(bars + [strip])
    r = kitxor.aligned_ratio(cand, kit_bars)
    assert abs(r - 50 / 850) < 1e-12, r
    every = [kitxor.xor_ratio(cand, kit_bars, dx, dy) for dx in (0, kit_bars.w - cand.w)
             for dy in (0, kit_bars.h - cand.h)]
    assert max(every) > r + 0.1


@pytest.mark.parametrize("past,fails", [(0.99, True), (1.01, False)])
def test_near_copy_just_past_and_just_inside_the_limit_on_real_geometry(tmp_path, kit, past, fails):
    """A kit cell (hs inv_2, as read by the gate) with one li1 strip
    added 20 nm beyond its right edge, sized so that XOR/union is 1 % under / 1 % over
    kitxor.near_copy_ratio: under fails as a near copy, over passes."""
    ks = next(s for s in kit.cells if s.name == HS_INV)
    t = LIMIT * past
    w = 110                                                  # nm; with the 20 nm gap the bbox grows under 10 %
    h = round(t * ks.area / (1 - t) / w)
    assert h <= ks.h and 20 + w <= 0.1 * ks.w, (h, ks.h, ks.w)
    lay = kdb.Layout()
    lay.dbu = 0.001
    top = lay.create_cell("cand")
    for (_, ld), r in zip(kitxor.layers(), ks.regions):
        top.shapes(lay.layer(*ld)).insert(r)
    li1 = dict(kitxor.layers())["li1"]
    top.shapes(lay.layer(*li1)).insert(kdb.Box(ks.w + 20, 0, ks.w + 20 + w, h))
    gds = tmp_path / "cand.gds"
    lay.write(str(gds))
    v = kitxor.check_cell(gds, "cand", kit)
    assert v.figures["least_xored_kit_cell"] == HS_INV and not v.figures["exact"], v.figures
    assert v.figures["least_xored_ratio"] == pytest.approx(w * h / (ks.area + w * h), abs=2e-6)
    assert v.passed is (not fails), v.line()


def test_least_screen_bound_in_both_orders():
    def shape(h):
        li1 = kdb.Region(kdb.Box(0, 0, 1000, h))
        return kitxor.normalise(f"k{h}", [kdb.Region(), kdb.Region(), li1, kdb.Region()])
    cand = shape(1000)
    far, farther = shape(1500), shape(3000)        # bounds 0.2 and 0.5
    for cells in ([far, farther], [farther, far]):
        near, least = kitxor.screen(cand, kitxor.Kit(cells=cells), 0.05)
        assert near == [] and abs(least - 500 / 2500) < 1e-12


def test_copy_padded_equally_on_two_sides_is_caught():
    """A kit-like cell with a thin strip added on the left and on the right aligns at no corner;
    the centre alignment catches it."""
    def shape(boxes):
        li1 = kdb.Region()
        for b in boxes:
            li1.insert(kdb.Box(*b))
        return kitxor.normalise("s", [kdb.Region(), kdb.Region(), li1, kdb.Region()])
    kit_cell = shape([(0, 0, 1000, 3330), (200, 500, 800, 900)])
    padded = shape([(-400, 0, 1400, 20), (0, 0, 1000, 3330), (200, 500, 800, 900)])
    kit = kitxor.Kit(cells=[kit_cell], read={"k": 1}, by_fp={kit_cell.fp: ["k"]})
    corners_only = min(kitxor.xor_ratio(padded, kit_cell, dx, dy)
                       for dx, dy in {(0, 0), (kit_cell.w - padded.w, 0), (0, kit_cell.h - padded.h),
                                      (kit_cell.w - padded.w, kit_cell.h - padded.h)})
    assert corners_only >= 0.05          # the corners alone would miss it
    exact, ratios = kitxor.compare(padded, kit, 0.05)
    best = kitxor.least(ratios)
    assert best is not None and best.ratio < 0.05 and not kitxor.judge(exact, best, 0.05)[0]
