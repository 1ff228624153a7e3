"""The extraction and LVS gates (carecomp.lvs.extract, carecomp.lvs.netgen).

The built cells pass; netlists written in tmp_path, derived from the built extraction of inv_2
and buf_4 (BUILD/cells/<folder>/ext/<name>.lvs.spice), probe each side of netgen's W/L
tolerance (the kit setup's 1 %, applied after parallel devices are merged), the positional pin
check, topology changes, and garbled or missing inputs, each of which must fail with a clear
message.
"""
from __future__ import annotations

import itertools
import json
from pathlib import Path

import pytest

from carecomp import spec, tech
from carecomp.cells import all_cells, load
from carecomp.lvs import extract as ex
from carecomp.lvs import netgen as ng
from conftest import BUILD, ROOT

CELLS = all_cells(ROOT / "cells")
GRID = float(tech.template()["grid"])
TOL = spec.tol("netgen_wl_rel")


# --------------------------------------------------------------------------------- helpers
def built_netlist(folder: str) -> Path:
    p = BUILD / "cells" / folder / "ext" / f"{tech.cell_name(folder)}.lvs.spice"
    assert p.is_file(), f"no built extraction {p}: run `make flow` first"
    return p


def devs_of(folder: str) -> tuple:
    """(cell, [[d, g, s, b, model, w, l], ...]) of the built extraction."""
    cell = load(folder, ROOT / "cells")
    subs = ex.read_spice(built_netlist(folder))
    sub = ex.find_subckt(subs, cell.name)
    out = []
    for e in ex.devices(sub, subs):
        model, w, l, m = ex.device_wl(e)
        assert m == 1
        out.append([*e.nodes, model, w, l])
    assert out, f"{cell.name} has no devices"
    return cell, out


def write_netlist(path: Path, name: str, ports: list, devs: list) -> Path:
    lines = [f"* written by tests/test_lvs.py", f".subckt {name} {' '.join(ports)}"]
    for i, (d, g, s, b, model, w, l) in enumerate(devs):
        lines.append(f"X{i} {d} {g} {s} {b} {model} w={w:.6g} l={l:.6g}")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_lvs(tmp_path: Path, cell, devs: list, ports: list | None = None, tag: str = "s"):
    """LVS of the built extraction of `cell` against a schematic written from `devs`."""
    sch = write_netlist(tmp_path / f"{tag}.spice", cell.name, ports or cell.pin_names, devs)
    return ng.lvs(built_netlist(cell.folder), cell.name, [sch], cell.name, tmp_path / f"run_{tag}",
                  pin_order=cell.pin_names)


def groups(devs: list) -> dict:
    """Parallel groups as netgen merges them: same model, gate, body, L and {drain, source}."""
    g: dict = {}
    for i, (d, gate, s, b, model, w, l) in enumerate(devs):
        g.setdefault((model, gate, b, l, frozenset((d, s))), []).append(i)
    return g


def delta(a: float, b: float) -> float:
    """netgen's property delta: |a - b| / mean(a, b)."""
    return abs(a - b) / ((a + b) / 2)


def grid_steps(total: float) -> tuple:
    """(largest grid multiple inside the tolerance, smallest grid multiple past it) for a W
    increase on a merged width `total`."""
    k = 1
    while delta(total, total + k * GRID) <= TOL:
        k += 1
    return (k - 1) * GRID, k * GRID


def assert_fails(v, *words):
    assert not v.passed, f"expected a failure: {v.line()}"
    text = " ".join(map(str, v.reasons))
    for w in words:
        assert w in text, f"{w!r} not in the reasons: {text}"


# --------------------------------------------------------------------------------- the built cells
@pytest.mark.parametrize("folder", [c.folder for c in CELLS])
def test_built_cell_passes_lvs(folder, tmp_path):
    cell = load(folder, ROOT / "cells")
    v = ng.lvs(built_netlist(folder), cell.name, [cell.file(".spice")], cell.name, tmp_path,
               pin_order=cell.pin_names)
    assert v.passed, v.line()
    assert v.figures["pin_check"] == "pass"
    assert v.figures["devices_layout"] == v.figures["devices_schematic"]


@pytest.mark.parametrize("folder", [c.folder for c in CELLS])
def test_built_cell_extraction_verdict(folder):
    cell = load(folder, ROOT / "cells")
    for mode in ex.MODES:
        p = BUILD / "cells" / folder / "ext" / f"{cell.name}.{mode}.spice"
        figs, reasons = ex.check_netlist(p, cell.name, cell.pin_names, mode)
        assert not reasons, reasons
    v = json.loads((BUILD / "verdicts" / "extract" / f"{cell.name}.json").read_text())
    assert v["passed"], v
    assert v["figures"]["modes"] == "lvs+pex+rc"


def test_built_tap_tie_verdict():
    v = json.loads((BUILD / "verdicts" / "extract" / "tap_tie.json").read_text())
    assert v["passed"], v
    assert v["figures"]["tit_inv_2"] == "tied"


def test_derived_schematic_passes(tmp_path):
    """The base of the damage cases below: the schematic written from the extraction passes."""
    cell, devs = devs_of("inv_2")
    v = run_lvs(tmp_path, cell, devs)
    assert v.passed, v.line()


# --------------------------------------------------------------------------------- W and L tolerance
def _w_case(tmp_path, folder: str, kind: str, sign: int, which: str, single: bool = False):
    """Change one device of a parallel group of `kind` (a group of one device when `single`)
    by the grid multiple just inside or just past the tolerance on the group's merged W."""
    cell, devs = devs_of(folder)
    key, idx = next((k, i) for k, i in groups(devs).items()
                    if ex.kind_of(k[0]) == kind and (len(i) == 1) == single)
    total = sum(devs[i][5] for i in idx)
    inside, past = grid_steps(total)
    step = past if which == "past" else inside
    if sign < 0:      # a decrease: the same test on the smaller side
        k = 1
        while delta(total, total - k * GRID) <= TOL:
            k += 1
        step = k * GRID if which == "past" else (k - 1) * GRID
    devs[idx[0]][5] = round(devs[idx[0]][5] + sign * step, 6)
    return cell, devs, total, step


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_w_just_past_tolerance_fails(tmp_path, kind, sign):
    cell, devs, total, step = _w_case(tmp_path, "inv_2", kind, sign, "past")
    assert delta(total, total + sign * step) > TOL
    v = run_lvs(tmp_path, cell, devs)
    assert_fails(v, "Property errors were found")
    assert v.figures["json_property_errors"] >= 1
    assert v.figures["pin_check"] == "pass"          # the pin order is right; only W is wrong


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_w_just_inside_tolerance_passes(tmp_path, kind, sign):
    cell, devs, total, step = _w_case(tmp_path, "inv_2", kind, sign, "inside")
    assert delta(total, total + sign * step) <= TOL
    v = run_lvs(tmp_path, cell, devs)
    assert v.passed, v.line()


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("which", ["past", "inside"])
def test_w_one_device_of_buf_4(tmp_path, sign, which):
    """buf_4's stage-1 nfet (the nfets gated by A: fingers of one W under 1 um, which netgen
    merges into one device of m > 1 and compares by that W) with every finger changed alike, as
    the lvs_width fault does: one grid step (0.005 um) is inside 1 % and two (0.01 um) are past
    it, on either side."""
    cell, devs = devs_of("buf_4")
    idx = next(i for k, i in groups(devs).items() if ex.kind_of(k[0]) == "nfet" and k[1] == "A")
    ws = {devs[i][5] for i in idx}
    assert len(idx) > 1 and len(ws) == 1, (idx, ws)
    w = ws.pop()
    assert w < 1.0
    step = 2 * GRID if which == "past" else GRID
    assert (delta(w, w + sign * step) > TOL) == (which == "past")
    for i in idx:
        devs[i][5] = round(w + sign * step, 6)
    v = run_lvs(tmp_path, cell, devs)
    if which == "past":
        assert_fails(v, "Property errors were found")
    else:
        assert v.passed, v.line()


@pytest.mark.parametrize("w,passes", [(0.90, False), (0.905, True), (0.91, True), (0.915, True),
                                      (0.92, False)])
def test_w_grid_steps_on_a_single_device(tmp_path, w, passes):
    """On one unmerged device of W 0.91 um, +-0.005 (0.55 %) passes and +-0.01 (1.1 %) fails."""
    ports = ["Y", "A", "VPWR", "VGND", "VPB", "VNB"]
    lay = write_netlist(tmp_path / "lay.spice", "t", ports,
                        [["Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.91, 0.15]])
    sch = write_netlist(tmp_path / "sch.spice", "t", ports,
                        [["Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", w, 0.15]])
    v = ng.lvs(lay, "t", [sch], "t", tmp_path / "run", pin_order=ports)
    assert v.passed == passes, v.line()


@pytest.mark.parametrize("dl,passes", [(+GRID, False), (-GRID, False), (+0.002, False), (-0.002, False),
                                       (+0.001, True), (-0.001, True)])
def test_l_change(tmp_path, dl, passes):
    """L of a whole parallel group: one grid step (3 % on 0.15 um) fails; 0.002 um (1.3 %) fails;
    0.001 um (0.67 %, off the grid, so only a netlist can carry it) passes."""
    cell, devs = devs_of("inv_2")
    key, idx = next((k, i) for k, i in groups(devs).items() if ex.kind_of(k[0]) == "nfet")
    for i in idx:
        devs[i][6] = round(devs[i][6] + dl, 6)
    assert (delta(key[3], key[3] + dl) <= TOL) == passes
    v = run_lvs(tmp_path, cell, devs)
    if passes:
        assert v.passed, v.line()
    else:
        assert_fails(v, "Property errors were found")


# --------------------------------------------------------------------------------- ports and topology
PAIRS = list(itertools.combinations(range(len(load("inv_2", ROOT / "cells").pin_names)), 2))


@pytest.mark.parametrize("i,j", PAIRS)
def test_two_ports_swapped_in_subckt_line_fails(tmp_path, i, j):
    """netgen alone passes it (pins matched by name); the positional pin check fails it."""
    cell, devs = devs_of("inv_2")
    ports = list(cell.pin_names)
    ports[i], ports[j] = ports[j], ports[i]
    v = run_lvs(tmp_path, cell, devs, ports=ports)
    assert not v.passed, v.line()
    assert v.figures["pin_check"] == "fail"
    assert v.figures["property_errors"] == 0
    assert any("positional pin check" in r for r in v.reasons), v.reasons
    # the name-based comparison itself matched: only the pin check caught it
    assert (tmp_path / "run_s" / "cell" / ng.REPORT).read_text().count(ng.GOOD) == 1


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_gate_and_drain_swapped_fails(tmp_path, kind):
    cell, devs = devs_of("inv_2")
    i = next(i for i, d in enumerate(devs) if ex.kind_of(d[4]) == kind)
    devs[i][0], devs[i][1] = devs[i][1], devs[i][0]
    v = run_lvs(tmp_path, cell, devs)
    assert_fails(v, "Netlists do not match")


def test_one_of_several_devices_wrong_fails(tmp_path):
    """buf_4: the schematic written from its extraction passes; each device in turn made twice as
    wide, the rest as drawn, fails."""
    cell, devs = devs_of("buf_4")
    assert len(devs) >= 4, f"buf_4 has {len(devs)} devices"
    v = run_lvs(tmp_path, cell, devs, tag="base")
    assert v.passed, v.line()
    for i in range(len(devs)):
        bad = [d[:] for d in devs]
        bad[i][5] = round(bad[i][5] * 2, 6)
        v = run_lvs(tmp_path, cell, bad, tag=f"dev{i}")
        assert not v.passed, f"device {i} doubled in W passed: {v.line()}"


def test_extra_device_fails(tmp_path):
    cell, devs = devs_of("inv_2")
    v = run_lvs(tmp_path, cell, devs + [devs[0][:]])
    assert not v.passed, v.line()


# --------------------------------------------------------------------------------- reading netgen
def _good_reports(tmp_path):
    cell, devs = devs_of("inv_2")
    v = run_lvs(tmp_path, cell, devs)
    assert v.passed, v.line()
    d = tmp_path / "run_s" / "cell"
    return cell, d / ng.REPORT, d / "report.json"


def test_empty_report_fails(tmp_path):
    cell, rep, js = _good_reports(tmp_path)
    rep.write_text("")
    f, r = ng.judge_report(rep, js, cell.name, cell.name)
    assert r and "empty" in r[0]


def test_truncated_report_fails(tmp_path):
    cell, rep, js = _good_reports(tmp_path)
    text = rep.read_text()
    rep.write_text(text[: text.index(ng.GOOD)])
    f, r = ng.judge_report(rep, js, cell.name, cell.name)
    assert any("no 'Final result" in x for x in r), r


def test_missing_report_fails(tmp_path):
    cell, rep, js = _good_reports(tmp_path)
    rep.unlink()
    f, r = ng.judge_report(rep, js, cell.name, cell.name)
    assert r and "no report" in r[0]


def test_unparsed_json_fails(tmp_path):
    cell, rep, js = _good_reports(tmp_path)
    js.write_text(js.read_text()[:-40] + "\n garbage {")
    f, r = ng.judge_report(rep, js, cell.name, cell.name)
    assert any("does not parse" in x for x in r), r


def test_missing_json_fails(tmp_path):
    cell, rep, js = _good_reports(tmp_path)
    js.unlink()
    f, r = ng.judge_report(rep, js, cell.name, cell.name)
    assert any("no JSON report" in x for x in r), r


def _json_top(tmp_path, dev, nets, pins=(["A", "Y"], ["A", "Y"]), **extra):
    top = {"name": ["c", "c"], "devices": [[["n", dev[0]]], [["n", dev[1]]]], "nets": list(nets),
           "badnets": [], "badelements": [], "pins": [list(p) for p in pins], **extra}
    p = tmp_path / "r.json"
    p.write_text(json.dumps([top]))
    return ng.judge_json(p, "c", "c")


@pytest.mark.parametrize("dev,nets", [((2, 3), (6, 6)), ((3, 2), (6, 6)), ((2, 2), (5, 6)), ((2, 2), (6, 5))])
def test_json_counts_differ_fail_in_both_orders(tmp_path, dev, nets):
    f, r = _json_top(tmp_path, dev, nets)
    assert r, f
    assert f["merged_devices_layout"] == dev[0] and f["merged_devices_schematic"] == dev[1]
    assert f["nets_layout"] == nets[0] and f["nets_schematic"] == nets[1]


def test_json_equal_counts_pass(tmp_path):
    f, r = _json_top(tmp_path, (2, 2), (6, 6))
    assert not r, r


@pytest.mark.parametrize("pins", [(["A", "Y"], ["A", "(no matching pin)"]), (["A", "(no matching pin)"], ["A", "Y"])])
def test_json_pin_mismatch_fails_either_side(tmp_path, pins):
    f, r = _json_top(tmp_path, (2, 2), (6, 6), pins=pins)
    assert any("pins differ" in x for x in r), r


def test_json_property_entry_fails(tmp_path):
    f, r = _json_top(tmp_path, (2, 2), (6, 6), properties=[[["n:0", [["w", "0.65"]]], ["n:0", [["w", "0.66"]]]]])
    assert any("property error" in x for x in r), r


def test_json_wrong_top_name_fails(tmp_path):
    p = tmp_path / "r.json"
    p.write_text(json.dumps([{"name": ["x", "x"], "devices": [[], []], "nets": [1, 1], "pins": [[], []]}]))
    f, r = ng.judge_json(p, "c", "c")
    assert any("top comparison" in x for x in r), r


# --------------------------------------------------------------------------------- garbled inputs
def test_missing_layout_netlist_fails(tmp_path):
    cell = load("inv_2", ROOT / "cells")
    v = ng.lvs(tmp_path / "nothere.spice", cell.name, [cell.file(".spice")], cell.name, tmp_path)
    assert_fails(v, "netlist missing")


def test_missing_schematic_netlist_fails(tmp_path):
    cell = load("inv_2", ROOT / "cells")
    v = ng.lvs(built_netlist("inv_2"), cell.name, [tmp_path / "nothere.spice"], cell.name, tmp_path)
    assert_fails(v, "netlist missing")


@pytest.mark.parametrize("side", ["layout", "schematic"])
def test_missing_cell_in_file_fails(tmp_path, side):
    cell = load("inv_2", ROOT / "cells")
    lay_top, sch_top = (("carecomp_sc__nosuchcell", cell.name) if side == "layout"
                        else (cell.name, "carecomp_sc__nosuchcell"))
    v = ng.lvs(built_netlist("inv_2"), lay_top, [cell.file(".spice")], sch_top, tmp_path)
    assert_fails(v, f"{side}: no .subckt carecomp_sc__nosuchcell")


def test_truncated_netlist_fails(tmp_path):
    cell = load("inv_2", ROOT / "cells")
    text = built_netlist("inv_2").read_text()
    lay = tmp_path / "trunc.spice"
    lay.write_text(text[: text.lower().index(".ends")])
    v = ng.lvs(lay, cell.name, [cell.file(".spice")], cell.name, tmp_path / "run")
    assert_fails(v, "no .ends")


def test_netgen_not_on_path_fails(tmp_path, monkeypatch):
    cell = load("inv_2", ROOT / "cells")
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    v = ng.lvs(built_netlist("inv_2"), cell.name, [cell.file(".spice")], cell.name, tmp_path / "run")
    assert_fails(v, "tool not found on PATH: netgen")


def test_nokit_fails(tmp_path, monkeypatch):
    cell = load("inv_2", ROOT / "cells")
    monkeypatch.setenv("PDK", "nokit")
    v = ng.lvs(built_netlist("inv_2"), cell.name, [cell.file(".spice")], cell.name, tmp_path / "run")
    assert_fails(v, "'nokit' not found")


def test_extract_missing_gds_fails(tmp_path):
    with pytest.raises(tech.ToolError, match="GDS missing"):
        ex.extract(tmp_path / "none.gds", "carecomp_sc__inv_2", tmp_path / "x", "lvs")


def test_extract_missing_cell_fails(tmp_path):
    gds = BUILD / "cells" / "inv_2" / "carecomp_sc__inv_2.gds"
    with pytest.raises(tech.ToolError, match="not in"):
        ex.extract(gds, "carecomp_sc__nosuchcell", tmp_path / "x", "lvs")


def test_extract_magic_not_on_path_fails(tmp_path, monkeypatch):
    gds = BUILD / "cells" / "inv_2" / "carecomp_sc__inv_2.gds"
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(tech.ToolError, match="tool not found on PATH: magic"):
        ex.extract(gds, "carecomp_sc__inv_2", tmp_path / "x", "lvs")


def test_extract_nokit_fails(tmp_path, monkeypatch):
    gds = BUILD / "cells" / "inv_2" / "carecomp_sc__inv_2.gds"
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(tech.ToolError, match="'nokit' not found"):
        ex.extract(gds, "carecomp_sc__inv_2", tmp_path / "x", "lvs")


def test_extract_unknown_mode_fails(tmp_path):
    with pytest.raises(tech.ToolError, match="unknown extraction mode"):
        ex.extract(BUILD / "cells" / "inv_2" / "carecomp_sc__inv_2.gds", "carecomp_sc__inv_2", tmp_path, "xyz")


# --------------------------------------------------------------------------------- extraction verdict
def test_check_netlist_port_set(tmp_path):
    cell, devs = devs_of("inv_2")
    ok = write_netlist(tmp_path / "ok.spice", cell.name, cell.pin_names, devs)
    assert not ex.check_netlist(ok, cell.name, cell.pin_names, "lvs")[1]
    short = write_netlist(tmp_path / "short.spice", cell.name, cell.pin_names[:-1], devs)
    r = ex.check_netlist(short, cell.name, cell.pin_names, "lvs")[1]
    assert any("differ from cell.yaml" in x for x in r), r
    extra = write_netlist(tmp_path / "extra.spice", cell.name, cell.pin_names + ["VSUBS"], devs)
    r = ex.check_netlist(extra, cell.name, cell.pin_names, "lvs")[1]
    assert any("extra ['VSUBS']" in x for x in r), r


@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8_lvt"])
def test_check_netlist_device_outside_rule_table(tmp_path, model):
    cell, devs = devs_of("inv_2")
    i = next(i for i, d in enumerate(devs) if ex.kind_of(d[4]) == ex.kind_of(model))
    devs[i][4] = model
    p = write_netlist(tmp_path / "m.spice", cell.name, cell.pin_names, devs)
    r = ex.check_netlist(p, cell.name, cell.pin_names, "lvs")[1]
    assert any("not in the rule table" in x and model in x for x in r), r


def test_check_netlist_missing_subckt(tmp_path):
    cell, devs = devs_of("inv_2")
    p = write_netlist(tmp_path / "o.spice", "other", cell.pin_names, devs)
    r = ex.check_netlist(p, cell.name, cell.pin_names, "lvs")[1]
    assert any("no .subckt" in x for x in r), r


def test_wl_figure_sorted_and_complete(tmp_path):
    cell, devs = devs_of("inv_2")
    p = write_netlist(tmp_path / "o.spice", cell.name, cell.pin_names, list(reversed(devs)))
    figs, r = ex.check_netlist(p, cell.name, cell.pin_names, "lvs")
    assert figs["lvs_devices"] == len(devs)
    assert figs["wl"] == sorted([d[4], d[5], d[6]] for d in devs)


# --------------------------------------------------------------------------------- tap tie
def _sandwich(tmp_path, vpb_net: str, vnb_net: str) -> tuple:
    inner = ("\n.subckt cc_inv Y A VPWR VGND VPB VNB\n"
             "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
             "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    sand = tmp_path / "sand.spice"
    sand.write_text(inner + f"\n.subckt tit\nXc y a VPWR VSUBS {vpb_net} {vnb_net} cc_inv\n.ends\n")
    lone = tmp_path / "lone.spice"
    lone.write_text(inner)
    return ex.tap_tie_check(sand, "tit", lone, "cc_inv")


def test_tap_tie_tied_passes(tmp_path):
    f, r = _sandwich(tmp_path, "VPWR", "VSUBS")
    assert not r, r
    assert f["pfet_body_on_VPWR"] and f["nfet_body_on_VGND"]


@pytest.mark.parametrize("vpb,vnb,bad", [("w_n1#", "VSUBS", "pfet"), ("VPWR", "p_n2#", "nfet")])
def test_tap_tie_one_body_untied_fails(tmp_path, vpb, vnb, bad):
    f, r = _sandwich(tmp_path, vpb, vnb)
    assert len(r) == 1 and bad in r[0], r


# --------------------------------------------------------------------------------- cells with no devices
def _empty_case(tmp_path, lay_devs: list, sch_devs: list, lay_ports=None):
    ports = ["VPWR", "VGND"]
    lay = write_netlist(tmp_path / "lay.spice", "t", lay_ports or ports, lay_devs)
    sch = write_netlist(tmp_path / "sch.spice", "t", ports, sch_devs)
    return ng.lvs(lay, "t", [sch], "t", tmp_path / "run", pin_order=ports)


NFET = ["VGND", "VPWR", "VGND", "VGND", "sky130_fd_pr__nfet_01v8", 0.65, 0.15]


def test_no_devices_on_either_side_passes(tmp_path):
    v = _empty_case(tmp_path, [], [])
    assert v.passed, v.line()
    assert v.figures["pin_check"] == "pass" and v.figures["devices_layout"] == 0


@pytest.mark.parametrize("lay,sch", [([NFET], []), ([], [NFET])])
def test_no_devices_on_one_side_fails(tmp_path, lay, sch):
    v = _empty_case(tmp_path, lay, sch)
    assert not v.passed, v.line()


def test_no_devices_port_missing_fails(tmp_path):
    v = _empty_case(tmp_path, [], [], lay_ports=["VPWR"])
    assert not v.passed, v.line()


def _row_gds(tmp_path: Path, folders: list, top_name: str) -> Path:
    """The cells of `folders` side by side on one row (as the tap sandwich places them)."""
    import klayout.db as kdb
    from carecomp.layout import build
    lay = build.new_layout()
    top = lay.create_cell(top_name)
    x = 0
    for f in folders:
        c = build.draw_into(lay, ROOT / "cells", f)
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(kdb.Trans.R0, x, 0)))
        x += c.bbox_per_layer(lay.layer(*tech.layer("prBoundary"))).width()
    return build.write(lay, top, tmp_path / f"{top_name}.gds")


@pytest.mark.parametrize("side,tied", [("tap_1", True), ("fill_1", False)])
def test_tap_tie_on_drawn_cells(tmp_path, side, tied):
    """inv_2 between two tap cells: bodies tied to the rails; between two fill cells: not."""
    gds = _row_gds(tmp_path, [side, "inv_2", side], "row")
    sand = ex.extract(gds, "row", tmp_path / "row", "lvs")
    lone = ex.extract(gds, "carecomp_sc__inv_2", tmp_path / "lone", "lvs")
    f, r = ex.tap_tie_check(sand, "row", lone, "carecomp_sc__inv_2")
    if tied:
        assert not r, r
    else:
        assert len(r) == 2 and "pfet body" in r[0] and "nfet body" in r[1], r


# --------------------------------------------------------------------------------- extraction netlist kinds
# the pex/lvs netlist checks of the extract step on garbled copies of
# the built extraction

def _pex_lines(folder: str = "inv_2") -> list:
    p = BUILD / "cells" / folder / "ext" / f"{tech.cell_name(folder)}.pex.spice"
    assert p.is_file(), f"no built extraction {p}: run `make flow` first"
    return p.read_text().splitlines()


def test_built_pex_netlist_passes(tmp_path):
    cell = load("inv_2", ROOT / "cells")
    p = tmp_path / "pex.spice"
    p.write_text("\n".join(_pex_lines()) + "\n")
    figs, r = ex.check_netlist(p, cell.name, cell.pin_names, "pex")
    assert r == [] and figs["pex_C"] > 0 and figs["pex_devices"] == 4, (figs, r)


def test_pex_netlist_without_capacitors_fails(tmp_path):
    cell = load("inv_2", ROOT / "cells")
    p = tmp_path / "pex.spice"
    p.write_text("\n".join(ln for ln in _pex_lines() if not ln.startswith("C")) + "\n")
    r = ex.check_netlist(p, cell.name, cell.pin_names, "pex")[1]
    assert r == ["pex: no capacitor in the pex netlist"], r


def test_lvs_netlist_with_a_capacitor_fails(tmp_path):
    cell = load("inv_2", ROOT / "cells")
    lines = [ln for ln in _pex_lines() if not ln.startswith("C")]
    lines.insert(lines.index(".ends"), "C0 Y VGND 0.1f")
    p = tmp_path / "lvs.spice"
    p.write_text("\n".join(lines) + "\n")
    r = ex.check_netlist(p, cell.name, cell.pin_names, "lvs")[1]
    assert r == ["lvs: parasitic R or C in the lvs netlist"], r


@pytest.mark.parametrize("line,why", [("D0 VGND Y diode_model", "unexpected elements"),
                                      ("V0 Y VGND 0", "unexpected elements"),
                                      ("X9 Y A other_cell", "subcircuit instances")])
def test_netlist_with_a_foreign_element_fails(tmp_path, line, why):
    cell = load("inv_2", ROOT / "cells")
    lines = _pex_lines()
    lines.insert(lines.index(".ends"), line)
    if line.startswith("X9"):
        lines += [".subckt other_cell Y A", ".ends"]
    p = tmp_path / "x.spice"
    p.write_text("\n".join(lines) + "\n")
    r = ex.check_netlist(p, cell.name, cell.pin_names, "pex")[1]
    assert any(why in x for x in r), r


# --------------------------------------------------------------------------------- tap tie step
# the step-level tap tie verdict on a cells folder without a tap or
# without a logic cell, with no Magic on PATH, and with PDK=nokit

def _cells_copy(tmp_path: Path, keep: list) -> Path:
    import shutil
    d = tmp_path / "cells"
    for f in keep:
        shutil.copytree(ROOT / "cells" / f, d / f, ignore=shutil.ignore_patterns("__pycache__"))
    return d


@pytest.mark.parametrize("keep,why", [(["inv_2", "fill_1"], "no tap cell"),
                                      (["tap_1", "fill_1"], "no logic cell")])
def test_tap_tie_step_without_a_tap_or_a_logic_cell_fails(tmp_path, keep, why):
    from carecomp.flow import Context
    d = _cells_copy(tmp_path, keep)
    ctx = Context(build=tmp_path / "b", cells=all_cells(d), jobs=1, cells_dir=d)
    v = ex.tap_tie(ctx)
    assert v.subject == ex.TAP_STEP_SUBJECT and not v.passed and why in v.reasons[0], v.line()


def test_tap_tie_step_passes_on_the_cells(tmp_path):
    from carecomp.flow import Context
    ctx = Context(build=tmp_path / "b", cells=[load("tap_1", ROOT / "cells"), load("inv_2", ROOT / "cells")],
                  jobs=1, cells_dir=ROOT / "cells")
    v = ex.tap_tie(ctx)
    assert v.passed and v.figures["tit_inv_2"] == "tied", v.line()


def test_tap_tie_step_without_magic_or_with_nokit_fails(tmp_path, monkeypatch):
    from carecomp.flow import Context
    cells = [load("tap_1", ROOT / "cells"), load("inv_2", ROOT / "cells")]
    (tmp_path / "bin").mkdir()
    with monkeypatch.context() as m:
        m.setenv("PATH", str(tmp_path / "bin"))
        v = ex.tap_tie(Context(build=tmp_path / "b1", cells=cells, jobs=1, cells_dir=ROOT / "cells"))
        assert not v.passed and "tool not found on PATH: magic" in " ".join(v.reasons), v.line()
        assert v.figures["tit_inv_2"] == "NOT tied"
    monkeypatch.setenv("PDK", "nokit")
    v = ex.tap_tie(Context(build=tmp_path / "b2", cells=cells, jobs=1, cells_dir=ROOT / "cells"))
    assert not v.passed and "nokit" in " ".join(v.reasons), v.line()


# --------------------------------------------------------------------------------- lvs, pex and rc agree
# the devices of the simulated netlists (pex, rc) against the netlist LVS compared

def _built_netlists(tmp_path, folder="buf_4"):
    name = tech.cell_name(folder)
    out = {}
    for m in ex.MODES:
        src = BUILD / "cells" / folder / "ext" / f"{name}.{m}.spice"
        assert src.is_file(), f"no built extraction {src}: run `make flow` first"
        out[m] = tmp_path / f"{m}.spice"
        out[m].write_text(src.read_text())
    return name, out


def test_built_netlists_hold_the_same_devices(tmp_path):
    name, nl = _built_netlists(tmp_path)
    assert ex.same_devices(nl, name) == []


@pytest.mark.parametrize("mode", ["pex", "rc"])
def test_a_device_missing_from_a_simulated_netlist_fails(tmp_path, mode):
    name, nl = _built_netlists(tmp_path)
    lines = nl[mode].read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("X"))
    del lines[k]
    nl[mode].write_text("\n".join(lines) + "\n")
    r = ex.same_devices(nl, name)
    assert any(f"{mode}: 11 devices" in x for x in r), r


@pytest.mark.parametrize("mode", ["pex", "rc"])
def test_a_width_changed_in_a_simulated_netlist_fails(tmp_path, mode):
    name, nl = _built_netlists(tmp_path)
    t = nl[mode].read_text().replace("w=0.74 l=0.15", "w=0.75 l=0.15", 1)
    nl[mode].write_text(t)
    r = ex.same_devices(nl, name)
    assert len(r) == 1 and f"{mode}: device" in r[0], r


@pytest.mark.parametrize("mode", ["pex", "rc"])
def test_a_terminal_moved_to_another_net_fails(tmp_path, mode):
    name, nl = _built_netlists(tmp_path)
    lines = nl[mode].read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("X") and "nfet" in ln)
    tok = lines[k].split()
    tok[1], tok[3] = tok[3], tok[2]          # drain onto the gate's net
    lines[k] = " ".join(tok)
    nl[mode].write_text("\n".join(lines) + "\n")
    r = ex.same_devices(nl, name)
    assert any(f"{mode}: device {tok[0]}" in x for x in r), r


def test_a_resistor_across_two_nets_fails(tmp_path):
    name, nl = _built_netlists(tmp_path)
    lines = nl["rc"].read_text().splitlines()
    lines.insert(lines.index(".ends"), "R999 VPWR.t0 VGND.t0 10")
    nl["rc"].write_text("\n".join(lines) + "\n")
    r = ex.same_devices(nl, name)
    assert r == ["rc: resistor R999 joins two nets (VPWR.t0, VGND.t0)"], r


def test_base_net_names():
    assert ex.base_net("a_112_91.t11") == "a_112_91"
    assert ex.base_net("a_112_91#") == "a_112_91"
    assert ex.base_net("VGND.n13") == "VGND"
    assert ex.base_net("Y") == "Y"
