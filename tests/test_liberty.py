"""The Liberty gate (step "liberty", carecomp/char).

Limits come from docs/spec.yaml (tolerances.liberty_regen_rel / liberty_regen_abs_ns,
resim_rel / resim_abs_ns, liberty_check_*). The judging functions are fed the built
characterisation (BUILD/liberty/<libname>.lib and the separate bench's results
BUILD/liberty/bench_<corner>.json, made by `make flow`), with one figure moved just inside or
just past a limit; no test here re-runs the characterisation. Garbled inputs (a missing,
truncated or unreadable Liberty file, a missing table, a failed .meas, no ngspice, PDK=nokit)
must fail with a message naming the cause.
"""
from __future__ import annotations

import copy
import json
import re

import pytest

from carecomp import CELLS_DIR, spec as specmod
from carecomp.cells import all_cells, load
from carecomp.char import bench as B
from carecomp.char import libfile as LF
from carecomp.char import liberty as L
from carecomp.char import resim as R
from carecomp.flow import Context
from carecomp.tech import ToolError
from conftest import BUILD, ROOT

CORNERS = list(specmod.corners())
REGEN_REL = specmod.tol("liberty_regen_rel")
REGEN_ABS = specmod.tol("liberty_regen_abs_ns")
RESIM_REL = specmod.tol("resim_rel")
RESIM_ABS = specmod.tol("resim_abs_ns")
CASES = ROOT / "tests" / "cases"
INV = "carecomp_sc__inv_2"


# ------------------------------------------------------------------------------------ built data

def _corner(name):
    return B.corner(name)


def _built_text(corner: str) -> str:
    p = L.lib_path(BUILD / "liberty", _corner(corner))
    if not p.is_file():
        pytest.fail(f"no regenerated Liberty {p}: run `make flow` first")
    return p.read_text()


def _bench(corner: str) -> dict:
    p = BUILD / "liberty" / f"bench_{corner}.json"
    if not p.is_file():
        pytest.fail(f"no separate-bench results {p}: run `make flow` first")
    return json.loads(p.read_text())


def _flat(text: str) -> dict:
    return LF.flatten(LF.parse(text))


def _key(flat: dict, cell: str, table: str, i: int, j: int) -> str:
    ks = [k for k in flat if k.startswith(f"lib/cell[{cell}]/") and f"/{table}/values[{i}][{j}]" in k]
    assert len(ks) == 1, ks
    return ks[0]


def _bench_ij():
    conv = B.lib_conventions()
    s, c = R.bench_points()[0]
    return LF.find_index(conv["slews"], s), LF.find_index(conv["loads"], c)


def _edit_value(text: str, cell: str, table: str, fn, i=None, j=None) -> str:
    """The Liberty text with one entry of a table of a cell's first timing/power group changed."""
    lib = LF.parse(text)
    lc = LF.cells_of(lib)[cell]
    if i is None:
        i, j = _bench_ij()
    lines = text.splitlines(keepends=True)
    k = lc.line - 1
    k = next(n for n in range(k, len(lines)) if re.match(rf"\s*{table}\s*\(", lines[n]))
    k = next(n for n in range(k, len(lines)) if re.match(r"\s*values\s*\(", lines[n]))
    row = k + 1 + i
    vals = re.search(r'"([^"]*)"', lines[row]).group(1).split(", ")
    vals[j] = repr(fn(float(vals[j])))
    lines[row] = re.sub(r'"[^"]*"', '"' + ", ".join(vals) + '"', lines[row], count=1)
    return "".join(lines)


def _regen(corner: str, committed_text: str, cell: str = INV) -> list:
    return L.regen_diffs(LF.parse(committed_text), LF.parse(_built_text(corner)), cell)


# ------------------------------------------------------------------------------------ (a) regeneration

def test_regenerated_equals_itself():
    for c in CORNERS:
        for cell in [x.name for x in all_cells() if x.kind == "logic"]:
            assert _regen(c, _built_text(c), cell) == []


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("past,fails", [(1.0 + 1e-3, True), (1.0 - 1e-3, False)])
def test_regen_relative_limit(sign, past, fails):
    """A large delay off by just past / just inside 1 %, up and down."""
    text = _built_text("tt")
    ref = _flat(text)[_key(_flat(text), INV, "cell_rise", *_bench_ij())]
    assert REGEN_REL * ref > REGEN_ABS, "the bench-point delay must be large enough for the relative limit"
    bad = _edit_value(text, INV, "cell_rise", lambda v: v * (1 + sign * REGEN_REL * past))
    assert bool(_regen("tt", bad)) == fails


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("past,fails", [(1.0 + 1e-2, True), (1.0 - 1e-2, False)])
def test_regen_absolute_limit_on_a_small_value(sign, past, fails):
    """A time figure under 0.05 ns (1 % of it is under 0.5 ps) off by just past / inside 0.5 ps."""
    reg = {"lib/cell[X]/pin[Y]/timing[A]/rise_transition/values[0][0]": 0.02}
    com = {k: v + sign * REGEN_ABS * past for k, v in reg.items()}
    assert REGEN_REL * 0.02 < REGEN_ABS
    assert bool(LF.compare(com, reg, ["X"], REGEN_REL, REGEN_ABS)) == fails


@pytest.mark.parametrize("past,fails", [(1.0 + 1e-3, True), (1.0 - 1e-3, False)])
def test_regen_caps_and_powers_use_the_relative_limit_only(past, fails):
    """A capacitance of 0.004 pF off by 0.00004 x past: relative only (no 0.5 'ps' floor)."""
    reg = {"lib/cell[X]/pin[A]/capacitance": 0.004, "lib/cell[X]/pin[Y]/internal_power[A]/fall_power/values[0][0]": -0.0001}
    for k in reg:
        com = dict(reg)
        com[k] = reg[k] * (1 + REGEN_REL * past)
        assert bool(LF.compare(com, reg, ["X"], REGEN_REL, REGEN_ABS)) == fails


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_entry_of_one_arc_of_one_corner_off(corner, sign):
    """One entry (cell_fall at the far corner) off by 2 %: that corner's inv_2 fails on that one
    figure; the other corner and the other cells pass."""
    text = _built_text(corner)
    bad = _edit_value(text, INV, "cell_fall", lambda v: v * (1 + sign * 2 * REGEN_REL), 3, 3)
    d = _regen(corner, bad)
    assert len(d) == 1 and "cell_fall/values[3][3]" in d[0], d
    for other in CORNERS:
        for cell in [x.name for x in all_cells() if x.kind == "logic"]:
            if (other, cell) != (corner, INV):
                assert _regen(other, _built_text(other) if other != corner else bad, cell) == []


def test_missing_table_fails():
    text = _built_text("tt")
    bad = re.sub(r"\n\s*fall_transition \(\"delay_\w+\"\) \{.*?\n\s*\}\n", "\n", text, count=1, flags=re.S)
    assert bad != text
    d = _regen("tt", bad, LF.parse(text).sub("cell")[0].args[0])
    assert d and all("missing from the committed" in x for x in d)


def test_missing_cell_fails():
    text = _built_text("tt")
    lib = LF.parse(text)
    n = lib.sub("cell")
    assert n
    d = L.regen_diffs(LF.parse(text), LF.parse(text.replace(f'cell ("{INV}")', 'cell ("carecomp_sc__other")')), INV)
    assert d and all("missing from the regenerated" in x for x in d)


def test_transposed_table_fails():
    """inv_2's cell_rise written with its rows and columns (and its two indices) swapped fails."""
    text = _built_text("tt")
    lc = LF.cells_of(LF.parse(text))[INV]
    t = LF.table(LF.pin_of(lc, "Y").sub("timing")[0], "cell_rise")
    w = LF.Writer()
    w.table("cell_rise", "delay_4x4", LF.Table(t.index_2, t.index_1, [list(r) for r in zip(*t.values)]))
    start = text.index(f'cell ("{INV}")')
    tail = re.sub(r'cell_rise \("delay_\w+"\) \{.*?\n\s*\}\n', lambda m: w.text().lstrip(), text[start:],
                  count=1, flags=re.S)
    bad = text[:start] + tail
    assert bad != text
    d = _regen("tt", bad)
    assert any("cell_rise/index_1" in x for x in d) and any("cell_rise/values" in x for x in d), d


# ------------------------------------------------------------------------------------ (b)/(c) bench

def _checks(corner: str, text: str, bench: dict | None = None, cell: str = INV) -> list:
    cellobj = load(cell.split("__", 1)[1], CELLS_DIR)
    return L.bench_checks(cellobj, LF.parse(text), (bench or _bench(corner))[cell], {})


@pytest.mark.parametrize("corner", CORNERS)
def test_built_lib_passes_the_bench(corner):
    for cell in [x.name for x in all_cells() if x.kind == "logic"]:
        assert _checks(corner, _built_text(corner), cell=cell) == []


@pytest.mark.parametrize("table", LF.TIME_TABLES)
@pytest.mark.parametrize("past,fails", [(1.0 + 1e-3, True), (1.0 - 1e-3, False)])
def test_resim_relative_limit(table, past, fails):
    """The bench's value moved just past / inside 5 % of the table (values above 40 ps)."""
    bench = copy.deepcopy(_bench("tt"))
    pt = next(iter(bench[INV]["points"].values()))
    assert RESIM_REL * pt[table] > RESIM_ABS
    pt[table] = pt[table] / (1 + RESIM_REL * past)          # |table - bench| = 5 % x past of bench
    assert bool(_checks("tt", _built_text("tt"), bench)) == fails


@pytest.mark.parametrize("past,fails", [(1.0 + 1e-2, True), (1.0 - 1e-2, False)])
def test_resim_absolute_limit_on_a_small_value(past, fails):
    probs = []
    L.check_value("cell_fall@x", 0.02 + RESIM_ABS * past, 0.02, RESIM_REL, RESIM_ABS, probs, {},
                  need_factor2=False)
    assert bool(probs) == fails


@pytest.mark.parametrize("corner", CORNERS)
def test_halved_delay_fails(corner):
    bad = _edit_value(_built_text(corner), INV, "cell_rise", lambda v: v / 2)
    assert any("cell_rise" in p for p in _checks(corner, bad))
    assert _regen(corner, bad)


def test_rise_and_fall_swapped_fails():
    text = _built_text("tt")
    start = text.index(f'cell ("{INV}")')
    tail = text[start:]
    tail = tail.replace('cell_rise ("', 'cell_XXXX ("', 1).replace('cell_fall ("', 'cell_rise ("', 1) \
               .replace('cell_XXXX ("', 'cell_fall ("', 1)
    bad = text[:start] + tail
    probs = _checks("tt", bad)
    assert any(p.startswith("cell_rise") for p in probs) and any(p.startswith("cell_fall") for p in probs)
    assert _regen("tt", bad)


def test_timing_sense_flipped_fails():
    text = _built_text("tt")
    start = text.index(f'cell ("{INV}")')
    bad = text[:start] + text[start:].replace("timing_sense : negative_unate", "timing_sense : positive_unate", 1)
    assert bad != text
    assert any("timing_sense" in p for p in _checks("tt", bad))


@pytest.mark.parametrize("what", ["rise_power", "fall_power"])
def test_internal_power_factor_of_two_fails(what):
    bad = _edit_value(_built_text("tt"), INV, what, lambda v: v * 2)
    assert any(p.startswith(what) for p in _checks("tt", bad))


@pytest.mark.parametrize("attr", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_input_capacitance_factor_of_two_fails(attr):
    text = _built_text("tt")
    start = text.index(f'cell ("{INV}")')
    bad = text[:start] + re.sub(rf"(\n\s*{attr} : )([0-9.eE+-]+);",
                                lambda m: f"{m.group(1)}{float(m.group(2)) * 2!r};", text[start:], count=1)
    assert bad != text
    assert any(f"A.{attr}" in p for p in _checks("tt", bad))


@pytest.mark.parametrize("when_index", [0, 1])
def test_leakage_factor_of_two_fails(when_index):
    text = _built_text("tt")
    start = text.index(f'cell ("{INV}")')
    count = [0]

    def dbl(m):
        count[0] += 1
        return f"{m.group(1)}{float(m.group(2)) * 2!r};" if count[0] == when_index + 1 else m.group(0)
    bad = text[:start] + re.sub(r"(\n\s*value : )([0-9.eE+-]+);", dbl, text[start:], count=2)
    assert any(p.startswith("leakage[") for p in _checks("tt", bad))


def test_cell_leakage_min_for_mean_fails():
    """cell_leakage_power written as the least state (min) instead of the mean is caught."""
    text = _built_text("tt")
    lc = LF.cells_of(LF.parse(text))[INV]
    states = [float(g.attr("value")) for g in lc.sub("leakage_power")]
    assert max(states) > min(states) * 1.2, "the states must differ for this test"
    start = text.index(f'cell ("{INV}")')
    bad = text[:start] + re.sub(r"cell_leakage_power : [0-9.eE+-]+;", f"cell_leakage_power : {min(states)!r};",
                                text[start:], count=1)
    assert any(p.startswith("cell_leakage_power") for p in _checks("tt", bad))


def test_bench_measured_sense_is_checked():
    bench = copy.deepcopy(_bench("tt"))
    next(iter(bench[INV]["points"].values()))["sense"] = "positive_unate"
    assert any("timing_sense" in p for p in _checks("tt", _built_text("tt"), bench))


def test_factor_of_two_guard():
    """A check whose tolerance band is half the value or more fails as too loose."""
    probs = []
    L.check_value("x", 1.0, 1.0, 0.6, 0.0, probs, {})
    assert any("too loose" in p for p in probs)
    probs = []
    L.check_value("x", 1.0, 1.0, 0.4, 0.0, probs, {})
    assert probs == []


# ------------------------------------------------------------------------------------ greatest values

@pytest.mark.parametrize("vals", [[0.1, 0.3], [0.3, 0.1]])
def test_greatest_in_both_orders(vals):
    assert L.greatest(vals) == 0.3
    assert R.worst_of(vals) == 0.3


@pytest.mark.parametrize("order", [0, 1])
def test_worst_table_in_both_orders(order):
    a = [[1.0, 5.0], [3.0, 2.0]]
    b = [[2.0, 4.0], [3.5, 1.0]]
    x, y = (a, b) if order == 0 else (b, a)
    assert L.worst_table(x, y) == [[2.0, 5.0], [3.5, 2.0]]


def test_max_capacitance_and_max_transition_written():
    lc = LF.cells_of(LF.parse(_built_text("tt")))[INV]
    y = LF.pin_of(lc, "Y")
    assert float(y.attr("max_capacitance")) == max(B.lib_conventions()["loads"])
    assert float(y.attr("max_transition")) == float(specmod.spec()["sdc"]["max_transition_ns"])


def test_max_capacitance_least_load_fails():
    text = _built_text("tt")
    start = text.index(f'cell ("{INV}")')
    least = min(B.lib_conventions()["loads"])
    bad = text[:start] + re.sub(r"max_capacitance : [0-9.eE+-]+;", f"max_capacitance : {least};", text[start:], count=1)
    assert any("max_capacitance" in p for p in _checks("tt", bad))


def test_worst_delay_reported_is_the_greatest():
    v = L.gate_cell(load("inv_2", CELLS_DIR), _corner("ss"), LF.parse(_built_text("ss")),
                    LF.parse(_built_text("ss")), _bench("ss")[INV], CELLS_DIR, "")
    lc = LF.cells_of(LF.parse(_built_text("ss")))[INV]
    t = LF.pin_of(lc, "Y").sub("timing")[0]
    allv = [x for k in ("cell_rise", "cell_fall") for r in LF.table(t, k).values for x in r]
    assert v.figures["worst_delay_ns"] == round(max(allv), 6)
    assert v.figures["worst_delay_ns"] != round(min(allv), 6)


# ------------------------------------------------------------------------------------ (d) specify

def test_specify_region_matches_committed_tt():
    lib = L.read_lib(L.lib_path(ROOT / "lib", _corner("tt")))
    for cell in [c for c in all_cells() if c.kind == "logic"]:
        assert L.specify_diffs(cell.file(".v"), L.specify_text(lib, cell)) == []


def test_specify_region_edited_fails(tmp_path):
    cell = load("inv_2", CELLS_DIR)
    lib = LF.parse(_built_text("tt"))
    want = L.specify_text(lib, cell)
    v = tmp_path / f"{cell.name}.v"
    lines, b, e = L.specify_region(cell.file(".v"))
    v.write_text("\n".join(lines[:b + 1] + want + lines[e:]) + "\n")
    assert L.specify_diffs(v, want) == []
    v.write_text(v.read_text().replace(want[1].split("(")[2].split(",")[0], "0.0001"))
    assert L.specify_diffs(v, want)


def test_specify_markers_missing_fails(tmp_path):
    v = tmp_path / "x.v"
    v.write_text("module x; endmodule\n")
    with pytest.raises(ToolError, match="BEGIN SPECIFY"):
        L.specify_region(v)


# ------------------------------------------------------------------------------------ garbled inputs

def test_missing_lib_fails(tmp_path):
    with pytest.raises(ToolError, match="missing"):
        L.read_lib(tmp_path / "none.lib")


def test_empty_lib_fails(tmp_path):
    p = tmp_path / "e.lib"
    p.write_text("")
    with pytest.raises(ToolError, match="empty"):
        L.read_lib(p)


def test_truncated_lib_fails(tmp_path):
    text = _built_text("tt")
    p = tmp_path / "t.lib"
    p.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(ToolError, match="truncated"):
        L.read_lib(p)


def test_unparsed_line_fails(tmp_path):
    text = _built_text("tt")
    p = tmp_path / "u.lib"
    p.write_text(text.replace("    area :", "    this line is not liberty\n    area :", 1))
    with pytest.raises(ToolError, match="cannot read statement starting 'this'"):
        L.read_lib(p)


def test_table_with_wrong_shape_fails():
    text = _built_text("tt")
    bad = re.sub(r'(values \( \\\n\s*"[^"]*?), [^,"]+"', r'\1"', text, count=1)
    assert bad != text
    with pytest.raises(LF.LibertyError, match="rows"):
        LF.flatten(LF.parse(bad))


def test_failed_meas_in_ngspice_output_fails():
    text = (CASES / "liberty_arc_failed_meas.out").read_text()
    pts = B.parse_points(text, ())
    g = B.arc_groups(load("inv_2", CELLS_DIR))[0]
    with pytest.raises(ToolError, match=r"\.meas failed.*d1"):
        B.point_values(pts[("0", "0")], g, _corner("tt"), 0.002, "test")


def test_ngspice_output_cut_short_fails():
    text = (CASES / "liberty_arc_failed_meas.out").read_text().replace("\nEND", "\n")
    with pytest.raises(ToolError, match="did not reach the end"):
        B.parse_points(text, ())


def test_bench_meas_missing_fails():
    with pytest.raises(ToolError, match="t_or"):
        R.meas_values("t_ir = 1e-10\n", ["t_ir", "t_or"], "test")


def test_sense_against_simulation_fails():
    """The function says the output follows the input; the simulated output went the other way."""
    g = B.arc_groups(load("buf_4", CELLS_DIR))[0]
    assert g.positive
    vals = {"v0": 1.8, "v1": 0.0, "v2": 1.8}
    with pytest.raises(ToolError, match="function gives positive_unate but the simulation moved the output as negative_unate"):
        B.point_values(vals, g, _corner("tt"), 0.002, "test")


def test_sense_from_function():
    assert B.sense_from_function(load("inv_2", CELLS_DIR), "A", "Y") == "negative_unate"
    assert B.sense_from_function(load("buf_4", CELLS_DIR), "A", "X") == "positive_unate"


def _ctx(tmp_path, cells=None):
    return Context(build=tmp_path / "build", cells=cells or [load("inv_2", CELLS_DIR)], jobs=1,
                   cells_dir=CELLS_DIR, lib_dir=ROOT / "lib")


def test_ngspice_not_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    vs = L.run(_ctx(tmp_path))
    assert vs and all(not v.passed for v in vs)
    assert all("ngspice" in v.reasons[0] for v in vs)


def test_nokit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    vs = L.run(_ctx(tmp_path))
    assert vs and all(not v.passed for v in vs)
    assert all("nokit" in v.reasons[0] for v in vs)


def test_missing_netlist_fails(tmp_path):
    """No extraction in the build folder: each (cell, corner) verdict names the missing netlist."""
    cell = load("inv_2", CELLS_DIR)
    with pytest.raises(ToolError, match="extracted netlist missing"):
        B.cell_netlist(tmp_path, cell)


def test_netlist_port_not_a_pin_fails(tmp_path):
    cell = load("inv_2", CELLS_DIR)
    with pytest.raises(ToolError, match="not a pin"):
        B.instance_line(cell, ["A", "Y", "VPWR", "VGND", "VPB", "VNB", "Z"])
    with pytest.raises(ToolError, match="missing from the extracted"):
        B.instance_line(cell, ["A", "VPWR", "VGND"])


def test_opensta_reads_built_and_committed_without_warning(tmp_path):
    libs = [L.lib_path(BUILD / "liberty", _corner(c)) for c in CORNERS] + \
           [L.lib_path(ROOT / "lib", _corner(c)) for c in CORNERS]
    assert L.opensta_read(libs, tmp_path) == []


def test_opensta_warning_fails(tmp_path):
    text = _built_text("tt").replace('related_pin : "A";', 'related_pin : "Q";', 1)
    p = tmp_path / "w.lib"
    p.write_text(text)
    probs = L.opensta_read([p], tmp_path / "sta")
    assert probs and "OpenSTA" in probs[0]


# ------------------------------------------------------------------------------------ added by the test audit
# Each Liberty entry type against an independent source, swapped rise/fall, min or max taken for
# the mean, and the merge over side-input groups in both orders.

def _swap_in_inv(text: str, a: str, b: str) -> str:
    """inv_2's first `a (` and first `b (` group names exchanged (e.g. rise_transition/fall_transition)."""
    start = text.index(f'cell ("{INV}")')
    tail = text[start:].replace(f'{a} ("', 'XXSWAPXX ("', 1).replace(f'{b} ("', f'{a} ("', 1) \
                       .replace('XXSWAPXX ("', f'{b} ("', 1)
    assert tail != text[start:]
    return text[:start] + tail


@pytest.mark.parametrize("corner", CORNERS)
def test_rise_and_fall_transition_swapped_fails(corner):
    bad = _swap_in_inv(_built_text(corner), "rise_transition", "fall_transition")
    probs = _checks(corner, bad)
    assert any(p.startswith("rise_transition@") for p in probs), probs
    assert any(p.startswith("fall_transition@") for p in probs), probs


@pytest.mark.parametrize("corner", CORNERS)
def test_rise_and_fall_power_swapped_fails(corner):
    bad = _swap_in_inv(_built_text(corner), "rise_power", "fall_power")
    probs = _checks(corner, bad)
    assert any(p.startswith("rise_power@") for p in probs), probs
    assert any(p.startswith("fall_power@") for p in probs), probs


@pytest.mark.parametrize("cell", ["inv_2", "buf_4"])
def test_cell_leakage_max_for_mean_fails(cell):
    """cell_leakage_power written as the greatest state (max) instead of the mean is caught."""
    name = load(cell, CELLS_DIR).name
    text = _built_text("tt")
    lc = LF.cells_of(LF.parse(text))[name]
    states = [float(g.attr("value")) for g in lc.sub("leakage_power")]
    assert max(states) > min(states) * 1.2, "the states must differ for this test"
    start = text.index(f'cell ("{name}")')
    bad = text[:start] + re.sub(r"cell_leakage_power : [0-9.eE+-]+;", f"cell_leakage_power : {max(states)!r};",
                                text[start:], count=1)
    assert _checks("tt", text, cell=name) == []
    assert any(p.startswith("cell_leakage_power") for p in _checks("tt", bad, cell=name))


@pytest.mark.parametrize("cell", ["inv_2", "buf_4"])
def test_leakage_states_swapped_fails(cell):
    """The values of the two input states' leakage_power groups exchanged ('when' kept) are caught."""
    name = load(cell, CELLS_DIR).name
    text = _built_text("tt")
    start = text.index(f'cell ("{name}")')
    vals = re.findall(r"\n\s*value : ([0-9.eE+-]+);", text[start:])[:2]
    assert len(vals) == 2 and vals[0] != vals[1]
    it = iter([vals[1], vals[0]])
    bad = text[:start] + re.sub(r"(\n\s*value : )([0-9.eE+-]+);", lambda m: f"{m.group(1)}{next(it)};",
                                text[start:], count=2)
    probs = _checks("tt", bad, cell=name)
    assert sum(p.startswith("leakage[") for p in probs) == 2, probs


def _lef_size(folder: str) -> tuple:
    """(width, height) um of the committed LEF view (written by Magic from the GDS: a source
    independent of carecomp.char.liberty.cell_width)."""
    cell = load(folder, CELLS_DIR)
    text = cell.file(".lef").read_text()
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    assert m, f"no SIZE in {cell.file('.lef')}"
    return float(m.group(1)), float(m.group(2))


def _area_diffs(text: str) -> list:
    """Cells whose Liberty area is not the committed LEF's SIZE width x height (within 1e-6 um2)."""
    cells = LF.cells_of(LF.parse(text))
    out = []
    for c in all_cells():
        if c.name not in cells:
            out.append(f"{c.name} not in the Liberty")
            continue
        w, h = _lef_size(c.folder)
        a = float(cells[c.name].attr("area"))
        if abs(a - w * h) > 1e-6:
            out.append(f"{c.name}: area {a} vs LEF {w} x {h} = {w * h:.6f}")
    return out


@pytest.mark.parametrize("where", ["committed", "built"])
@pytest.mark.parametrize("corner", CORNERS)
def test_area_equals_the_lef_size(where, corner):
    text = (L.lib_path(ROOT / "lib", _corner(corner)).read_text() if where == "committed"
            else _built_text(corner))
    assert _area_diffs(text) == []
    from carecomp.tech import template
    for c in all_cells():
        assert _lef_size(c.folder)[1] == pytest.approx(float(template()["row_height"]))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_area_factor_of_two_is_caught(factor):
    text = _built_text("tt")
    start = text.index(f'cell ("{INV}")')
    bad = text[:start] + re.sub(r"(\n\s*area : )([0-9.eE+-]+);",
                                lambda m: f"{m.group(1)}{float(m.group(2)) * factor!r};", text[start:], count=1)
    d = _area_diffs(bad)
    assert len(d) == 1 and INV in d[0], d


def _ramp_from_spec(slew_ns: float) -> float:
    """0-100 % ramp of a table slew from the specification's own pair (input_ramp_ns for
    input_slew_ns), not from carecomp.char.bench.ramp_ns."""
    b = specmod.spec()["bench"]
    return slew_ns * float(b["input_ramp_ns"]) / float(b["input_slew_ns"])


def test_separate_bench_deck_input_ramp_matches_the_specification():
    """The separate bench's PWL input at each of its points rises over the specification's ramp
    (0.2 ns for the 0.12 ns bench slew), and its load is the point's load."""
    cell = load("inv_2", CELLS_DIR)
    net = B.cell_netlist(BUILD, cell)
    g = R.bench_arc(cell)[0]
    for cor in B.corners():
        for slew, load_pf in R.bench_points():
            deck = R.delay_deck(cell, cor, net, g, (slew, load_pf))
            m = re.search(r"^Vdrv \S+ 0 PWL\(0 0 ([0-9.e+-]+)n 0 ([0-9.e+-]+)n ([0-9.e+-]+) ", deck, re.M)
            assert m, deck
            t0, t1, v = map(float, m.groups())
            assert t1 - t0 == pytest.approx(_ramp_from_spec(slew), rel=1e-4), (slew, t0, t1)
            assert v == pytest.approx(cor.vdd)
            assert re.search(rf"^Cload nload 0 {load_pf:g}p$", deck, re.M), deck
    assert R.bench_points()[0] == (float(specmod.spec()["bench"]["input_slew_ns"]),
                                   float(specmod.spec()["bench"]["load_pf"]))


def test_characterisation_deck_input_ramp_matches_the_specification():
    """Every table point of the batched deck: the PULSE rise and fall times are the
    specification's ramp for that slew index, and the load is that load index."""
    cell = load("inv_2", CELLS_DIR)
    conv = B.lib_conventions()
    g = B.arc_groups(cell)[0]
    deck = B.arc_deck(cell, B.corner("tt"), B.cell_netlist(BUILD, cell), g, conv["slews"], conv["loads"])
    pulses = re.findall(r"^alter @vin\[pulse\] = \[ 0 \S+ \S+n (\S+)n (\S+)n", deck, re.M)
    loads = re.findall(r"^alter cl = (\S+)p$", deck, re.M)
    assert len(pulses) == len(loads) == len(conv["slews"]) * len(conv["loads"])
    for k, ((tr, tf), c) in enumerate(zip(pulses, loads)):
        slew = conv["slews"][k // len(conv["loads"])]
        assert float(tr) == pytest.approx(_ramp_from_spec(slew), rel=1e-4), (k, tr)
        assert float(tf) == pytest.approx(_ramp_from_spec(slew), rel=1e-4), (k, tf)
        assert float(c) == pytest.approx(conv["loads"][k % len(conv["loads"])])


def _entry(tables: list, caps: list) -> dict:
    """A characterisation entry with one arc A->Y per (tables, caps) pair (one side vector each)."""
    arcs = []
    for t, (cr, cf) in zip(tables, caps):
        pts = [[dict({k: t[i][j] for k in LF.TABLES}, cap_rise=cr, cap_fall=cf) for j in range(2)] for i in range(2)]
        arcs.append({"related": "A", "pin": "Y", "points": pts})
    return {"arcs": arcs}


@pytest.mark.parametrize("order", [0, 1])
def test_arc_tables_and_pin_caps_take_the_greatest_group_in_both_orders(order):
    a = [[1.0, 5.0], [3.0, 2.0]]
    b = [[2.0, 4.0], [3.5, 1.0]]
    caps = [(0.004, 0.006), (0.005, 0.003)]
    tabs = [a, b]
    if order:
        tabs, caps = tabs[::-1], caps[::-1]
    e = _entry(tabs, caps)
    t = L.arc_tables(e, "A", "Y")
    for k in LF.TABLES:
        assert t[k] == [[2.0, 5.0], [3.5, 2.0]], (k, t[k])
    assert L.pin_caps(e, "A", (0, 0)) == (0.005, 0.006)


def test_bench_worst_over_groups_in_both_orders():
    """resim.collect's merge of two side-vector groups: the greatest of each figure, either order."""
    for vals in ([0.2, 0.5], [0.5, 0.2]):
        assert R.worst_of(vals) == 0.5
    with pytest.raises(ToolError):
        R.worst_of([])


def _lib_value(text: str, what: tuple) -> float:
    lc = LF.cells_of(LF.parse(text))[INV]
    kind, key = what
    if kind == "time" or kind == "power":
        grp = LF.timing_of(LF.pin_of(lc, "Y"), "A") if kind == "time" else LF.power_of(LF.pin_of(lc, "Y"), "A")
        s, c = R.bench_points()[0]
        return LF.table(grp, key).at(s, c)
    if kind == "cap":
        return float(LF.pin_of(lc, "A").attr(f"{key}_capacitance"))
    return {g.attr("when"): float(g.attr("value")) for g in lc.sub("leakage_power")}[key]


def _set_bench(bench: dict, what: tuple, value: float) -> str:
    """Move one figure of inv_2's separate-bench result; returns the name its problem starts with."""
    kind, key = what
    b = bench[INV]
    if kind in ("time", "power"):
        next(iter(b["points"].values()))[key] = value
        return f"{key}@"
    if kind == "cap":
        b["cap"]["A"][key] = value
        return f"A.{key}_capacitance"
    b["leakage"][key] = value
    return f"leakage[{key}]"


CHECKED = [("time", k) for k in LF.TIME_TABLES] + [("power", k) for k in LF.POWER_TABLES] + \
          [("cap", "rise"), ("cap", "fall"), ("leak", "A"), ("leak", "!A")]
CHECK_TOL = {"time": "resim_rel", "power": "liberty_check_energy_rel", "cap": "liberty_check_cap_rel",
             "leak": "liberty_check_leakage_rel"}


@pytest.mark.parametrize("what", CHECKED, ids=lambda w: f"{w[0]}-{w[1]}")
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("past,fails", [(1.0 + 1e-3, True), (1.0 - 1e-3, False)])
def test_each_bench_check_just_past_and_inside_its_limit_on_each_side(what, sign, past, fails):
    """(added by the test audit) Each entry checked against the separate bench, with the bench's
    value put just past / just inside its relative tolerance above and below the Liberty value:
    only that entry's check reports a problem, and only past the limit."""
    text = _built_text("tt")
    rel = specmod.tol(CHECK_TOL[what[0]])
    lib_v = _lib_value(text, what)
    bench = copy.deepcopy(_bench("tt"))
    if what[0] == "time":
        assert rel * abs(lib_v) > RESIM_ABS, "the value must be large enough for the relative limit"
    name = _set_bench(bench, what, lib_v / (1 + sign * rel * past))   # |lib - bench| = rel x past x |bench|
    probs = _checks("tt", text, bench)
    mine = [p for p in probs if p.startswith(name)]
    assert bool(mine) == fails, probs
    others = [p for p in probs if not p.startswith(name) and not p.startswith("A.capacitance")]
    assert others == [], others
