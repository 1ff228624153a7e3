"""The routed block (step "block"): its verdicts in the main build, and the judges and readers of
each of its gates on planted inputs (STA slack and corners, STA log, DRVs, missing tools and kit,
an open in the routed DEF, foreign GDS layers, the tech LEF)."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from carecomp import ROOT, spec, tech
from carecomp.block import flow as bflow
from carecomp.block import lvs as blvs
from carecomp.block import merge as bmerge
from carecomp.block import pnr, rcx, sta, techlef
from carecomp.cells import all_cells
from carecomp.flow import Context
from carecomp.verdict import Verdict

CORNERS = list(spec.corners())


def block_verdicts(build: Path) -> dict:
    vdir = build / "verdicts" / "block"
    assert vdir.is_dir(), f"no block verdicts under {vdir}"
    return {v.subject: v for v in (Verdict.read(f) for f in sorted(vdir.glob("*.json")))}


# ---------------------------------------------------------------------------------------------
# the main build

def test_block_verdicts_pass(built):
    vs = block_verdicts(built)
    want = {bflow.subject(c) for c in bflow.checks()}
    assert set(vs) == want, f"block verdicts {sorted(vs)} are not {sorted(want)}"
    bad = [v.line() for v in vs.values() if not v.passed]
    assert not bad, "\n".join(bad)
    p = vs[bflow.subject("pnr")].figures
    assert p["drvs"] == 0
    for c in all_cells():
        assert p["masters"].get(c.name, 0) > 0, f"{c.name} not in the block"
    assert vs[bflow.subject("drc_magic")].figures["violations"] == 0
    assert vs[bflow.subject("drc_klayout")].figures["violations"] == 0
    assert vs[bflow.subject("drc_klayout")].figures["categories"] > 0
    for corner in CORNERS:
        assert vs[bflow.subject("rcx")].figures[f"{corner}_nets"] > 0
        spef = built / "block" / "rcx" / corner / f"{bflow.TOP}.{corner}.spef"
        assert spef.is_file() and spef.stat().st_size > 0
        f = vs[bflow.subject(f"sta_{corner}")].figures
        assert f["setup_slack_ns"] >= 0 and f["hold_slack_ns"] >= 0 and f["max_slew_violations"] == 0


def test_core_is_whole_sites_and_rows(built):
    text = (built / "block" / "pnr" / f"{bflow.TOP}.def").read_text()
    sw = round(float(tech.template()["site"]["width"]) * 1000)
    rh = round(float(tech.template()["row_height"]) * 1000)
    rows = re.findall(r"^ROW \S+ (\S+) (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0", text, re.M)
    assert rows
    assert {r[0] for r in rows} == {tech.template()["site"]["name"]}
    assert {int(r[4]) for r in rows} == {sw}
    ys = sorted(int(r[2]) for r in rows)
    assert all(b - a == rh for a, b in zip(ys, ys[1:]))
    assert len({(int(r[1]), int(r[3])) for r in rows}) == 1      # every row the same whole number of sites
    assert int(rows[0][1]) % sw == 0 and ys[0] % rh == 0           # the core starts on whole sites and rows


# ---------------------------------------------------------------------------------------------
# STA judge

def _r(corner: str, setup: float = 0.5, hold: float = 0.3, slew: int = 0, cap: int = 0, un=("VPWR", "VGND")):
    return sta.StaResult(corner, setup, hold, slew, cap, 11, list(un))


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_slack_just_below_zero_fails_at_or_above_zero_passes(kind):
    for val, ok in ((-1e-4, False), (0.0, True), (1e-4, True)):
        v = sta.judge(_r("tt", **{kind: val}), "x")
        assert v.passed is ok, (kind, val, v.reasons)


def test_slew_cap_and_annotation_limits():
    assert not sta.judge(_r("tt", slew=1), "x").passed
    assert not sta.judge(_r("tt", cap=1), "x").passed
    assert not sta.judge(_r("tt", un=("VPWR", "VGND", "c4_n3")), "x").passed
    assert sta.judge(_r("tt", slew=0, cap=0), "x").passed


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_one_corner_failing_fails_in_both_orders(kind):
    a, b = CORNERS[0], CORNERS[1]
    assert sta.judge_corners({a: _r(a), b: _r(b)}, "x").passed
    assert not sta.judge_corners({a: _r(a), b: _r(b, **{kind: -0.001})}, "x").passed
    assert not sta.judge_corners({a: _r(a, **{kind: -0.001}), b: _r(b)}, "x").passed
    assert not sta.judge_corners({b: _r(b, **{kind: -0.001}), a: _r(a)}, "x").passed
    could_not = Verdict("block", "x", False, reasons=["planted"])
    assert not sta.judge_corners({a: _r(a), b: could_not}, "x").passed
    assert not sta.judge_corners({a: could_not, b: _r(b)}, "x").passed
    assert not sta.judge_corners({}, "x").passed


def test_worst_slack_over_corners_on_unequal_inputs_both_orders():
    a, b = CORNERS[0], CORNERS[1]
    for order in ((a, b), (b, a)):
        v = sta.judge_corners({c: {a: _r(a, 0.7, 0.2), b: _r(b, 0.4, 0.5)}[c] for c in order}, "x")
        assert (v.figures["worst_setup_slack_ns"], v.figures["worst_setup_corner"]) == (0.4, b)
        assert (v.figures["worst_hold_slack_ns"], v.figures["worst_hold_corner"]) == (0.2, a)
        v = sta.judge_corners({c: {a: _r(a, 0.4, 0.5), b: _r(b, 0.7, 0.2)}[c] for c in order}, "x")
        assert (v.figures["worst_setup_slack_ns"], v.figures["worst_setup_corner"]) == (0.4, a)
        assert (v.figures["worst_hold_slack_ns"], v.figures["worst_hold_corner"]) == (0.2, b)


# ---------------------------------------------------------------------------------------------
# STA log reader

def _log(built: Path, corner: str) -> str:
    return (built / "block" / "sta" / corner / "sta.log").read_text()


def test_sta_log_reader_agrees_with_the_verdicts(built):
    vs = block_verdicts(built)
    for corner in CORNERS:
        r = sta.parse_log(_log(built, corner), corner)
        f = vs[bflow.subject(f"sta_{corner}")].figures
        assert round(r.setup_slack_ns, 4) == f["setup_slack_ns"]
        assert round(r.hold_slack_ns, 4) == f["hold_slack_ns"]


def test_garbled_or_truncated_sta_log_fails(built):
    text = _log(built, CORNERS[0])
    sta.parse_log(text, CORNERS[0])
    bad = {
        "empty": "",
        "truncated": text[: len(text) // 2],
        "no done": text.replace("CCSTAGE done", ""),
        "slack garbled": re.sub(r"^(\s*)(-?[\d.]+)(\s+slack \(MET\))", r"\1x.yz\3", text, count=1, flags=re.M),
        "result missing": re.sub(r"^CCRESULT hold_slack_ns .*\n", "", text, flags=re.M),
        "result unreadable": re.sub(r"^CCRESULT max_slew_violations .*$", "CCRESULT max_slew_violations many",
                                    text, flags=re.M),
        "result disagrees": re.sub(r"^CCRESULT setup_slack_ns .*$", "CCRESULT setup_slack_ns 5.0", text, flags=re.M),
    }
    for what, t in bad.items():
        assert t != text or what == "empty", what
        with pytest.raises(tech.ToolError):
            sta.parse_log(t, CORNERS[0])


def test_liberty_warning_or_black_box_in_log_fails(built):
    text = _log(built, CORNERS[0])
    plants = [
        "Warning: carecomp_sc__tt_025C_1v80.lib line 40, cell carecomp_sc__inv_2 pin A missing capacitance.\n",
        "Warning: spine.routed.v line 12, module carecomp_sc__buf_4 not found. Creating black box for c0_u2.\n",
        "Creating black box for c0_u2.\n",
    ]
    for plant in plants:
        t = text.replace("CCSTAGE read_verilog\n", "CCSTAGE read_verilog\n" + plant, 1)
        assert t != text
        with pytest.raises(tech.ToolError, match="warnings"):
            sta.parse_log(t, CORNERS[0])


def _drop_cell(lib_text: str, cell: str) -> str:
    """The Liberty text without the group cell ("<cell>") { ... }."""
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', lib_text, re.M)
    assert m, cell
    depth, i = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(lib_text[i], 0)
        i += 1
    return lib_text[: m.start()] + lib_text[i:]


def test_a_cell_missing_from_the_liberty_black_boxes_and_fails(built, tmp_path):
    """The real tool: a Liberty copy without buf_4 gives OpenSTA's black box, and the corner fails."""
    corner = CORNERS[0]
    lib = _lib_used(built, corner)
    bad = tmp_path / lib.name
    bad.write_text(_drop_cell(lib.read_text(), tech.cell_name("buf_4")))
    b = built / "block"
    v, _ = sta.corner_verdict(tmp_path / "sta", corner, "x", lib=bad, verilog=b / "pnr" / f"{bflow.TOP}.routed.v",
                              top=bflow.TOP, sdc=b / f"{bflow.TOP}.sdc",
                              spef=b / "rcx" / corner / f"{bflow.TOP}.{corner}.spef")
    assert not v.passed
    why = " ".join(v.reasons)
    assert "STA log has warnings" in why and re.search("black box|not found", why, re.I), v.reasons


# ---------------------------------------------------------------------------------------------
# P&R judge

def _pnr_res(drvs: int, drop: str | None = None) -> dict:
    masters = {c.name: 3 for c in all_cells()}
    if drop:
        masters.pop(tech.cell_name(drop))
    return {"drvs": drvs, "rows": 7, "masters": masters}


def test_drv_count_one_fails_zero_passes():
    kinds = {c.name: c.kind for c in all_cells()}
    names = [c.name for c in all_cells()]
    assert bflow.judge_pnr(_pnr_res(0), names, kinds).passed
    v = bflow.judge_pnr(_pnr_res(1), names, kinds)
    assert not v.passed and "1 detailed-route DRVs" in v.reasons[0]


@pytest.mark.parametrize("folder", [c.folder for c in all_cells()])
def test_a_library_cell_missing_from_the_block_fails(folder):
    kinds = {c.name: c.kind for c in all_cells()}
    names = [c.name for c in all_cells()]
    v = bflow.judge_pnr(_pnr_res(0, drop=folder), names, kinds)
    assert not v.passed and any(tech.cell_name(folder) in r for r in v.reasons)


def test_pnr_log_without_results_fails():
    with pytest.raises(tech.ToolError, match="drvs"):
        pnr.parse_log("CCRESULT rows 7\nCCRESULT placement_ok 1\nCCRESULT master x 1\n")
    with pytest.raises(tech.ToolError, match="errors"):
        pnr.parse_log("CCRESULT rows 7\nCCRESULT placement_ok 1\nCCRESULT drvs 0\nCCRESULT done 1\n"
                      "CCRESULT master x 1\n[ERROR GRT-0042] planted\n")


# ---------------------------------------------------------------------------------------------
# missing tool, wrong kit

def _lib_used(built: Path, corner: str = CORNERS[0]) -> Path:
    """The Liberty file the main flow's STA read at a corner (the committed one if it did not run)."""
    v = block_verdicts(built)[bflow.subject(f"sta_{corner}")]
    return Path(v.figures.get("liberty") or bflow.liberty(Context(build=built), corner))


def _ctx_on_built(built: Path, tmp_path: Path) -> Context:
    """A build folder in tmp_path that reads the main build's cell GDS and merged LEF."""
    b = tmp_path / "build"
    (b / "lef").mkdir(parents=True)
    lef = bflow.cell_lef(Context(build=built))
    (b / "lef" / lef.name).symlink_to(lef)
    (b / "cells").symlink_to(built / "cells")
    return Context(build=b, cells=all_cells(), jobs=2, lib_dir=_lib_used(built).parent)


def test_openroad_not_on_path_fails(built, tmp_path, monkeypatch):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in ("magic", "netgen", "klayout", "sta", "ngspice"):
        if shutil.which(t):
            (bindir / t).symlink_to(shutil.which(t))
    path = os.pathsep.join([str(bindir), "/usr/bin", "/bin"])
    assert shutil.which("openroad", path=path) is None
    monkeypatch.setenv("PATH", path)
    vs = bflow.run(_ctx_on_built(built, tmp_path))
    assert [v.subject for v in vs] == [bflow.subject(c) for c in bflow.checks()]
    assert not any(v.passed for v in vs)
    assert "tool not found on PATH: openroad" in " ".join(vs[0].reasons), vs[0].reasons


def test_nokit_fails(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(tech.ToolError, match="process kit 'nokit' not found"):
        techlef.write(tmp_path / "x.tlef")
    vs = bflow.run(_ctx_on_built(built, tmp_path))
    assert vs and not any(v.passed for v in vs)
    assert "process kit 'nokit' not found" in " ".join(vs[0].reasons), vs[0].reasons


# ---------------------------------------------------------------------------------------------
# an open in the routed DEF

def cut_net_routing(def_text: str, net: str) -> str:
    """The DEF with the routing (+ ROUTED ... ;) of one regular net deleted, its connections kept."""
    nets = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", def_text, re.M | re.S)
    assert nets
    m = re.search(rf"^\s*- {re.escape(net)} (.*?);[ \t]*$", nets.group(1), re.M | re.S)
    assert m and "+ ROUTED" in m.group(0), f"net {net} has no routing in the DEF"
    entry = m.group(0)
    kept = entry[: entry.index("+ ROUTED")].rstrip() + " ;"
    start = nets.start(1) + m.start()
    return def_text[:start] + kept + def_text[start + len(entry):]


def _def_to_lvs(built: Path, def_file: Path, rundir: Path) -> Verdict:
    from carecomp.lvs.extract import extract
    cells = all_cells()
    ctx = Context(build=built)
    merged = bmerge.merge(rundir / "merge", [ctx.gds(c) for c in cells], bflow.tech_lef_path(ctx), def_file,
                          bflow.TOP)
    lay = extract(merged, bflow.TOP, rundir / "ext", "lvs")
    ignored = [c.name for c in cells if c.kind in ("tap", "fill")]
    return blvs.block_lvs(rundir / "lvs", lay, bflow.TOP, [c.file(".spice") for c in cells],
                          built / "block" / "pnr" / f"{bflow.TOP}.pwr.v", bflow.TOP, ignored, "x")


def _internal_net(def_text: str) -> str:
    """A routed net between two cells (named as in blocks/spine/spine.v)."""
    m = re.search(r"^\s*- (c4_n\d+) \(", def_text, re.M)
    assert m
    return m.group(1)


def test_def_copy_passes_lvs(built, tmp_path):
    src = built / "block" / "pnr" / f"{bflow.TOP}.def"
    d = tmp_path / src.name
    shutil.copyfile(src, d)
    v = _def_to_lvs(built, d, tmp_path)
    assert v.passed, v.reasons


def test_def_with_one_net_unrouted_fails_lvs(built, tmp_path):
    src = built / "block" / "pnr" / f"{bflow.TOP}.def"
    text = src.read_text()
    cut = cut_net_routing(text, _internal_net(text))
    assert cut != text and len(cut) < len(text)
    d = tmp_path / src.name
    d.write_text(cut)
    v = _def_to_lvs(built, d, tmp_path)
    assert not v.passed
    assert any("do not match" in r or "counts differ" in r for r in v.reasons), v.reasons


# ---------------------------------------------------------------------------------------------
# merged GDS layers, tech LEF

def _gds(path: Path, layers: list) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    for l, d in layers:
        top.shapes(ly.layer(l, d)).insert(kdb.Box(0, 0, 1000, 140))
    ly.write(str(path))
    return path


def test_merged_gds_layer_check(tmp_path):
    m1, m2 = tech.layer("met1"), tech.layer("met2")
    figs, reasons = bmerge.check_layers(_gds(tmp_path / "ok.gds", [m1, m2]), "t")
    assert not reasons
    _, reasons = bmerge.check_layers(_gds(tmp_path / "foreign.gds", [m1, m2, (3, 0)]), "t")
    assert len(reasons) == 1 and "(3, 0)" in reasons[0]
    _, reasons = bmerge.check_layers(_gds(tmp_path / "nomet2.gds", [m1]), "t")
    assert len(reasons) == 1 and "met2" in reasons[0]
    with pytest.raises(tech.ToolError):
        bmerge.check_layers(_gds(tmp_path / "x.gds", [m1]), "nosuchcell")


def test_tech_lef_site_and_pitches(tmp_path):
    text = techlef.write(tmp_path / "t.tlef").read_text()
    s = tech.template()["site"]
    assert techlef.sites(text) == {s["name"]: (s["width"], s["height"])}
    assert "unithd" not in text
    assert techlef.met1_pitch(text) == tech.template()["met1_pitch"]
    kit = techlef.kit_tlef().read_text()
    with pytest.raises(tech.ToolError, match="unithd"):
        techlef.transform(kit.replace("unithd", "othersite"))


# ---------------------------------------------------------------------------------------------
# missing inputs, RC extraction inputs

def test_missing_cell_lef_or_liberty_fails_every_check(built, tmp_path):
    ctx = _ctx_on_built(built, tmp_path)
    (ctx.build / "lef" / bflow.cell_lef(ctx).name).unlink()
    vs = bflow.run(ctx)
    assert len(vs) == len(bflow.checks()) and not any(v.passed for v in vs)
    assert "merged cell LEF missing" in vs[0].reasons[0]
    ctx = _ctx_on_built(built, tmp_path / "b2")
    ctx.lib_dir = tmp_path / "nolib"
    vs = bflow.run(ctx)
    assert not any(v.passed for v in vs) and "Liberty of corner" in vs[0].reasons[0]


def test_rc_rules_and_spef_reader(tmp_path):
    for corner in CORNERS:
        assert rcx.rules(corner).is_file()
    with pytest.raises(tech.ToolError, match="no rc_rules"):
        rcx.rules("nocorner")
    (tmp_path / "x.spef").write_text("garbage\n")
    with pytest.raises(tech.ToolError, match="not a SPEF"):
        rcx.spef_nets(tmp_path / "x.spef")
    (tmp_path / "y.spef").write_text('*SPEF "ieee 1481-1999"\n*D_NET *1 0.001\n*END\n*D_NET *2 0.002\n*END\n')
    assert rcx.spef_nets(tmp_path / "y.spef") == 2


def test_one_corner_rc_rules_missing_fails_that_corner_only(built, tmp_path, monkeypatch):
    odb = built / "block" / "pnr" / f"{bflow.TOP}.odb"
    good, bad = CORNERS[0], CORNERS[1]
    monkeypatch.setitem(spec.corners()[bad], "rc_rules", str(tmp_path / "no.calibre"))
    r = rcx.extract(tmp_path / good, good, odb, bflow.TOP)
    assert r["nets"] > 0 and Path(r["spef"]).stat().st_size > 0
    with pytest.raises(tech.ToolError, match="rule file of corner"):
        rcx.extract(tmp_path / bad, bad, odb, bflow.TOP)


# ---------------------------------------------------------------------------------------------
# the block's DRC and LVS sub-verdicts on removed inputs and a missing tool

@pytest.mark.parametrize("kind", ["magic", "klayout"])
def test_block_drc_on_a_missing_merged_gds_fails(tmp_path, kind):
    v = bflow._drc(kind, tmp_path / "absent.gds", tmp_path / "run")
    assert v.step == "block" and v.subject == bflow.subject(f"drc_{kind}")
    assert not v.passed and "GDS file missing" in v.reasons[0], v.line()


@pytest.mark.parametrize("kind", ["magic", "klayout"])
def test_block_drc_tool_not_on_path_fails(built, tmp_path, monkeypatch, kind):
    merged = built / "block" / "merge" / f"{bflow.TOP}.gds"
    assert merged.is_file(), f"no merged block GDS {merged}"
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    v = bflow._drc(kind, merged, tmp_path / "run")
    assert not v.passed and f"tool not found on PATH: {kind}" in v.reasons[0], v.line()


def _lvs_inputs(built: Path) -> tuple:
    cells = all_cells()
    lay = built / "block" / "ext" / "lvs" / f"{bflow.TOP}.spice"
    pwr = built / "block" / "pnr" / f"{bflow.TOP}.pwr.v"
    return cells, lay, pwr


def test_block_lvs_missing_input_or_netgen_fails(built, tmp_path, monkeypatch):
    cells, _, pwr = _lvs_inputs(built)
    spices = [c.file(".spice") for c in cells]
    ignored = [c.name for c in cells if c.kind in ("tap", "fill")]
    v = blvs.block_lvs(tmp_path / "a", tmp_path / "no_layout.spice", bflow.TOP, spices, pwr, bflow.TOP, ignored, "x")
    assert not v.passed and "LVS input missing" in v.reasons[0] and "no_layout.spice" in v.reasons[0], v.reasons
    lay = tmp_path / "lay.spice"
    lay.write_text(f".subckt {bflow.TOP} A\n.ends\n")
    v = blvs.block_lvs(tmp_path / "b", lay, bflow.TOP, spices, tmp_path / "no.v", bflow.TOP, ignored, "x")
    assert not v.passed and "no.v" in v.reasons[0], v.reasons
    v = blvs.block_lvs(tmp_path / "c", lay, bflow.TOP, spices, pwr, bflow.TOP, [], "x")
    assert not v.passed and "no tap or fill cell" in v.reasons[0], v.reasons
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    v = blvs.block_lvs(tmp_path / "d", lay, bflow.TOP, spices, pwr, bflow.TOP, ignored, "x")
    assert not v.passed and "tool not found on PATH: netgen" in v.reasons[0], v.reasons


@pytest.mark.parametrize("kind", ["tap", "fill"])
def test_block_without_its_tap_or_fill_fails(kind):
    kinds = {c.name: c.kind for c in all_cells()}
    names = [c.name for c in all_cells()]
    res = {"drvs": 0, "rows": 7, "masters": {c: 3 for c, k in kinds.items() if k != kind}}
    v = bflow.judge_pnr(res, names, kinds)
    assert not v.passed and any(f"no {kind} cell placed" in r for r in v.reasons), v.reasons


def test_block_with_a_foreign_cell_fails():
    kinds = {c.name: c.kind for c in all_cells()}
    names = [c.name for c in all_cells()]
    res = {"drvs": 0, "rows": 7, "masters": dict({c: 3 for c in names}, sky130_fd_sc_hd__inv_1=1)}
    v = bflow.judge_pnr(res, names, kinds)
    assert not v.passed and any("sky130_fd_sc_hd__inv_1" in r for r in v.reasons), v.reasons


@pytest.mark.parametrize("kind", ["slew", "cap"])
def test_one_corner_with_one_slew_or_cap_violation_fails_in_both_orders(kind):
    a, b = CORNERS[0], CORNERS[1]
    for bad in (a, b):
        rs = {c: _r(c, **({kind: 1} if c == bad else {})) for c in (a, b)}
        v = sta.judge_corners(rs, "x")
        assert not v.passed and any(r.startswith(f"{bad}: 1 max") for r in v.reasons), v.reasons


# ---------------------------------------------------------------------------------------------
# a DRC violation planted in the merged block GDS

PLANT_GAP = 135          # nm: 5 nm under the kit's met1 spacing rule m1.2 (0.14 um)
PLANT_SIDE = 300         # nm: the planted met1 square (0.09 um2, over the 0.083 um2 minimum area)
BLOCK_SPACING_RULE = {"magic": "(met1.2)", "klayout": "m1.2"}     # the rule name each gate reports


def _plant_site(ly, top) -> tuple:
    """(wire box, planted box) in dbu: the first met1 shape of the top cell itself (a routed wire,
    in order of its box) at least 1 um long beside which a PLANT_SIDE square PLANT_GAP away from
    the middle of its long side has no other met1 (the cells' own included) within 0.4 um."""
    import klayout.db as kdb
    li = ly.layer(*tech.layer("met1"))
    every = kdb.Region(top.begin_shapes_rec(li))
    every.merge()
    g, s = PLANT_GAP, PLANT_SIDE
    for w in sorted((sh.bbox() for sh in top.shapes(li).each()),
                    key=lambda b: (b.left, b.bottom, b.right, b.top)):
        if max(w.width(), w.height()) < 1000:
            continue
        if w.height() >= w.width():
            ym = (w.bottom + w.top) // 10 * 5
            cands = [kdb.Box(w.right + g, ym - s // 2, w.right + g + s, ym + s // 2),
                     kdb.Box(w.left - g - s, ym - s // 2, w.left - g, ym + s // 2)]
        else:
            xm = (w.left + w.right) // 10 * 5
            cands = [kdb.Box(xm - s // 2, w.top + g, xm + s // 2, w.top + g + s),
                     kdb.Box(xm - s // 2, w.bottom - g - s, xm + s // 2, w.bottom - g)]
        for b in cands:
            near = every.interacting(kdb.Region(b.enlarged(kdb.Vector(400, 400))))
            if (near.count() == 1 and not near.interacting(kdb.Region(w)).is_empty()
                    and (every & kdb.Region(b.enlarged(kdb.Vector(g, g)))).is_empty()
                    and top.bbox().contains(b.p1) and top.bbox().contains(b.p2)):
                return w, b
    raise AssertionError("no routed met1 wire of the block with room beside it for the planted square")


def _block_copy(built: Path, tmp_path: Path, plant: bool) -> tuple:
    """(GDS, planted box in dbu or None): a copy of the merged block GDS; with plant, one met1
    square PLANT_GAP from a routed wire."""
    import klayout.db as kdb
    merged = built / "block" / "merge" / f"{bflow.TOP}.gds"
    assert merged.is_file(), f"no merged block GDS {merged}"
    out = tmp_path / f"{bflow.TOP}.gds"
    if not plant:
        shutil.copyfile(merged, out)
        return out, None
    ly = kdb.Layout()
    ly.read(str(merged))
    top = ly.cell(bflow.TOP)
    wire, box = _plant_site(ly, top)
    gap = max(box.left - wire.right, wire.left - box.right, box.bottom - wire.top, wire.bottom - box.top)
    assert gap == PLANT_GAP and box.left % 5 == 0 and box.bottom % 5 == 0, (wire, box)
    top.shapes(ly.layer(*tech.layer("met1"))).insert(box)
    ly.write(str(out))
    return out, box


def _reported_points(kind: str, v) -> list:
    """(x, y) um of every corner of the first error each rule reports (Magic: its listing's first
    box of the rule; KLayout: the first edge pair of the category)."""
    from carecomp.drc import klayout as kl
    from carecomp.drc import magic as mg
    if kind == "magic":
        lst = mg.parse_listing((Path(v.report).parent / mg.LISTING).read_text(), bflow.TOP)
        return [(b[i], b[j]) for b in lst.first.values() for i, j in ((0, 1), (2, 3))]
    db = kl.parse_lyrdb(Path(v.report).read_text())
    nums = [float(x) for f in db.first.values() for x in re.findall(r"-?\d+(?:\.\d+)?", f)]
    assert nums and len(nums) % 2 == 0, db.first
    return list(zip(nums[0::2], nums[1::2]))


@pytest.mark.parametrize("kind", ["magic", "klayout"])
@pytest.mark.parametrize("plant", [False, True], ids=["copy", "planted"])
def test_block_drc_planted_met1_spacing(built, tmp_path, kind, plant):
    """The merged block GDS copied unchanged passes both DRC gates; with one met1 square 0.135 um
    from a routed met1 wire of the top cell (rule m1.2, 0.14 um) both fail on that rule alone."""
    from carecomp.drc.klayout import klayout_drc
    from carecomp.drc.magic import magic_drc
    gds, box = _block_copy(built, tmp_path, plant)
    check = magic_drc if kind == "magic" else klayout_drc
    v = check(gds, bflow.TOP, tmp_path / "run")
    if not plant:
        assert v.passed and v.figures["violations"] == 0, v.line()
        return
    rule = BLOCK_SPACING_RULE[kind]
    assert not v.passed and v.figures["violations"] >= 1, v.line()
    assert v.figures["rules"] and all(rule in r for r in v.figures["rules"]), v.figures["rules"]
    if kind == "klayout":
        assert v.figures["rules"] == {rule: 1}, v.figures["rules"]
    near = box.enlarged(PLANT_GAP + 5, PLANT_GAP + 5)        # the planted square and its gap, dbu
    for x, y in _reported_points(kind, v):                     # um, dbu 0.001
        assert near.contains(kdb_point(x, y)), (x, y, box)


def kdb_point(x_um: float, y_um: float):
    import klayout.db as kdb
    return kdb.Point(round(x_um * 1000), round(y_um * 1000))


# ---------------------------------------------------------------------------------------------
# STA against SPICE (carecomp.block.sta_spice): the worst path's plain STA delay vs ngspice

from carecomp.block import sta_spice  # noqa: E402

SPICE_NS = {"rise": 0.40, "fall": 0.35}       # planted SPICE delays (edges apart by 12.5 %)


def _cr(corner: str, sta_ns: dict | None = None, spice_ns: dict | None = None) -> sta_spice.CornerResult:
    sp = dict(spice_ns or SPICE_NS)
    return sta_spice.CornerResult(corner, "a4", "y9", dict(sta_ns or sp), sp, {"rise": "rise", "fall": "fall"})


def _stasp_dir(built: Path, corner: str) -> Path:
    return built / "block" / "sta_spice" / corner


def _worst_dirs(built: Path, corner: str) -> list:
    """The worst path's run folders at a corner: the corner's own (one side-input state), or its
    s<i> folders (the states of the stated path with the same ends)."""
    d = _stasp_dir(built, corner)
    return [d] if (d / "edges").is_dir() else sorted(x for x in d.glob("s[0-9]*") if x.is_dir())


def test_sta_spice_verdict_passes(built):
    v = block_verdicts(built)[bflow.subject("sta_spice")]
    assert v.passed, v.line()
    tol = float(spec.spec()["tolerances"]["sta_spice_rel"])
    assert v.figures["tolerance_rel"] == tol and 0 < tol < 0.5
    for c in CORNERS:
        assert " -> " in v.figures[f"{c}_path"]
        for e in sta_spice.EDGES:
            st, sp = v.figures[f"{c}_sta_{e}_ns"], v.figures[f"{c}_spice_{e}_ns"]
            assert st > 0 and sp > 0 and abs(st / sp - 1) <= tol + 1e-4, (c, e, st, sp)
        dirs = _worst_dirs(built, c)
        assert dirs and all((x / "spice" / "sta_spice.log").is_file() for x in dirs)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", [+1, -1], ids=["sta_slow", "sta_fast"])
def test_sta_spice_just_past_the_tolerance_fails_just_inside_passes(corner, edge, side):
    tol = sta_spice.tolerance()
    other = next(c for c in CORNERS if c != corner)
    for frac, ok in ((tol + 0.002, False), (tol - 0.002, True)):
        sta_ns = dict(SPICE_NS)
        sta_ns[edge] = SPICE_NS[edge] * (1 + side * frac)
        for order in ((corner, other), (other, corner)):      # the planted corner first and last
            res = {c: (_cr(c, sta_ns) if c == corner else _cr(c)) for c in order}
            v = sta_spice.judge(res, "x", tol)
            assert v.passed is ok, (corner, edge, side, frac, order, v.reasons)
            if not ok:
                assert len(v.reasons) == 1 and v.reasons[0].startswith(f"{corner}: {edge}"), v.reasons


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_sta_spice_factor_of_two_fails(corner, edge, factor):
    sta_ns = dict(SPICE_NS)
    sta_ns[edge] *= factor
    res = {c: (_cr(c, sta_ns) if c == corner else _cr(c)) for c in CORNERS}
    v = sta_spice.judge(res, "x")
    assert not v.passed and any(r.startswith(f"{corner}: {edge}") for r in v.reasons), v.reasons


def test_sta_spice_swapped_rise_and_fall_fails(built):
    # the built figures with STA's rise and fall swapped
    f = block_verdicts(built)[bflow.subject("sta_spice")].figures
    for corner in CORNERS:
        sp = {e: f[f"{corner}_spice_{e}_ns"] for e in sta_spice.EDGES}
        st = {e: f[f"{corner}_sta_{e}_ns"] for e in sta_spice.EDGES}
        assert sta_spice.judge({corner: _cr(corner, st, sp)}, "x").passed
        swapped = {"rise": st["fall"], "fall": st["rise"]}
        v = sta_spice.judge({corner: _cr(corner, swapped, sp)}, "x")
        assert not v.passed, (corner, swapped, sp)
    # each edge within the tolerance, but STA's slower edge is not SPICE's (SPICE's edges 1.5 tol apart)
    tol = sta_spice.tolerance()
    sp = {"rise": 0.40, "fall": 0.40 * (1 - 1.5 * tol)}
    st = {"rise": sp["rise"] * (1 - 0.9 * tol), "fall": sp["fall"] * (1 + 0.9 * tol)}
    assert st["fall"] > st["rise"]
    assert abs(sp["rise"] - sp["fall"]) / sp["rise"] > tol
    assert all(abs(st[e] / sp[e] - 1) <= tol for e in st)
    v = sta_spice.judge({CORNERS[0]: _cr(CORNERS[0], st, sp)}, "x")
    assert not v.passed and len(v.reasons) == 1 and "slower edge" in v.reasons[0], v.reasons
    # the same pair with STA's slower edge SPICE's passes
    assert sta_spice.judge({CORNERS[0]: _cr(CORNERS[0], {"rise": 0.41, "fall": sp["fall"]}, sp)}, "x").passed


def test_sta_spice_corner_that_could_not_run_fails_in_both_orders():
    a, b = CORNERS[0], CORNERS[1]
    assert sta_spice.judge({a: _cr(a), b: _cr(b)}, "x").passed
    assert not sta_spice.judge({a: _cr(a), b: "planted"}, "x").passed
    assert not sta_spice.judge({a: "planted", b: _cr(b)}, "x").passed
    assert not sta_spice.judge({}, "x").passed


def _path_text(start: str, end: str, arrival: float, edge_in: str = "^", edge_out: str = "^") -> str:
    """One report_checks path in OpenSTA's full format (input port -> output port, -digits 4)."""
    slack = 1.8 - arrival
    return "\n".join([
        f"Startpoint: {start} (input port clocked by vclk)",
        f"Endpoint: {end} (output port clocked by vclk)",
        "Path Group: vclk", "Path Type: max", "",
        "    Delay      Time   Description",
        "-------------------------------------------------------------",
        "   0.0000    0.0000   clock vclk (rise edge)",
        "   0.0000    0.0000   clock network delay (ideal)",
        f"   0.2000    0.2000 {edge_in} input external delay",
        f"   0.0000    0.2000 {edge_in} {start} (in)",
        f"{arrival - 0.2:9.4f} {arrival:9.4f} {edge_out} {end} (out)",
        f"{'':9s} {arrival:9.4f}   data arrival time", "",
        "   2.0000    2.0000   clock vclk (rise edge)",
        "  -0.2000    1.8000   output external delay",
        "             1.8000   data required time",
        "-------------------------------------------------------------",
        "             1.8000   data required time",
        f"{'':9s} {-arrival:9.4f}   data arrival time",
        "-------------------------------------------------------------",
        f"{'':9s} {slack:9.4f}   slack (MET)", "", ""])


def test_sta_spice_worst_path_on_unequal_inputs_both_orders():
    slow, fast = _path_text("a4", "y9", 0.6583), _path_text("a0", "y0", 0.5120, "v", "^")
    for text in (slow + fast, fast + slow):
        paths = sta_spice.parse_paths(text)
        assert [p.endpoint for p in paths] == (["y9", "y0"] if text.startswith(slow) else ["y0", "y9"])
        w = sta_spice.worst_path(paths)
        assert (w.startpoint, w.endpoint) == ("a4", "y9")
        assert round(w.delay_ns, 4) == 0.4583 and w.start_edge == "rise" and w.end_edge == "rise"
    f = sta_spice.parse_paths(fast)[0]
    assert (f.start_edge, f.end_edge, round(f.delay_ns, 4)) == ("fall", "rise", 0.312)


def test_sta_spice_reads_the_built_sta_logs(built):
    v = block_verdicts(built)[bflow.subject("sta_spice")]
    for c in CORNERS:
        d = _stasp_dir(built, c)
        ports, sections = sta_spice.split_log((d / "worst" / "sta.log").read_text(), "worst")
        assert {n for n, k in ports.items() if k == "inout"} == set(sta_spice.SUPPLIES)
        w = sta_spice.worst_path(sta_spice.parse_paths(sections["worst"]))
        assert f"{w.startpoint} -> {w.endpoint}" == v.figures[f"{c}_path"]
        got = [sta_spice.edge_paths((x / "edges" / "sta.log").read_text(), w.startpoint, w.endpoint, "edges")
               for x in _worst_dirs(built, c)]
        for e in sta_spice.EDGES:
            assert round(max(g[e].delay_ns for g in got), 4) == v.figures[f"{c}_sta_{e}_ns"]


def test_sta_spice_garbled_or_truncated_sta_report_fails(built):
    d = _stasp_dir(built, CORNERS[0])
    worst = (d / "worst" / "sta.log").read_text()
    ports, sections = sta_spice.split_log(worst, "worst")
    w = sta_spice.worst_path(sta_spice.parse_paths(sections["worst"]))
    text = (_worst_dirs(built, CORNERS[0])[0] / "edges" / "sta.log").read_text()
    sta_spice.edge_paths(text, w.startpoint, w.endpoint, "edges")
    row = re.compile(rf"^(\s*-?[\d.]+\s+)(-?[\d.]+)(\s+\^ {re.escape(w.endpoint)} \(out\))$", re.M)
    assert row.search(text)
    bad = {
        "empty": ("", "empty"),
        "truncated": (text[: len(text) // 2], "stages"),
        "no done": (text.replace("CCSTAGE done", ""), "stages"),
        "row garbled": (row.sub(r"\1x.yz\3", text, count=1), "unparsed"),
        "unknown line": (text.replace("Path Type: max", "Path Type: max\nsomething else", 1), "unparsed"),
        "no fall section": (text.replace("CCPATH fall", "CCPATH fal"), "no fall"),
        "warning": (text.replace("CCSTAGE report", "Warning: planted\nCCSTAGE report"), "warnings"),
        "wrong endpoint": (text, "not"),
        "min path": (text.replace("Path Type: max", "Path Type: min"), "not max"),
    }
    for what, (t, msg) in bad.items():
        end = "y0" if what == "wrong endpoint" else w.endpoint
        with pytest.raises(tech.ToolError, match=msg):
            sta_spice.edge_paths(t, w.startpoint, end, "edges")
    with pytest.raises(tech.ToolError, match="truncated|slack"):
        sta_spice.parse_paths(sections["worst"][: sections["worst"].rfind("slack")])
    with pytest.raises(tech.ToolError, match="no path report"):
        sta_spice.parse_paths("\n\n")


def _spice_inputs(built: Path, corner: str) -> tuple:
    d = _stasp_dir(built, corner)
    ports, sections = sta_spice.split_log((d / "worst" / "sta.log").read_text(), "worst")
    w = sta_spice.worst_path(sta_spice.parse_paths(sections["worst"]))
    pex = built / "block" / "sta_spice" / "rc" / f"{bflow.TOP}.rc.spice"
    assert pex.is_file()
    return pex, ports, w


def test_sta_spice_missing_meas_fails(built, tmp_path):
    # the endpoint of another chain never switches when the worst path's startpoint is driven
    pex, ports, w = _spice_inputs(built, CORNERS[0])
    other = next(p for p, k in sorted(ports.items()) if k == "output" and p != w.endpoint)
    edges = {"rise": w.start_edge, "fall": "fall" if w.start_edge == "rise" else "rise"}
    with pytest.raises(tech.ToolError, match=r"cc_d_rise (failed|missing)"):
        sta_spice.spice_corner(tmp_path, pex, bflow.TOP, ports, w.startpoint, other, edges, CORNERS[0], 2.0)
    # and a result text with one measure missing
    with pytest.raises(tech.ToolError, match="cc_d_fall missing"):
        sta_spice.ngspice.values("cc_d_rise = 4.0e-10\n", ["cc_d_rise", "cc_d_fall"])


def test_sta_spice_extracted_ports_must_be_the_blocks(built, tmp_path):
    pex, ports, _ = _spice_inputs(built, CORNERS[0])
    assert sta_spice.check_ports(pex, bflow.TOP, ports)
    with pytest.raises(tech.ToolError, match="missing"):
        sta_spice.check_ports(pex, bflow.TOP, {**ports, "a99": "input"})


def test_sta_spice_ngspice_not_on_path_fails(built, tmp_path, monkeypatch):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in ("magic", "sta"):
        (bindir / t).symlink_to(shutil.which(t))
    path = os.pathsep.join([str(bindir), "/usr/bin", "/bin"])
    assert shutil.which("ngspice", path=path) is None
    monkeypatch.setenv("PATH", path)
    b = built / "block"
    libs = {c: bflow.liberty(Context(build=built, lib_dir=_lib_used(built).parent), c) for c in CORNERS}
    spefs = {c: b / "rcx" / c / f"{bflow.TOP}.{c}.spef" for c in CORNERS}
    run = tmp_path / "block"
    run.mkdir()
    v = sta_spice.run_check(run, b / "merge" / f"{bflow.TOP}.gds", bflow.TOP, libs, b / "pnr" / f"{bflow.TOP}.routed.v",
                            b / f"{bflow.TOP}.sdc", spefs, "x")
    assert not v.passed
    for c in CORNERS:
        assert any(r.startswith(f"{c}: could not run") and "tool not found on PATH: ngspice" in r for r in v.reasons), v.reasons


def test_sta_spice_ramp_must_be_the_sdc_input_transition(built, tmp_path, monkeypatch):
    pex, ports, w = _spice_inputs(built, CORNERS[0])
    order = sta_spice.check_ports(pex, bflow.TOP, ports)
    edges = {"rise": "rise", "fall": "fall"}
    text, _ = sta_spice.deck(pex, bflow.TOP, order, ports, w.startpoint, w.endpoint, edges, CORNERS[0], 2.0)
    ramp = float(spec.spec()["bench"]["input_ramp_ns"])
    assert f"{0.5 + ramp:.6f}n" in text
    import copy
    y = copy.deepcopy(spec.spec())
    y["sdc"]["input_transition_ns"] = 0.13
    monkeypatch.setattr(sta_spice.spec, "spec", lambda: y)
    with pytest.raises(tech.ToolError, match="input transition"):
        sta_spice.deck(pex, bflow.TOP, order, ports, w.startpoint, w.endpoint, edges, CORNERS[0], 2.0)
