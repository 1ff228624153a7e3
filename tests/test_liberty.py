"""The Liberty gate (step "liberty", carecomp/char).

Limits come from docs/spec.yaml (tolerances.liberty_regen_rel / liberty_regen_abs_ns,
resim_rel / resim_abs_ns, liberty_check_*). The judging functions are fed the built
characterisation (BUILD/liberty/<libname>.lib and the check bench's results
BUILD/liberty/bench_<corner>.json, made by `make flow`), with one figure moved just inside or
just past a limit; no test here re-runs the characterisation. The check bench itself
(carecomp.char.check) is run here only on the stand-in cell tests/cases/standin_aoi21 (its worst
case over side states) and fed written waveforms (its measurement). Garbled inputs (a missing,
truncated or unreadable Liberty file or waveform, a missing table, a failed .meas, no ngspice,
PDK=nokit) must fail with a message naming the cause.
"""
from __future__ import annotations

import json
import re

import pytest

from carecomp import CELLS_DIR, spec as specmod
from carecomp.cells import all_cells, load
from carecomp.char import bench as B
from carecomp.char import libfile as LF
from carecomp.char import liberty as L
from carecomp.char import check as IB
from carecomp.char.check import deck as D, judge as J, measure as M, plan as P, wave as W
from carecomp.flow import Context
from carecomp.tech import ToolError
from conftest import bench_of_lib, BUILD, ROOT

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
        pytest.fail(f"no check-bench results {p}: run `make flow` first")
    return json.loads(p.read_text())


def _flat(text: str) -> dict:
    return LF.flatten(LF.parse(text))


def _key(flat: dict, cell: str, table: str, i: int, j: int) -> str:
    ks = [k for k in flat if k.startswith(f"lib/cell[{cell}]/") and f"/{table}/values[{i}][{j}]" in k]
    assert len(ks) == 1, ks
    return ks[0]


def _bench_ij():
    conv = B.lib_conventions()
    s, c = P.points()[0]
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

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_equals_regenerated(corner):
    """The committed Liberty (lib/) against the one regenerated in the build folder: every cell
    within the regeneration tolerances (the gate's (a) on the real files)."""
    committed = L.lib_path(ROOT / "lib", _corner(corner)).read_text()
    for cell in [x.name for x in all_cells()]:
        assert _regen(corner, committed, cell) == [], cell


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


LOGIC = [x.folder for x in all_cells() if x.kind == "logic"]
BP = P.point_name(P.points()[0])
FAR = P.point_name(P.points()[1])


def _arc(cell: str) -> str:
    """The first arc of a cell, 'A->Y'."""
    rel, out, _ = P.arcs(load(cell, CELLS_DIR))[0]
    return f"{rel}->{out}"


def _bench_of_lib(text: str, folder: str) -> dict:
    """A bench result holding exactly the Liberty's figures (the judge's own baseline): one
    figure of it is then moved past or inside its limit."""
    c = load(folder, CELLS_DIR)
    return {c.name: bench_of_lib(text, c)}


def _caught(corner: str, cell: str, bad: str, name: str) -> None:
    """The built Liberty passes the real check bench on `name`; the damaged text fails on it."""
    text = _built_text(corner)
    assert not [p for p in _checks(corner, text, cell=cell) if p.startswith(name)], \
        f"the built Liberty already fails {name}: nothing to show the check catches"
    assert any(p.startswith(name) for p in _checks(corner, bad, cell=cell)), name


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("folder", LOGIC)
def test_built_lib_passes_the_bench(corner, folder):
    """The regenerated Liberty against the check bench: every arc at both points, every entry."""
    cell = load(folder, CELLS_DIR).name
    figs = {}
    probs = L.bench_checks(load(folder, CELLS_DIR), LF.parse(_built_text(corner)), _bench(corner)[cell], figs)
    assert probs == []
    arcs = P.arcs(load(folder, CELLS_DIR))
    assert figs["arcs_checked"] == len(arcs)
    for rel, out, _ in arcs:
        for pn in (BP, FAR):
            for k in J.TIME + J.POWER + ("timing_sense",):
                assert f"{rel}->{out}.{k}@{pn}" in figs and f"{rel}->{out}.{k}@{pn}_bench" in figs
    assert "cell_leakage_power_bench" in figs and any(k.endswith(".capacitance_bench") for k in figs)


@pytest.mark.parametrize("table", LF.TIME_TABLES)
@pytest.mark.parametrize("pn", ["bench", "far"])
@pytest.mark.parametrize("past,fails", [(1.0 + 1e-3, True), (1.0 - 1e-3, False)])
def test_resim_relative_limit(table, pn, past, fails):
    """The bench's value moved just past / inside 5 % of the table (values above 40 ps), at
    both points."""
    text = _built_text("tt")
    bench = _bench_of_lib(text, "inv_2")
    pt = bench[INV]["arcs"][_arc("inv_2")][BP if pn == "bench" else FAR]
    assert RESIM_REL * pt[table] > RESIM_ABS
    pt[table] = pt[table] / (1 + RESIM_REL * past)          # |table - bench| = 5 % x past of bench
    assert bool(_checks("tt", text, bench)) == fails


@pytest.mark.parametrize("past,fails", [(1.0 + 1e-2, True), (1.0 - 1e-2, False)])
def test_resim_absolute_limit_on_a_small_value(past, fails):
    probs = []
    L.check_value("cell_fall@x", 0.02 + RESIM_ABS * past, 0.02, RESIM_REL, RESIM_ABS, probs, {},
                  need_factor2=False)
    assert bool(probs) == fails


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("folder", LOGIC)
@pytest.mark.parametrize("table", LF.TIME_TABLES)
def test_halved_time_figure_fails(corner, folder, table):
    cell = load(folder, CELLS_DIR).name
    bad = _edit_value(_built_text(corner), cell, table, lambda v: v / 2)
    _caught(corner, cell, bad, f"{_arc(folder)}.{table}@{BP}")
    assert _regen(corner, bad, cell)


@pytest.mark.parametrize("folder", LOGIC)
def test_far_point_doubled_fails(folder):
    """cell_rise at the far point (largest slew, largest load) doubled."""
    cell = load(folder, CELLS_DIR).name
    slews, loads = P.indices()
    i, j = slews.index(max(slews)), loads.index(max(loads))
    bad = _edit_value(_built_text("tt"), cell, "cell_rise", lambda v: v * 2, i, j)
    _caught("tt", cell, bad, f"{_arc(folder)}.cell_rise@{FAR}")


@pytest.mark.parametrize("folder", LOGIC)
def test_rise_and_fall_swapped_fails(folder):
    cell = load(folder, CELLS_DIR).name
    bad = _swap_in(_built_text("tt"), cell, "cell_rise", "cell_fall")
    _caught("tt", cell, bad, f"{_arc(folder)}.cell_rise@")
    _caught("tt", cell, bad, f"{_arc(folder)}.cell_fall@")
    assert _regen("tt", bad, cell)


@pytest.mark.parametrize("folder,have,other", [("inv_2", "negative_unate", "positive_unate"),
                                               ("buf_4", "positive_unate", "negative_unate")])
def test_timing_sense_flipped_fails(folder, have, other):
    cell = load(folder, CELLS_DIR).name
    text = _built_text("tt")
    start = text.index(f'cell ("{cell}")')
    bad = text[:start] + text[start:].replace(f"timing_sense : {have}", f"timing_sense : {other}", 1)
    assert bad != text
    _caught("tt", cell, bad, f"{_arc(folder)}.timing_sense@{BP}")


@pytest.mark.parametrize("folder", LOGIC)
@pytest.mark.parametrize("what", ["rise_power", "fall_power"])
def test_internal_power_factor_of_two_fails(folder, what):
    cell = load(folder, CELLS_DIR).name
    bad = _edit_value(_built_text("tt"), cell, what, lambda v: v * 2)
    _caught("tt", cell, bad, f"{_arc(folder)}.{what}@{BP}")


@pytest.mark.parametrize("folder", LOGIC)
@pytest.mark.parametrize("attr", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_input_capacitance_factor_of_two_fails(folder, attr):
    cell = load(folder, CELLS_DIR).name
    text = _built_text("tt")
    start = text.index(f'cell ("{cell}")')
    bad = text[:start] + re.sub(rf"(\n\s*{attr} : )([0-9.eE+-]+);",
                                lambda m: f"{m.group(1)}{float(m.group(2)) * 2!r};", text[start:], count=1)
    assert bad != text
    first = sorted(load(folder, CELLS_DIR).inputs)[0]      # the writer's first input pin group
    _caught("tt", cell, bad, f"{first}.{attr}")


@pytest.mark.parametrize("folder", LOGIC)
@pytest.mark.parametrize("when_index", [0, 1])
def test_leakage_factor_of_two_fails(folder, when_index):
    cell = load(folder, CELLS_DIR).name
    text = _built_text("tt")
    start = text.index(f'cell ("{cell}")')
    count = [0]
    whens = re.findall(r'when : "([^"]+)";', text[start:])[:2]

    def dbl(m):
        count[0] += 1
        return f"{m.group(1)}{float(m.group(2)) * 2!r};" if count[0] == when_index + 1 else m.group(0)
    bad = text[:start] + re.sub(r"(\n\s*value : )([0-9.eE+-]+);", dbl, text[start:], count=2)
    _caught("tt", cell, bad, f"leakage[{whens[when_index]}]")


@pytest.mark.parametrize("folder", LOGIC)
@pytest.mark.parametrize("pick", [min, max])
def test_cell_leakage_min_or_max_for_mean_fails(folder, pick):
    """cell_leakage_power written as the least or the greatest state instead of the mean."""
    cell = load(folder, CELLS_DIR).name
    text = _built_text("tt")
    lc = LF.cells_of(LF.parse(text))[cell]
    states = [float(g.attr("value")) for g in lc.sub("leakage_power")]
    assert max(states) > min(states) * 1.2, "the states must differ for this test"
    start = text.index(f'cell ("{cell}")')
    bad = text[:start] + re.sub(r"cell_leakage_power : [0-9.eE+-]+;", f"cell_leakage_power : {pick(states)!r};",
                                text[start:], count=1)
    _caught("tt", cell, bad, "cell_leakage_power")


def test_bench_measured_sense_is_checked():
    text = _built_text("tt")
    bench = _bench_of_lib(text, "inv_2")
    assert _checks("tt", text, bench) == []
    bench[INV]["arcs"][_arc("inv_2")][FAR]["sense"] = "positive_unate"
    assert [p.split(":")[0] for p in _checks("tt", text, bench)] == [f"{_arc('inv_2')}.timing_sense@{FAR}"]


def test_bench_missing_arc_point_or_state_fails():
    """A bench result without an arc, a point, a pin's capacitance or a leakage state fails."""
    text = _built_text("tt")
    for drop in ("arc", "point", "cap", "leak", "cell_leak"):
        bench = _bench_of_lib(text, "inv_2")
        b = bench[INV]
        if drop == "arc":
            b["arcs"].clear()
        elif drop == "point":
            b["arcs"][_arc("inv_2")].pop(FAR)
        elif drop == "cap":
            b["cap"].clear()
        elif drop == "leak":
            b["leakage"].pop("A")
        else:
            b.pop("cell_leakage")
        assert any("check bench" in p or "missing" in p for p in _checks("tt", text, bench)), drop


def test_liberty_arc_not_in_the_function_fails():
    """A timing group whose related pin is not an input the function names (A renamed B)."""
    text = _built_text("tt")
    start = text.index(f'cell ("{INV}")')
    bad = text[:start] + text[start:].replace('related_pin : "A";', 'related_pin : "B";')
    assert any("Liberty timing arcs" in p for p in _checks("tt", bad, _bench_of_lib(text, "inv_2")))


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
    assert P.worst(vals) == 0.3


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


# ------------------------------------------------------------------------------------ more entries
# Each Liberty entry type against the check bench: swapped rise/fall, min or max taken for the
# mean, states swapped, and the merge over side-input states in both orders.

def _swap_in(text: str, cell: str, a: str, b: str) -> str:
    """The cell's first `a (` and first `b (` group names exchanged (e.g. rise_transition/fall_transition)."""
    start = text.index(f'cell ("{cell}")')
    tail = text[start:].replace(f'{a} ("', 'XXSWAPXX ("', 1).replace(f'{b} ("', f'{a} ("', 1) \
                       .replace('XXSWAPXX ("', f'{b} ("', 1)
    assert tail != text[start:]
    return text[:start] + tail


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("folder", LOGIC)
@pytest.mark.parametrize("pair", [("rise_transition", "fall_transition"), ("rise_power", "fall_power")])
def test_rise_and_fall_tables_swapped_fails(corner, folder, pair):
    cell = load(folder, CELLS_DIR).name
    bad = _swap_in(_built_text(corner), cell, *pair)
    for k in pair:
        _caught(corner, cell, bad, f"{_arc(folder)}.{k}@{BP}")


@pytest.mark.parametrize("folder", LOGIC)
def test_leakage_states_swapped_fails(folder):
    """The values of two input states' leakage_power groups exchanged ('when' kept) are caught: the
    first state and the first after it whose value differs by more than the tolerance (mux2tg_1's
    first two states leak alike)."""
    name = load(folder, CELLS_DIR).name
    text = _built_text("tt")
    start = text.index(f'cell ("{name}")')
    end = text.find('\n  cell ("', start + 1)
    groups = re.findall(r'when : "([^"]+)";\s*value : ([0-9.eE+-]+);', text[start:end if end > 0 else None])
    rel = specmod.tol("liberty_check_leakage_rel")
    (w0, v0), = groups[:1]
    other = [(w, v) for w, v in groups[1:] if abs(float(v) - float(v0)) > 2 * rel * max(abs(float(v)), abs(float(v0)))]
    assert other, groups
    w1, v1 = other[0]
    swap = {w0: v1, w1: v0}
    bad = text[:start] + re.sub(r'(when : "([^"]+)";\s*value : )([0-9.eE+-]+);',
                                lambda m: f"{m.group(1)}{swap.get(m.group(2), m.group(3))};",
                                text[start:end if end > 0 else None]) + (text[end:] if end > 0 else "")
    for w in (w0, w1):
        _caught("tt", name, bad, f"leakage[{w}]")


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


def test_check_bench_deck_input_ramp_matches_the_specification():
    """The check bench's PWL input at each point rises over the ramp whose 20-80 % time is the
    point's slew (0.2 ns for the 0.12 ns bench slew; the specification's pair input_ramp_ns /
    input_slew_ns), and the output under test carries the point's load."""
    cell = load("inv_2", CELLS_DIR)
    for job in IB.jobs(BUILD, cell, IB.corners(), BUILD / "unused"):
        if job.tag[0] != "rc":
            continue
        blocks = job.deck.split("* run ")[1:]
        edges = [b for b in blocks if " edge " in b.splitlines()[0]]
        assert len(edges) == len(P.points())
        for b, (slew, load_pf) in zip(edges, P.points()):
            m = re.search(r"alter @vd_a\[pwl\] = \[ (\S+)n (\S+) (\S+)n (\S+) (\S+)n (\S+) ", b)
            t0, v0, t1, v1, t2, v2 = map(float, m.groups())
            assert t2 - t1 == pytest.approx(_ramp_from_spec(slew), rel=1e-6), (slew, t1, t2)
            assert (v1, v2) == (0.0, pytest.approx(job.corner.vdd))
            assert re.search(rf"^alter cl_y = {load_pf!r}p$", b, re.M), b
    assert P.points()[0] == (float(specmod.spec()["bench"]["input_slew_ns"]),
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


@pytest.mark.parametrize("vals", [[0.2, 0.5, 0.3], [0.5, 0.3, 0.2], [0.3, 0.2, 0.5]])
def test_bench_worst_over_states_in_every_order(vals):
    """The check bench's merge over side states: the greatest, wherever it stands."""
    assert P.worst(vals) == 0.5
    with pytest.raises(ToolError):
        P.worst([])


@pytest.mark.parametrize("senses,want", [(["negative"], "negative_unate"), (["positive", "positive"], "positive_unate"),
                                         (["positive", "negative"], "non_unate"), (["negative", "positive"], "non_unate")])
def test_bench_sense_from_measured_directions(senses, want):
    assert P.merged_sense(senses) == want


def test_bench_arcs_and_states_from_the_function(tmp_path):
    """inv_2: one arc, no side input; the stand-in AOI21: B1 -> Y under A1 A2 = 00, 01, 10;
    an XOR (made here): A -> Y under B = 0 and B = 1."""
    assert [(r, o, s) for r, o, s in P.arcs(load("inv_2", CELLS_DIR))] == [("A", "Y", [{}])]
    aoi = load("standin_aoi21", CASES)
    arcs = {(r, o): s for r, o, s in P.arcs(aoi)}
    assert arcs[("B1", "Y")] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert arcs[("A1", "Y")] == [{"A2": 1, "B1": 0}]
    d = tmp_path / "xor"
    d.mkdir()
    (d / "cell.yaml").write_text((CASES / "standin_aoi21" / "cell.yaml").read_text()
                                 .replace('"!((A1&A2)|B1)"', '"A1^A2"').replace("{name: B1", "{name: B9"))
    xor = load("xor", tmp_path)
    assert {(r, o): s for r, o, s in P.arcs(xor)}[("A1", "Y")] == [{"A2": 0, "B9": 0}, {"A2": 0, "B9": 1},
                                                                  {"A2": 1, "B9": 0}, {"A2": 1, "B9": 1}]


CHECKED = [("time", k) for k in LF.TIME_TABLES] + [("power", k) for k in LF.POWER_TABLES] + \
          [("cap", "rise"), ("cap", "fall"), ("leak", "A"), ("leak", "!A"), ("cell_leak", "")]
CHECK_TOL = {"time": "resim_rel", "power": "liberty_check_energy_rel", "cap": "liberty_check_cap_rel",
             "leak": "liberty_check_leakage_rel", "cell_leak": "liberty_check_leakage_rel"}


def _lib_value(text: str, what: tuple, pn: str) -> float:
    lc = LF.cells_of(LF.parse(text))[INV]
    kind, key = what
    if kind in ("time", "power"):
        grp = LF.timing_of(LF.pin_of(lc, "Y"), "A") if kind == "time" else LF.power_of(LF.pin_of(lc, "Y"), "A")
        return LF.table(grp, key).at(*P.points()[[BP, FAR].index(pn)])
    if kind == "cap":
        return float(LF.pin_of(lc, "A").attr(f"{key}_capacitance"))
    if kind == "cell_leak":
        return float(lc.attr("cell_leakage_power"))
    return {g.attr("when"): float(g.attr("value")) for g in lc.sub("leakage_power")}[key]


def _set_bench(bench: dict, what: tuple, value: float, pn: str) -> str:
    """Move one figure of inv_2's bench result; returns the name its problem starts with."""
    kind, key = what
    b = bench[INV]
    if kind in ("time", "power"):
        b["arcs"][_arc("inv_2")][pn][key] = value
        return f"{_arc('inv_2')}.{key}@{pn}"
    if kind == "cap":
        b["cap"]["A"][key] = value
        return f"A.{key}_capacitance"
    if kind == "cell_leak":
        b["cell_leakage"] = value
        return "cell_leakage_power"
    b["leakage"][key] = value
    return f"leakage[{key}]"


@pytest.mark.parametrize("what", CHECKED, ids=lambda w: f"{w[0]}-{w[1]}")
@pytest.mark.parametrize("pn", [BP, FAR])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("past,fails", [(1.0 + 1e-3, True), (1.0 - 1e-3, False)])
def test_each_bench_check_just_past_and_inside_its_limit_on_each_side(what, pn, sign, past, fails):
    """Each entry checked against the bench, with the bench's value put just past / just inside
    its relative tolerance above and below the Liberty value (at both points for the tables):
    only that entry's check reports a problem, and only past the limit."""
    if what[0] not in ("time", "power") and pn == FAR:
        pn = BP                                   # capacitance and leakage have no point
    text = _built_text("tt")
    rel = specmod.tol(CHECK_TOL[what[0]])
    lib_v = _lib_value(text, what, pn)
    bench = _bench_of_lib(text, "inv_2")
    if what[0] == "time":
        assert rel * abs(lib_v) > RESIM_ABS, "the value must be large enough for the relative limit"
    name = _set_bench(bench, what, lib_v / (1 + sign * rel * past), pn)   # |lib - bench| = rel x past x |bench|
    probs = _checks("tt", text, bench)
    mine = [p for p in probs if p.startswith(name)]
    assert bool(mine) == fails, probs
    others = [p for p in probs if not p.startswith(name) and not p.startswith("A.capacitance")]
    assert others == [], others


# ------------------------------------------------------------------------------------ bench measurement

def _raw_text(names: list, rows: list, plot: str = "Transient Analysis") -> str:
    """An ascii raw file as ngspice's `write` makes it."""
    out = ["Title: test", "Date: -", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
           f"No. Points: {len(rows)}", "Variables:"]
    out += [f"\t{k}\t{n}\t{'time' if n == 'time' else 'voltage'}" for k, n in enumerate(names)]
    out.append("Values:")
    for k, r in enumerate(rows):
        out.append(f" {k}\t{r[0]:.15e}")
        out += [f"\t{x:.15e}" for x in r[1:]]
        out.append("")
    return "\n".join(out) + "\n"


def _edge_raw(tmp_path, slew: float, load_pf: float, d_fall: float, d_rise: float, tr: float) -> tuple:
    """A written waveform of an inverting arc with known figures: the input ramps as the bench
    drives it; the output falls / rises linearly over tr / 0.6 ns, its mid crossing d_fall /
    d_rise ns after the input's; after the output's rise, VPWR gives a triangle of 1 mA peak and
    0.2 ns base, the load meter one of 0.5 mA peak, while the output is at 1.8 V."""
    tm = P.times(slew, load_pf)
    vdd, r = 1.8, tm["ramp"]
    t1m, t2m = tm["t1"] + r / 2, tm["t2"] + r / 2
    ro = tr / 0.6
    ts = sorted({round(x, 9) for x in [0.0, tm["t1"], tm["t1"] + r, tm["t2"], tm["t2"] + r, tm["tstop"],
                 t1m + d_fall - ro / 2, t1m + d_fall + ro / 2, t2m + d_rise - ro / 2, t2m + d_rise + ro / 2,
                 tm["t2"] + 1.0, tm["t2"] + 1.1, tm["t2"] + 1.2] + [k * 0.01 for k in range(int(tm["tstop"] * 100))]})

    def lin(t, pts):
        for (a, va), (b, vb) in zip(pts, pts[1:]):
            if a <= t <= b:
                return va + (vb - va) * (t - a) / (b - a) if b > a else vb
        return pts[-1][1]
    vin = [(0, 0), (tm["t1"], 0), (tm["t1"] + r, vdd), (tm["t2"], vdd), (tm["t2"] + r, 0), (tm["tstop"], 0)]
    vout = [(0, vdd), (t1m + d_fall - ro / 2, vdd), (t1m + d_fall + ro / 2, 0), (t2m + d_rise - ro / 2, 0),
            (t2m + d_rise + ro / 2, vdd), (tm["tstop"], vdd)]
    isup = [(0, 0), (tm["t2"] + 1.0, 0), (tm["t2"] + 1.1, -1e-3), (tm["t2"] + 1.2, 0), (tm["tstop"], 0)]
    imet = [(0, 0), (tm["t2"] + 1.0, 0), (tm["t2"] + 1.1, 5e-4), (tm["t2"] + 1.2, 0), (tm["tstop"], 0)]
    names = ["time", "v(dut_a)", "i(vd_a)", "i(vsup)", "v(dut_y)", "i(vm_y)"]
    rows = []
    for t in ts:
        x = t * 1e-9
        rows.append([x, lin(t, vin), 0.0, lin(t, isup), lin(t, vout), lin(t, imet)])
    p = tmp_path / "w0.raw"
    p.write_text(_raw_text(names, rows))
    return p


def test_bench_measures_a_written_waveform(tmp_path):
    """Delay, transition, direction and energies read from a waveform with known figures."""
    cor = [c for c in IB.corners() if c.name == "tt"][0]
    run = D.Run("edge", {}, "A", "Y", P.points()[0])
    raw = W.read_raw(_edge_raw(tmp_path, *P.points()[0], d_fall=0.15, d_rise=0.22, tr=0.25))
    f = M.edge_figures(cor, run, raw, "test")
    assert f["sense"] == "negative"
    assert f["cell_fall"] == pytest.approx(0.15, abs=1e-6) and f["cell_rise"] == pytest.approx(0.22, abs=1e-6)
    assert f["fall_transition"] == pytest.approx(0.25, abs=1e-6)
    assert f["rise_transition"] == pytest.approx(0.25, abs=1e-6)
    e_load = 1.8 * 5e-4 * 0.1e-9 * 1e12            # v(out) is vdd while the meter conducts
    assert f["load_energy"] == pytest.approx(e_load, rel=1e-6)
    assert f["rise_power"] == pytest.approx(1.8 * 1e-3 * 0.1e-9 * 1e12 - e_load, rel=1e-6)
    assert f["fall_power"] == pytest.approx(-e_load, rel=1e-6)


def test_bench_unsettled_or_unswitched_output_fails(tmp_path):
    cor = [c for c in IB.corners() if c.name == "tt"][0]
    run = D.Run("edge", {}, "A", "Y", P.points()[0])
    hold = P.times(*P.points()[0])["hold"]
    raw = W.read_raw(_edge_raw(tmp_path, *P.points()[0], d_fall=hold * 0.95, d_rise=0.2, tr=0.2))
    with pytest.raises(ToolError, match="not settled"):
        M.edge_figures(cor, run, raw, "test")
    raw = W.read_raw(_edge_raw(tmp_path, *P.points()[0], d_fall=0.15, d_rise=0.2, tr=0.2))
    raw["vectors"]["v(dut_y)"] = [1.8] * len(raw["vectors"]["time"])
    with pytest.raises(ToolError, match="did not switch"):
        M.edge_figures(cor, run, raw, "test")


def test_wave_integral_and_crossings():
    t, v = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0]
    assert W.integral(t, v, 0.0, 3.0) == pytest.approx(4.0)
    assert W.integral(t, v, 0.5, 2.5) == pytest.approx(0.75 + 2.0 + 0.75)
    assert W.crossings(t, v, 1.0, True) == [0.5] and W.crossings(t, v, 1.0, False) == [2.5]
    with pytest.raises(ToolError, match="outside"):
        W.integral(t, v, -1.0, 1.0)


@pytest.mark.parametrize("damage", ["missing", "cut", "nan", "count", "vector", "flags"])
def test_garbled_waveform_fails(tmp_path, damage):
    p = tmp_path / "w.raw"
    text = _raw_text(["time", "v(a)"], [[0.0, 0.0], [1e-9, 1.8], [2e-9, 1.8]])
    if damage == "cut":
        text = text[: len(text) * 2 // 3]
    elif damage == "nan":
        text = text.replace("1.800000000000000e+00", "nan", 1)
    elif damage == "count":
        text = text.replace("No. Points: 3", "No. Points: 4")
    elif damage == "flags":
        text = text.replace("Flags: real", "Flags: complex")
    if damage != "missing":
        p.write_text(text)
    with pytest.raises(ToolError):
        raw = W.read_raw(p)
        W.vector(raw, "v(b)" if damage == "vector" else "v(a)")


def test_bench_binding_port_not_a_pin_fails(tmp_path):
    cell = load("inv_2", CELLS_DIR)
    net = tmp_path / "n.spice"
    net.write_text(f".subckt {cell.name} A VGND VNB VPB VPWR Y Z\n.ends\n")
    with pytest.raises(ToolError, match="not pins"):
        D.binding(cell, net)
    net.write_text(f".subckt {cell.name} A VGND VPWR\n.ends\n")
    with pytest.raises(ToolError, match="missing"):
        D.binding(cell, net)
    net.write_text(f".subckt {cell.name} Y VPWR VPB VNB VGND A\n.ends\n")
    assert D.binding(cell, net) == f"xdut dut_y rail_vdd rail_vdd 0 0 dut_a {cell.name}"


def test_bench_netlists_per_figure(tmp_path):
    """Capacitance from the C-only extraction, every other figure from the R+C one; a missing
    netlist fails (no fallback)."""
    cell = load("inv_2", CELLS_DIR)
    rc, pex = D.netlists(BUILD, cell)
    assert rc.name.endswith(".rc.spice") and pex.name.endswith(".pex.spice")
    jobs = IB.jobs(BUILD, cell, IB.corners(), tmp_path)
    for j in jobs:
        assert (j.netlist == pex) == (j.tag[0] == "pex")
        kinds = {r.kind for r in j.runs}
        assert kinds == ({"cap"} if j.tag[0] == "pex" else {"edge", "leak"})
    with pytest.raises(ToolError, match="extracted netlist missing"):
        D.netlists(tmp_path, cell)


# ------------------------------------------------------------------------------------ stand-in cell
# tests/cases/standin_aoi21: its arc B1 -> Y rises slowest under A1 A2 = 10 (the narrow A2 pfet
# alone) and fastest under 00. The bench's worst case must be that state's, whatever the order of
# the states; a Liberty table holding the best state must fail, one holding the worst must pass.

STANDIN = "standin_aoi21"


def _standin(tmp_path_factory, order: str):
    """The stand-in cell with its inputs in the given order (A1 A2 B1 or A2 A1 B1), and its B1
    arc run through the check bench at tt: (cell, {point: merged}, {point: {state: figures}})."""
    d = tmp_path_factory.mktemp(f"standin_{order}")
    src = CASES / STANDIN
    (d / STANDIN).mkdir()
    text = (src / "cell.yaml").read_text()
    if order == "A2A1":
        a1, a2 = "  - {name: A1,   direction: input,  use: signal}", "  - {name: A2,   direction: input,  use: signal}"
        assert a1 in text and a2 in text
        text = text.replace(a1, "@@").replace(a2, a1).replace("@@", a2)
    (d / STANDIN / "cell.yaml").write_text(text)
    cell = load(STANDIN, d)
    assert cell.inputs[:2] == (["A1", "A2"] if order == "A1A2" else ["A2", "A1"])
    net = src / f"{cell.name}.spice"
    cor = [c for c in IB.corners() if c.name == "tt"]
    jobs = [j for j in IB.jobs(None, cell, cor, d / "run", nets=(net, net)) if j.tag == ("rc", "tt", "B1")]
    assert len(jobs) == 1
    IB.run_job(jobs[0])
    assert not jobs[0].error, jobs[0].error
    per = {}
    for k, r in enumerate(jobs[0].runs):
        if r.kind == "edge":
            per.setdefault(P.point_name(r.point), {})[P.state_key(r.state)] = jobs[0].result[k]
    merged = {pn: M.merge_states(st, p) for (pn, st), p in zip(per.items(), P.points())}
    return cell, merged, per


@pytest.fixture(scope="module", params=["A1A2", "A2A1"])
def standin(request, tmp_path_factory):
    return _standin(tmp_path_factory, request.param)


def _standin_lib(cell, per: dict, pick) -> LF.Group:
    """A Liberty cell with the arc B1 -> Y whose tables hold, at the bench and far points, the
    figure of the state `pick` chooses (min: the best state, max: the worst)."""
    slews, loads = P.indices()
    w = LF.Writer()
    w.open('library ("standin")')
    w.open(f'cell ("{cell.name}")')
    w.open('pin ("Y")')
    w.attr("direction", "output")
    for grp, keys in (("timing", J.TIME), ("internal_power", J.POWER)):
        w.open(f"{grp} ()")
        w.attr("related_pin", LF.q("B1"))
        if grp == "timing":
            w.attr("timing_sense", "negative_unate")
        for k in keys:
            vals = [[1.0] * len(loads) for _ in slews]
            for p in P.points():
                vals[slews.index(p[0])][loads.index(p[1])] = pick(v[k] for v in per[P.point_name(p)].values())
            w.table(k, "t", LF.Table(slews, loads, vals))
        w.close()
    w.close()
    w.close()
    w.close()
    return LF.cells_of(LF.parse(w.text()))[cell.name]


def test_standin_states_differ(standin):
    """The test is meaningful: at both points the worst state's cell_rise lies past the
    tolerance from the best state's, and the worst is the state A1 A2 = 10."""
    cell, merged, per = standin
    for pn, st in per.items():
        rises = {s: v["cell_rise"] for s, v in st.items()}
        assert set(rises) == {"A10A20", "A10A21", "A11A20"}
        assert max(rises, key=rises.get) == "A11A20" and min(rises, key=rises.get) == "A10A20"
        assert max(rises.values()) > (1 + 2 * RESIM_REL) * min(rises.values()), rises
        assert merged[pn]["cell_rise"] == rises["A11A20"]
        assert merged[pn]["sense"] == "negative_unate"


def test_standin_worst_table_passes_best_table_fails(standin):
    cell, merged, per = standin
    probs = []
    J._arc_checks(_standin_lib(cell, per, max), "B1", "Y", merged, probs, {})
    assert probs == []
    probs = []
    J._arc_checks(_standin_lib(cell, per, min), "B1", "Y", merged, probs, {})
    for pn in (BP, FAR):
        assert any(p.startswith(f"B1->Y.cell_rise@{pn}") for p in probs), probs
        assert any(p.startswith(f"B1->Y.rise_transition@{pn}") for p in probs), probs


def test_bench_ngspice_error_fails(tmp_path):
    """A deck ngspice cannot run (an include that is not there) leaves the job with an error,
    and collect turns it into a failure naming it."""
    cell = load("inv_2", CELLS_DIR)
    cor = [c for c in IB.corners() if c.name == "tt"][0]
    job = D.Job(cell, cor, tmp_path / "none.spice", tmp_path / "run", [D.Run("leak", {"A": 0})], ("rc", "tt", "A"),
                deck=f"* test\n.include {tmp_path / 'none.spice'}\n.end\n")
    IB.run_job(job)
    assert "ngspice" in job.error
    with pytest.raises(ToolError, match="ngspice"):
        IB.collect(cell, cor, [job])
