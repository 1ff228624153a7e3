"""The beside-the-kit report (carecomp.beside): the figures of its table against a plain ngspice
run of this file's own (its own deck, stimulus, waveform measurement and integration, on the same
extracted netlists, models and gmin), tight enough to catch a halved figure or a swapped edge; the
kit's counterparts extracted with their own devices; the context read from the kit's Liberty; and
a missing kit GDS, a made-up kit, a wrong pin map or a wrong extraction failing loudly."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from carecomp import ROOT
from carecomp.beside import context as CX
from carecomp.beside import kit as K
from carecomp.beside import onbench as O
from carecomp.beside import operation as OP
from carecomp.beside import report as RP
from carecomp.beside import summary as SM
from carecomp.beside import targets as TG
from carecomp.beside import tie as TIE
from carecomp.beside import variants as V
from carecomp.cells import load
from carecomp.char import bench as B
from carecomp.char import libfile as LF
from carecomp.spec import spec, tol
from carecomp.tech import ToolError, expand
from carecomp.tools import spiceinit

from conftest import BUILD

T = LF.Table([0.1, 0.3], [0.01, 0.05], [[1.0, 2.0], [3.0, 5.0]])
OUR_LIB = ROOT / "lib" / "carecomp_sc__tt_025C_1v80.lib"


# ------------------------------------------------------------------------------ context (Liberty)

def test_bilinear_at_corners_and_inside():
    assert CX.bilinear(T, 0.1, 0.01) == 1.0
    assert CX.bilinear(T, 0.3, 0.05) == 5.0
    assert CX.bilinear(T, 0.1, 0.05) == 2.0      # index_2 runs along a row
    assert CX.bilinear(T, 0.3, 0.01) == 3.0      # index_1 runs down the rows
    assert CX.bilinear(T, 0.2, 0.03) == pytest.approx((1 + 2 + 3 + 5) / 4)


@pytest.mark.parametrize("x1,x2", [(0.05, 0.02), (0.35, 0.02), (0.2, 0.005), (0.2, 0.06)])
def test_no_extrapolation(x1, x2):
    with pytest.raises(LF.LibertyError):
        CX.bilinear(T, x1, x2)


@pytest.mark.parametrize("cell", ["carecomp_sc__inv_2", "carecomp_sc__buf_4"])
def test_one_cell_cut_reads_as_the_whole_file(cell):
    text = OUR_LIB.read_text()
    whole = LF.cells_of(LF.parse(text))[cell]
    cut = LF.cells_of(K.liberty_cell(text, cell))
    assert list(cut) == [cell]
    assert LF.flatten(whole) == LF.flatten(cut[cell])


def test_cut_of_a_missing_or_truncated_cell_fails():
    text = OUR_LIB.read_text()
    with pytest.raises(LF.LibertyError):
        K.liberty_cell(text, "carecomp_sc__nokit_1")
    i = text.index('cell ("carecomp_sc__inv_2")')
    with pytest.raises(LF.LibertyError):
        K.liberty_cell(text[:i + 400], "carecomp_sc__inv_2")


def test_context_unit_mismatch_fails():
    ours = CX.units(LF.parse(OUR_LIB.read_text()))
    assert CX.context("tt_025C_1v80", "sky130_fd_sc_hd__inv_2", "A", "Y", ours)["sky130_fd_sc_hd"]
    with pytest.raises(ToolError):
        CX.context("tt_025C_1v80", "sky130_fd_sc_hd__inv_2", "A", "Y", {**ours, "time_unit": "1ps"})


# ------------------------------------------------------------------------------ the kit's cells

def test_map_names_kit_cells_of_the_same_function():
    for folder, name, pmap in K.COUNTERPARTS:
        c = load(folder)
        for b in V.variants(BUILD, c, load("inv_2"), ["rc", "pex"]) or [c]:
            K.check_map(b, K.kit_cell(name), pmap)


def test_wrong_map_fails():
    inv, buf = load("inv_2"), load("buf_4")
    with pytest.raises(ToolError, match="not the same function"):
        K.check_map(inv, K.kit_cell("sky130_fd_sc_hd__buf_4"), {"A": "A", "Y": "X"})
    with pytest.raises(ToolError, match="not the same function"):
        K.check_map(buf, K.kit_cell("sky130_fd_sc_hd__inv_2"), {"A": "A", "X": "Y"})
    with pytest.raises(ToolError, match="unknown pins"):
        K.check_map(inv, K.kit_cell("sky130_fd_sc_hd__inv_2"), {"A": "B", "Y": "Y"})


def test_kit_cell_pins_in_the_kits_order():
    kc = K.kit_cell("sky130_fd_sc_hd__inv_2")
    assert kc.name == "sky130_fd_sc_hd__inv_2"
    assert kc.pin_names == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kc.inputs == ["A"] and kc.outputs == ["Y"]
    assert kc.evaluate({"A": 0}) == {"Y": 1} and kc.evaluate({"A": 1}) == {"Y": 0}


def kit_netlist(name: str, mode: str) -> Path:
    p = K.kit_dir(BUILD, name) / mode / f"{name}.{mode}.spice"
    assert p.is_file(), f"{p} missing: run `python -m carecomp.beside --build {BUILD}` (make flow)"
    return p


@pytest.mark.parametrize("name", [k for _, k, _ in K.COUNTERPARTS])
def test_kit_extraction_keeps_the_kits_devices(name):
    text = kit_netlist(name, "rc").read_text()
    want = "sky130_fd_pr__res_generic_po" if name.endswith("__conb_1") else "sky130_fd_pr__pfet_01v8_hvt"
    assert want in text          # the hd cells' pfets (conb_1: poly resistors), name kept
    for mode in ("rc", "pex"):
        K.check_devices(kit_netlist(name, mode), K.kit_cell(name), mode)


def test_kit_extraction_with_another_device_fails(tmp_path):
    src = kit_netlist("sky130_fd_sc_hd__inv_2", "rc")
    bad = tmp_path / "bad.spice"
    bad.write_text(src.read_text().replace("w=0.65", "w=0.66", 1))
    assert bad.read_text() != src.read_text()
    with pytest.raises(ToolError, match="differ from the kit"):
        K.check_devices(bad, K.kit_cell("sky130_fd_sc_hd__inv_2"), "rc")
    hvt = tmp_path / "hvt.spice"
    hvt.write_text(src.read_text().replace("pfet_01v8_hvt", "pfet_01v8", 1))
    with pytest.raises(ToolError, match="differ from the kit"):
        K.check_devices(hvt, K.kit_cell("sky130_fd_sc_hd__inv_2"), "rc")


def test_missing_kit_gds_fails(monkeypatch, capsys):
    monkeypatch.setattr(K, "KIT_GDS", "libs.ref/sky130_fd_sc_hd/gds/missing.gds")
    with pytest.raises(ToolError, match="kit file missing"):
        K.cell_gds("sky130_fd_sc_hd__inv_2", BUILD / "beside" / "unused.gds")
    assert RP.main(["--build", str(BUILD)]) == 1
    assert "kit file missing" in capsys.readouterr().err


def test_cell_not_in_kit_gds_fails(tmp_path):
    with pytest.raises(ToolError, match="no cell"):
        K.cell_gds("sky130_fd_sc_hd__nokit_1", tmp_path / "x.gds")


def test_nokit_fails(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ToolError, match="nokit"):
        K.kit_cell("sky130_fd_sc_hd__inv_2")
    assert RP.main(["--build", str(BUILD)]) == 1
    assert "nokit" in capsys.readouterr().err


# ------------------------------------------------------------------------------ worst of side states

def test_worst_of_side_states_in_both_orders():
    a = {"cell_rise": 0.3, "cell_fall": 0.1, "fall_power": -0.09}
    b = {"cell_rise": 0.2, "cell_fall": 0.2, "fall_power": -0.05}
    want = {"cell_rise": 0.3, "cell_fall": 0.2, "fall_power": -0.05}
    assert O.worst(a, b) == want and O.worst(b, a) == want
    with pytest.raises(ToolError):
        O.worst(a, {"cell_rise": 0.2})


# ------------------------------------------------------------------------------ the table

def report_text() -> str:
    p = BUILD / "beside_kit.md"
    assert p.is_file(), f"{p} missing: the flow runs `python -m carecomp.beside --build BUILD`"
    return p.read_text()


def table(text: str, corner: str, ours: str, kit: str) -> dict:
    """{row label: (ours, kit)} of the report's table for one pairing at one corner."""
    sec = re.search(rf"^## {corner} .*?(?=^## |\Z)", text, re.M | re.S)
    assert sec, f"no section {corner}"
    sub = re.search(rf"^### {ours} beside {kit}:.*?(?=^### |\Z)", sec.group(0), re.M | re.S)
    assert sub, f"no table {ours} beside {kit} at {corner}"
    rows = [ln.split("|")[1:-1] for ln in sub.group(0).splitlines() if ln.startswith("| ")]
    head = [c.strip() for c in rows[0]]
    assert head[1] == f"{ours} (our bench)" and head[2] == f"{kit} (our bench)"
    assert all(h.startswith("context: ") for h in head[4:]), head
    return {r[0].strip(): (float(r[1]), float(r[2])) for r in rows[1:]}


def report_json() -> dict:
    import json
    p = BUILD / "beside_kit.json"
    assert p.is_file(), f"{p} missing: the flow runs `python -m carecomp.beside --build BUILD`"
    return json.loads(p.read_text())


def bench_pairs() -> list:
    """(our bench object, kit cell, kind) of every COUNTERPARTS row: a cell with a complement map
    stands as its variants (carecomp.beside.variants)."""
    out = []
    for folder, kit, _ in K.COUNTERPARTS:
        c = load(folder)
        names = [f"{c.name}__{d}" for d in V.DRIVERS] if V.complement_of(c) else [c.name]
        out += [(n, kit, c.kind) for n in names]
    return out


def test_table_has_every_figure_at_every_corner():
    text = report_text()
    for cor in B.corners():
        for ours, kit, kind in bench_pairs():
            if kind == "tie":
                assert re.search(rf"^### {ours} beside {kit}: DC levels", text, re.M), (cor.name, ours)
                continue
            assert re.search(rf"^### {ours} beside {kit}, whole cell", text, re.M), (cor.name, ours)
            t = table(text, cor.name, ours, kit)
            assert sorted(t) == sorted(r[0] for r in RP.ROWS)
            assert t["cell_rise (ns)"][1] > 0 and t["cell_fall (ns)"][1] > 0
    assert "Made by `python -m carecomp.beside" in text
    assert "## Targets" in text and report_json()["missing"] == []


def test_table_area_is_the_lef_size():
    t = table(report_text(), "tt", "carecomp_sc__inv_2", "sky130_fd_sc_hd__inv_2")
    assert t["area (um2)"][0] == pytest.approx(1.44 * 3.33, abs=1e-3)      # cells/inv_2 LEF SIZE
    assert t["area (um2)"][1] == pytest.approx(1.38 * 2.72, abs=1e-3)      # the kit LEF's SIZE


# ------------------------------------------------------------------------------ a plain run of our own

def ports_of(netlist: Path, name: str) -> list:
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", netlist.read_text(), re.M | re.I)
    assert m, f"no .subckt {name} in {netlist}"
    return m.group(1).split()


def bench_gmin(cell, net: Path, d: Path) -> str:
    """The gmin our bench's decks set (the one simulator setting this run shares with them)."""
    s, c = float(spec()["bench"]["input_slew_ns"]), float(spec()["bench"]["load_pf"])
    deck = B.arc_deck(cell, B.corner("tt"), net, B.arc_groups(cell)[0], [s], [c], leak=True)
    d.mkdir(parents=True, exist_ok=True)
    init = spiceinit(d).read_text()
    m = re.search(r"gmin\s*=?\s*([-+0-9.eE]+)", deck + "\n" + init, re.I)
    return m.group(1) if m else "1e-12"



def plain_run(netlist: Path, name: str, gmin: str, rundir: Path) -> dict:
    """An inverting one-input cell on its own deck: a PWL input rising at t1 and falling at t2
    (0-100 % in bench.input_ramp_ns), the bench load, waveforms written by wrdata and measured
    here; then a .dc at both input levels for the leakage. ns, pJ, pF, nW."""
    b = spec()["bench"]
    vdd, ramp, load = float(b["vdd"]), float(b["input_ramp_ns"]), float(b["load_pf"])
    t1, t2, tend = 0.5, 4.0, 7.5
    node = {"A": "in", "Y": "out", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    deck = f"""* plain deck
.lib {expand(spec()['models'])} tt
.include {netlist}
.temp 25
.options gmin={gmin}
Vdd vdd 0 {vdd}
Vin in 0 PWL(0 0 {t1}n 0 {t1 + ramp}n {vdd} {t2}n {vdd} {t2 + ramp}n 0)
X1 {' '.join(node[p] for p in ports_of(netlist, name))} {name}
Cload out 0 {load}p
.control
set wr_singlescale
tran 0.5p {tend}n 0 2p
wrdata wave.txt v(in) v(out) i(vdd) i(vin)
dc Vin 0 {vdd} {vdd}
wrdata leak.txt i(vdd)
quit
.endc
.end
"""
    rundir.mkdir(parents=True, exist_ok=True)
    spiceinit(rundir)
    (rundir / "plain.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=rundir, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    w = [[float(x) for x in ln.split()] for ln in (rundir / "wave.txt").read_text().splitlines() if ln.strip()]
    t, vi, vo, idd, iin = (list(c) for c in zip(*w))

    def cross(v, level, rising, after):
        for k in range(1, len(t)):
            if t[k] < after:
                continue
            a, bb = v[k - 1], v[k]
            if (a < level <= bb) if rising else (a > level >= bb):
                return t[k - 1] + (level - a) / (bb - a) * (t[k] - t[k - 1])
        raise AssertionError(f"no crossing of {level} after {after}")

    def integ(y, lo, hi):
        return sum((t[k] - t[k - 1]) * (y[k] + y[k - 1]) / 2 for k in range(1, len(t)) if lo <= t[k - 1] and t[k] <= hi)

    T1, T2 = t1 * 1e-9, t2 * 1e-9
    f = {}
    # input rises: the output falls
    f["cell_fall"] = cross(vo, vdd / 2, False, T1) - cross(vi, vdd / 2, True, T1)
    f["fall_transition"] = cross(vo, 0.2 * vdd, False, T1) - cross(vo, 0.8 * vdd, False, T1)
    f["cell_rise"] = cross(vo, vdd / 2, True, T2) - cross(vi, vdd / 2, False, T2)
    f["rise_transition"] = cross(vo, 0.8 * vdd, True, T2) - cross(vo, 0.2 * vdd, True, T2)
    f = {k: v * 1e9 for k, v in f.items()}
    e_load = 0.5 * load * vdd ** 2                                       # pJ
    f["fall_power"] = -vdd * integ(idd, T1, T2) * 1e12 - e_load
    f["rise_power"] = -vdd * integ(idd, T2, tend * 1e-9) * 1e12 - e_load
    f["cap_rise"] = -integ(iin, T1, T2) / vdd * 1e12
    f["cap_fall"] = integ(iin, T2, tend * 1e-9) / vdd * 1e12
    lk = [[float(x) for x in ln.split()] for ln in (rundir / "leak.txt").read_text().splitlines() if ln.strip()]
    assert len(lk) == 2, lk
    f["leakage"] = sum(-r[1] * vdd for r in lk) / 2 * 1e9
    return f


LABELS = {"cell_rise (ns)": "cell_rise", "cell_fall (ns)": "cell_fall",
          "rise_transition (ns)": "rise_transition", "fall_transition (ns)": "fall_transition",
          "internal energy, output rise (pJ)": "rise_power", "internal energy, output fall (pJ)": "fall_power",
          "input capacitance (pF)": "input_cap", "leakage, mean over states (nW)": "leakage"}


def tolerance(label: str) -> tuple:
    """(rel, abs) from docs/spec.yaml: the separate-bench tolerances of the Liberty gate."""
    if label.endswith("(ns)"):
        return tol("resim_rel"), tol("resim_abs_ns")
    if "energy" in label:
        return tol("liberty_check_energy_rel"), 0.0
    if "capacitance" in label:
        return tol("liberty_check_cap_rel"), 0.0
    return tol("liberty_check_leakage_rel"), 0.0


def disagreements(table_figs: dict, plain: dict) -> list:
    out = []
    for label, key in LABELS.items():
        rel, abs_ = tolerance(label)
        assert 2 * rel < 1 and abs_ < abs(plain[key]) / 2, f"{label}: tolerance too loose to catch a factor of 2"
        if abs(table_figs[label] - plain[key]) > max(rel * abs(plain[key]), abs_):
            out.append(f"{label}: table {table_figs[label]:.5g}, plain run {plain[key]:.5g}")
    return out


@pytest.fixture(scope="module", params=["kit", "ours"])
def checked(request, tmp_path_factory):
    """(table figures, plain-run figures) of inv_2 (ours or the kit's) at tt."""
    if request.param == "kit":
        name = "sky130_fd_sc_hd__inv_2"
        cell, rc, pex, col = K.kit_cell(name), kit_netlist(name, "rc"), kit_netlist(name, "pex"), 1
    else:
        cell = load("inv_2")
        name = cell.name
        ext = BUILD / "cells" / "inv_2" / "ext"
        rc, pex, col = ext / f"{name}.rc.spice", ext / f"{name}.pex.spice", 0
    t = table(report_text(), "tt", "carecomp_sc__inv_2", "sky130_fd_sc_hd__inv_2")
    figs = {label: v[col] for label, v in t.items()}
    d = tmp_path_factory.mktemp(f"plain_{request.param}")
    g = bench_gmin(cell, rc, d / "init")
    plain = plain_run(rc, name, g, d / "rc")
    cap = plain_run(pex, name, g, d / "pex")
    plain["input_cap"] = (cap["cap_rise"] + cap["cap_fall"]) / 2
    return figs, plain


def test_table_agrees_with_a_plain_run(checked):
    figs, plain = checked
    assert disagreements(figs, plain) == []


@pytest.mark.parametrize("pair", [("cell_rise (ns)", "cell_fall (ns)"),
                                  ("rise_transition (ns)", "fall_transition (ns)"),
                                  ("internal energy, output rise (pJ)", "internal energy, output fall (pJ)")])
def test_swapped_edges_are_caught(checked, pair):
    figs, plain = checked
    a, b = pair
    bad = {**figs, a: figs[b], b: figs[a]}
    assert len(disagreements(bad, plain)) == 2


@pytest.mark.parametrize("label", list(LABELS))
def test_halved_and_doubled_figures_are_caught(checked, label):
    figs, plain = checked
    for k in (0.5, 2.0):
        got = disagreements({**figs, label: figs[label] * k}, plain)
        assert len(got) == 1 and got[0].startswith(label), got


# ------------------------------------------------------------------------------ the new pairs

def test_kit_functions_read_with_liberty_precedence():
    """'!A&B' is (!A)&B: the kit's xor2_1, xnor2_1, mux2_1 and fa_1 functions, on every vector."""
    import itertools
    xor, xnor = K.kit_cell("sky130_fd_sc_hd__xor2_1"), K.kit_cell("sky130_fd_sc_hd__xnor2_1")
    mux, fa = K.kit_cell("sky130_fd_sc_hd__mux2_1"), K.kit_cell("sky130_fd_sc_hd__fa_1")
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert xor.evaluate({"A": a, "B": b}) == {"X": a ^ b}
        assert xnor.evaluate({"A": a, "B": b}) == {"Y": 1 - (a ^ b)}
        assert mux.evaluate({"A0": a, "A1": b, "S": c}) == {"X": b if c else a}
        assert fa.evaluate({"A": a, "B": b, "CIN": c}) == {"COUT": int(a + b + c >= 2), "SUM": a ^ b ^ c}
    assert K.kit_cell("sky130_fd_sc_hd__conb_1").evaluate({}) == {"HI": 1, "LO": 0}
    assert K.kit_cell("sky130_fd_sc_hd__conb_1").kind == "tie"


def test_missing_kit_cell_fails(monkeypatch):
    with pytest.raises(ToolError, match="no .subckt sky130_fd_sc_hd__nokit_1"):
        K.kit_cell("sky130_fd_sc_hd__nokit_1")
    monkeypatch.setattr(K, "COUNTERPARTS", K.COUNTERPARTS + (("fa_1", "sky130_fd_sc_hd__nokit_1", {}),))
    with pytest.raises(ToolError, match="nokit_1"):
        RP.pairings(BUILD)


def test_missing_cell_of_ours_is_listed_and_fails(monkeypatch, capsys):
    monkeypatch.setattr(K, "COUNTERPARTS", (("nocell_1", "sky130_fd_sc_hd__inv_2", {"A": "A", "Y": "Y"}),))
    pairs, missing = RP.pairings(BUILD)
    assert pairs == [] and missing and "cells/nocell_1" in missing[0]
    assert RP.main(["--build", str(BUILD)]) == 1
    assert "no cell of COUNTERPARTS" in capsys.readouterr().err


def test_mux_variants_drive_sn_inside():
    mux = load("mux2tg_1")
    assert V.complement_of(mux) == {"SN": "S"}
    vs = V.variants(BUILD, mux, load("inv_2"), ["rc", "pex"])
    assert [v.driver for v in vs] == ["ideal", "inv_2"]
    for v in vs:
        assert v.inputs == ["A0", "A1", "S"] and v.outputs == ["X"]
        K.check_map(v, K.kit_cell("sky130_fd_sc_hd__mux2_1"), {"A0": "A0", "A1": "A1", "S": "S", "X": "X"})
        text = v.nets["rc"].read_text()
        assert f".subckt {v.name} A0 A1 S VGND VNB VPB VPWR X" in text
    ideal, inv = vs
    assert "V(VPWR, VGND) - V(S, VGND)" in ideal.nets["rc"].read_text() and ideal.meters == {"SN": "i(v.xdut.vm_sn)"}
    assert "carecomp_sc__inv_2" in inv.nets["rc"].read_text() and inv.meters == {}
    assert [c.name for c in inv.area_cells] == ["carecomp_sc__mux2tg_1", "carecomp_sc__inv_2"]
    assert V.substituted("(A0&SN) | (A1&S)", {"SN": "S"}) == "(A0&(!S)) | (A1&S)"


def test_a_wrong_complement_map_fails(tmp_path):
    import shutil
    d = tmp_path / "mux2tg_1"
    shutil.copytree(load("mux2tg_1").path, d)
    y = d / "cell.yaml"
    y.write_text(y.read_text().replace("complement: {SN: S}", "complement: {SN: Q}"))
    c = load("mux2tg_1")
    c.path = d
    with pytest.raises(ToolError, match="complement"):
        V.complement_of(c)


# ------------------------------------------------------------------------------ worst values, both orders

def fig(rise, fall, rt=0.1, ft=0.1):
    return {"cell_rise": rise, "cell_fall": fall, "rise_transition": rt, "fall_transition": ft}


def cellfigs(arcs: dict) -> dict:
    return {**arcs, "_operation": {"vpwr_pj": 1.0, "inputs_pj": 0.5, "total_pj": 1.5, "ops": 12},
            "_caps": {"A": 0.002, "B": 0.003}, "_leakage_nw": 0.1}


def test_whole_cell_worst_over_arcs_in_both_orders():
    a = {("A", "X"): fig(0.30, 0.10, 0.2, 0.1), ("B", "X"): fig(0.20, 0.25, 0.1, 0.3),
         ("A", "Y"): fig(0.05, 0.40), ("B", "Y"): fig(0.07, 0.01)}
    for order in (list(a.items()), list(reversed(a.items()))):
        w = SM.whole(cellfigs(dict(order)), {"A": "A", "B": "B", "X": "X", "Y": "Y"}, 5.0)
        assert w["out"]["X"] == {"cell_rise": 0.30, "cell_fall": 0.25, "rise_transition": 0.2, "fall_transition": 0.3}
        assert w["out"]["Y"]["cell_rise"] == 0.07 and w["out"]["Y"]["cell_fall"] == 0.40
        assert w["worst_delay_ns"] == 0.40 and w["worst_arc"] == "A -> Y fall"
        only_x = SM.whole(cellfigs(dict(order)), {"A": "A", "B": "B", "X": "X"}, 5.0)
        assert only_x["worst_delay_ns"] == 0.30 and list(only_x["out"]) == ["X"]


def test_kit_pins_renamed_to_ours():
    w = SM.whole(cellfigs({("A", "Y"): fig(0.2, 0.3)}), {"A": "A", "Y": "XN"}, 1.0)
    assert list(w["out"]) == ["XN"] and w["caps"] == {"A": 0.002}


def test_together_adds_and_takes_the_worse_in_both_orders():
    x = SM.whole(cellfigs({("A", "X"): fig(0.2, 0.6)}), {"A": "A", "X": "X"}, 8.0)
    y = SM.whole(cellfigs({("A", "Y"): fig(0.5, 0.1)}), {"A": "A", "Y": "XN"}, 9.0)
    for ws in ([x, y], [y, x]):
        t = SM.together(ws)
        assert t["worst_delay_ns"] == 0.6 and t["area_um2"] == 17.0 and t["total_pj"] == 3.0
        assert t["caps"] == {"A": 0.004} and sorted(t["out"]) == ["X", "XN"]


# ------------------------------------------------------------------------------ the fa_1 targets

def whole_of(delay, vpwr, total):
    return {"worst_delay_ns": delay, "vpwr_pj": vpwr, "total_pj": total}


@pytest.mark.parametrize("key", list(TG.TARGETS))
@pytest.mark.parametrize("side,met", [(1 - 1e-6, True), (1.0, True), (1 + 1e-6, False)])
def test_fa_targets_just_past_each_limit(key, side, met):
    t = TG.targets()["fa_1"]
    lim = float(t[key])
    kit = whole_of(0.5, 0.2, 0.25)
    label, figkey, per_corner = TG.TARGETS[key]
    ours = dict(kit)
    area = (20.02, 20.02)
    if per_corner:
        ours[figkey] = kit[figkey] * lim * side
    else:
        area = (20.02 * lim * side, 20.02)
    rows = TG.judge("fa_1", t["beside"], {"tt": (ours, kit), "ss": (dict(kit), kit)}, area)
    mine = [r for r in rows if r["target"] == label and r["corner"] in ("tt", "all")]
    assert len(mine) == 1 and mine[0]["met"] is met
    others = [r for r in rows if r not in mine]
    assert all(r["met"] == (float(t[k]) >= 1.0) for r in others
               for k, (lab, _, _) in TG.TARGETS.items() if lab == r["target"])


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1.0, float("inf"), None])
def test_a_garbled_target_figure_fails(bad):
    with pytest.raises(ToolError):
        TG.met(bad, 1.0, 1.0)
    with pytest.raises(ToolError):
        TG.met(1.0, bad, 1.0)


def test_unmet_is_listed_in_the_report_text():
    rows = [{"target": "area", "corner": "all", "ours": 26.0, "kit": 20.02, "ratio": 1.3, "limit": 1.25, "met": False}]
    text = "\n".join(TG.render(rows, "carecomp_sc__fa_1", "sky130_fd_sc_hd__fa_1"))
    assert "| UNMET |" in text and "- UNMET: carecomp_sc__fa_1 area at all" in text


def test_fa_targets_judged_in_the_report():
    rows = [r for r in report_json()["targets"] if r["ours_cell"] == "carecomp_sc__fa_1"]
    labels = {lab for lab, _, _ in TG.TARGETS.values()}
    assert {r["target"] for r in rows} == labels
    assert len(rows) == 3 * len(B.corners()) + 1
    for r in rows:
        assert r["met"] == (r["ours"] <= r["limit"] * r["kit"])


# ------------------------------------------------------------------------------ energy per operation

@pytest.mark.parametrize("n", [1, 2, 3])
def test_walk_takes_every_ordered_pair_once(n):
    w = OP.walk(n)
    pairs = list(zip(w, w[1:]))
    N = 2 ** n
    assert w[0] == w[-1] == 0 and len(pairs) == N * (N - 1) == len(set(pairs))
    assert all(u != v for u, v in pairs)


def test_input_energy_counts_charge_into_the_pins():
    assert OP.input_energy_pj({"A": 1e-15, "B": 2e-15}, 1.8) == pytest.approx(1.8 * 3e-15 * 1e12)
    for bad in (-1e-15, float("nan")):
        with pytest.raises(ToolError):
            OP.input_energy_pj({"A": bad}, 1.8)


def fake_ops(cell, vecs, pins, vdd=1.8, drop=None, off=None):
    lines = ["OPS 0", "epw = -1.0e-12"] + [f"qin_{p.lower()} = 1.0e-15" for p in pins]
    for k, v in enumerate(vecs):
        for o, b in cell.evaluate(v).items():
            if (k, o) == off:
                b = 0.5
            name = f"lv_{o.lower()}_{k}"
            if name != drop:
                lines.append(f"{name} = {vdd * b}")
    return "\n".join(lines + ["END"])


def test_operation_values_and_garbled_runs():
    inv = K.kit_cell("sky130_fd_sc_hd__inv_2")
    cor = B.corner("tt")
    vecs = [OP.bits(v, inv.inputs) for v in OP.walk(1)]
    v = OP.values(fake_ops(inv, vecs, ["A"]), inv, cor, vecs, ["A"])
    assert v["ops"] == 2 and v["vpwr_pj"] == pytest.approx(1.8 * 1.0 / 2) and v["inputs_pj"] == pytest.approx(1.8e-3 / 2)
    with pytest.raises(ToolError, match="failed"):
        OP.values(fake_ops(inv, vecs, ["A"], drop="lv_y_1"), inv, cor, vecs, ["A"])
    with pytest.raises(ToolError, match="not within"):
        OP.values(fake_ops(inv, vecs, ["A"], off=(1, "Y")), inv, cor, vecs, ["A"])
    with pytest.raises(ToolError, match="end of its .control"):
        OP.values(fake_ops(inv, vecs, ["A"]).replace("END", ""), inv, cor, vecs, ["A"])


def test_energy_per_operation_agrees_with_the_arc_energies():
    """inv_2 walks 0 -> 1 -> 0: per change, from VPWR, (rise_power + fall_power + C_load vdd^2) / 2,
    from the arc decks (other windows, other runs)."""
    data = report_json()["bench"]
    _, load = O.bench_point()
    for name in ("carecomp_sc__inv_2", "sky130_fd_sc_hd__inv_2"):
        for cor in B.corners():
            f = data[name][cor.name]
            arc = f["A->Y"]
            want = (arc["rise_power"] + arc["fall_power"] + load * cor.vdd ** 2) / 2
            assert f["operation"]["vpwr_pj"] == pytest.approx(want, rel=tol("liberty_check_energy_rel")), (name, cor.name)


# ------------------------------------------------------------------------------ tie cells

def test_tie_values_and_garbled_runs():
    conb = K.kit_cell("sky130_fd_sc_hd__conb_1")
    cor = B.corner("tt")
    good = "TIE 0\nvhi = 1.79\nvlo = 0.02\nivpwr = -1.0e-5\nTIE 1\nvhi = 1.8\nvlo = 0.0\nivpwr = -1.0e-12\nEND\n"
    v = TIE.values(good, conb, cor)
    assert v["hi_drop_mv"] == pytest.approx(10.0) and v["lo_rise_mv"] == pytest.approx(20.0)
    assert v["leakage_nw"] == pytest.approx(1.8e-3) and v["load_ua"] == pytest.approx(tol("tie_load_current_a") * 1e6)
    for bad in (good.replace("vlo = 0.02\n", ""), good.replace("TIE 1", "TIE 2"), good.replace("END", ""),
                good.replace("vhi = 1.79", "vhi = 7.5")):
        with pytest.raises(ToolError):
            TIE.values(bad, conb, cor)
    with pytest.raises(ToolError, match="no input"):
        TIE.deck(K.kit_cell("sky130_fd_sc_hd__inv_2"), cor, kit_netlist("sky130_fd_sc_hd__inv_2", "rc"))


def test_tie_levels_in_the_report():
    data = report_json()["bench"]
    for name in ("carecomp_sc__tie_1", "sky130_fd_sc_hd__conb_1"):
        for cor in B.corners():
            t = data[name][cor.name]["tie"]
            assert 0 <= t["hi_drop_mv"] < cor.vdd * 1e3 and 0 <= t["lo_rise_mv"] < cor.vdd * 1e3


def test_context_takes_the_worst_of_the_kits_side_state_groups():
    """The kit writes one timing group per side state for xor2_1; the context is the greatest of
    them, whatever their order in the file."""
    path = Path(expand("$PDK_ROOT")) / "sky130A" / K.KIT_LIBERTY_TT
    text = path.read_text()
    name = "sky130_fd_sc_hd__xor2_1"
    s, c = float(spec()["bench"]["input_slew_ns"]), float(spec()["bench"]["load_pf"])
    lib = K.liberty_cell(text, name)
    pin = LF.pin_of(LF.cells_of(lib)[name], "X")
    groups = CX.groups_of(pin, "timing", "A")
    each = [CX.bilinear(LF.table(g, "cell_rise"), s, c) for g in groups]
    assert len(each) >= 2 and len(set(each)) >= 2
    assert CX.figures(lib, name, "X", "A", s, c)["cell_rise_ns"] == max(each)
    before = [id(g) for g in pin.groups]
    pin.groups.reverse()                                  # the same groups, in the other order
    assert [id(g) for g in pin.groups] == before[::-1]
    assert CX.figures(lib, name, "X", "A", s, c)["cell_rise_ns"] == max(each)


def test_beside_arcs_get_at_least_the_stated_settle_time(tmp_path):
    """The beside decks give every edge at least beside.arc_settle_ns after the ramp; the
    characterisation's own window is unchanged."""
    s, c = O.bench_point()
    base, longer = B.point_window(s, c), B.point_window(s, c, O.settle_ns())
    assert longer["tmid"] - longer["td"] - longer["ramp"] == pytest.approx(max(B.settle_ns(c), O.settle_ns()))
    assert base["tmid"] - base["td"] - base["ramp"] == pytest.approx(B.settle_ns(c))
    kc = K.kit_cell("sky130_fd_sc_hd__inv_2")
    nets = {"rc": kit_netlist(kc.name, "rc"), "pex": kit_netlist(kc.name, "pex")}
    arc = [j for j in O.jobs(kc, nets, [B.corner("tt")], tmp_path) if j.tag[2]][0]
    assert f"tran 1p {B.fmt(longer['tend'])}n" in arc.deck
