"""The post-extraction simulation gate (step "sim", carecomp/sim/postext.py).

Limits come from docs/spec.yaml (tolerances.output_margin_frac, tolerances.dc_current_max_a);
the judging functions are fed synthetic values just inside and just past each limit; the step
is run on the built inv_2 netlist, unchanged (must pass) and with its output tied to its input
(must fail); garbled inputs (no netlist, no .subckt, a failed or missing measure, no ngspice,
PDK=nokit) must fail with a message naming the cause.
"""
from __future__ import annotations

import os
import shutil
import stat
from pathlib import Path

import pytest

from carecomp import CELLS_DIR, spec as specmod
from carecomp.cells import Cell, Pin, all_cells, load
from carecomp.flow import Context, verdict_path
from carecomp.sim import ngspice, postext
from carecomp.sim.postext import judge_corners, judge_dc, judge_levels
from carecomp.tech import ToolError
from carecomp.verdict import Verdict
from conftest import BUILD as BUILD_DIR   # the flow output under test (CARECOMP_BUILD, else ROOT/build)

MARGIN = specmod.tol("output_margin_frac")
DC_MAX = specmod.tol("dc_current_max_a")
VDD = float(specmod.corners()["tt"]["vdd"])
CORNERS = list(specmod.corners())
MV = 0.001
LOW_EDGE = MARGIN * VDD            # a low output fails above this
HIGH_EDGE = VDD - MARGIN * VDD     # a high output fails below this


def _inv() -> Cell:
    return load("inv_2", CELLS_DIR)


def _main(vs: list) -> Verdict:
    """The tt/ss verdict of a one-cell run; a logic cell's second verdict is its function-only
    corners' (subject '<cell>.function_corners'), and it fails whenever the first cannot run."""
    assert vs and not vs[0].subject.endswith(".function_corners")
    if len(vs) == 2:
        assert vs[1].subject == vs[0].subject + ".function_corners"
        if not vs[0].passed and not vs[0].figures:
            assert not vs[1].passed
    else:
        assert len(vs) == 1, [v.subject for v in vs]
    return vs[0]


def _ctx(tmp_path: Path, cells: list, jobs: int = 2) -> Context:
    return Context(build=tmp_path / "build", cells=cells, jobs=jobs, cells_dir=CELLS_DIR)


def _place_netlist(ctx: Context, cell: Cell, text: str, kind: str = "pex") -> Path:
    p = ctx.build / "cells" / cell.folder / "ext" / f"{cell.name}.{kind}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


# A small hand-written inverter netlist in Magic's port order (for the runs that never reach
# a model load: fake ngspice, missing ngspice, nokit).
SMALL_INV = """* test input written by tests/test_sim.py
.subckt carecomp_sc__inv_2 VPB VNB VPWR VGND Y A
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y VGND 0.1f
.ends
"""


# ----------------------------------------------------------------------------- built cells

def test_built_cells_pass():
    """Every cell's sim verdict from the flow (make flow) passes, with figures at both corners."""
    for cell in all_cells(CELLS_DIR):
        f = verdict_path(BUILD_DIR, "sim", cell.name)
        assert f.is_file(), f"no sim verdict for {cell.name}: {f}"
        v = Verdict.read(f)
        assert v.passed, v.line()
        for c in CORNERS:
            key = {"logic": f"{c}_worst_margin_v", "tie": f"{c}_HI_v"}.get(cell.kind, f"{c}_current_a")
            assert key in v.figures, (cell.name, key, v.figures)
        if cell.kind in ("logic", "tie"):           # the tie's DC test: tests/test_tie_fill.py
            assert v.figures["verilog"] == "match"
            assert v.figures["worst_margin_v"] >= 0
        else:
            assert abs(v.figures["worst_current_a"]) < DC_MAX


def _built_inv_netlist() -> tuple:
    cell = _inv()
    path, kind = postext.netlist_for(BUILD_DIR, cell)
    return cell, path, kind


def test_end_to_end_real_netlist_unchanged_passes(tmp_path):
    """The control for the next test: a copy of the built inv_2 netlist passes at both corners."""
    cell, path, kind = _built_inv_netlist()
    ctx = _ctx(tmp_path, [cell])
    _place_netlist(ctx, cell, path.read_text(), kind)
    v = _main(postext.run(ctx))
    assert v.passed, v.line()
    assert v.figures["netlist"] == kind and v.figures["windows"] == 3
    for c in CORNERS:
        assert v.figures[f"{c}_worst_margin_v"] >= 0


def test_end_to_end_real_netlist_output_tied_to_input(tmp_path):
    """A copy of the built inv_2 netlist with Y tied to A (1 ohm) fails at both corners."""
    cell, path, kind = _built_inv_netlist()
    name, _ = ngspice.subckt_ports(path, cell.name)
    lines = path.read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt") and name in l.split())
    end = next(i for i in range(start, len(lines)) if lines[i].strip().lower().startswith(".ends"))
    lines.insert(end, "Rcc_tie Y A 1")         # the output now follows the input
    ctx = _ctx(tmp_path, [cell])
    _place_netlist(ctx, cell, "\n".join(lines) + "\n", kind)
    v = _main(postext.run(ctx))
    assert not v.passed, v.line()
    for c in CORNERS:
        assert v.figures[f"{c}_worst_margin_v"] < 0
        assert any(r.startswith(f"{c}:") and "outside the margin" in r for r in v.reasons), v.reasons


# ----------------------------------------------------------------------------- judge_levels

@pytest.mark.parametrize("level,expected,passed", [
    (LOW_EDGE + MV, 0, False), (LOW_EDGE - MV, 0, True),
    (HIGH_EDGE - MV, 1, False), (HIGH_EDGE + MV, 1, True),
])
def test_level_margin_edges(level, expected, passed):
    j = judge_levels({(0, "Y"): level}, {(0, "Y"): expected}, VDD, MARGIN)
    assert j.passed is passed
    assert j.worst_margin_v == pytest.approx(-MV if not passed else MV, abs=1e-9)


def _all_good(n: int = 4) -> tuple:
    """n windows of an inverter-like output alternating high/low, all at the rails."""
    exp = {(k, "Y"): k % 2 for k in range(n)}
    return {key: VDD * e for key, e in exp.items()}, exp


@pytest.mark.parametrize("bad_window", [0, 2, 3])
@pytest.mark.parametrize("side", ["low", "high"])
def test_one_vector_failing_among_passing(bad_window, side):
    samples, exp = _all_good(4)
    want = 0 if side == "low" else 1
    exp[(bad_window, "Y")] = want
    samples[(bad_window, "Y")] = LOW_EDGE + MV if want == 0 else HIGH_EDGE - MV
    j = judge_levels(samples, exp, VDD, MARGIN)
    assert not j.passed
    assert j.worst_key == (bad_window, "Y")
    assert len(j.failures) == 1


def test_missing_sample_fails():
    samples, exp = _all_good(3)
    del samples[(1, "Y")]
    j = judge_levels(samples, exp, VDD, MARGIN)
    assert not j.passed and "no sample" in j.failures[0]
    assert not judge_levels({}, {}, VDD, MARGIN).passed


@pytest.mark.parametrize("failing", CORNERS)
def test_one_corner_failing(failing):
    samples, exp = _all_good(4)
    bad = dict(samples)
    bad[(1, "Y")] = HIGH_EDGE - MV
    js = {c: judge_levels(bad if c == failing else samples, exp, VDD, MARGIN) for c in CORNERS}
    passed, worst_corner, worst = judge_corners(js)
    assert not passed
    assert worst_corner == failing and worst.worst_key == (1, "Y")
    js_ok = {c: judge_levels(samples, exp, VDD, MARGIN) for c in CORNERS}
    assert judge_corners(js_ok)[0]


def test_corner_that_could_not_run_fails():
    samples, exp = _all_good(2)
    js = {CORNERS[0]: judge_levels(samples, exp, VDD, MARGIN), CORNERS[1]: None}
    assert not judge_corners(js)[0]
    assert not judge_corners({})[0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_level_picked_in_both_orders(order):
    # two windows inside the margin by unequal amounts (20 mV and 50 mV), in both orders
    a, b = LOW_EDGE - 0.020, LOW_EDGE - 0.050
    vals = (a, b) if order == 0 else (b, a)
    exp = {(0, "Y"): 0, (1, "Y"): 0}
    j = judge_levels({(0, "Y"): vals[0], (1, "Y"): vals[1]}, exp, VDD, MARGIN)
    assert j.passed
    assert j.worst_key == ((0, "Y") if order == 0 else (1, "Y"))
    assert j.worst_margin_v == pytest.approx(0.020)
    # the same on a high output
    hi = (HIGH_EDGE + 0.020, HIGH_EDGE + 0.050)
    hi = hi if order == 0 else hi[::-1]
    j = judge_levels({(0, "Y"): hi[0], (1, "Y"): hi[1]}, {(0, "Y"): 1, (1, "Y"): 1}, VDD, MARGIN)
    assert j.worst_key == ((0, "Y") if order == 0 else (1, "Y"))
    assert j.worst_margin_v == pytest.approx(0.020)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_picked_in_both_orders(order):
    exp = {(0, "Y"): 1}
    levels = (HIGH_EDGE + 0.010, HIGH_EDGE + 0.040)
    levels = levels if order == 0 else levels[::-1]
    js = {c: judge_levels({(0, "Y"): v}, exp, VDD, MARGIN) for c, v in zip(CORNERS, levels)}
    passed, wc, wj = judge_corners(js)
    assert passed
    assert wc == CORNERS[0 if order == 0 else 1]
    assert wj.worst_margin_v == pytest.approx(0.010)


# ----------------------------------------------------------------------------- judge_dc

@pytest.mark.parametrize("failing", CORNERS)
@pytest.mark.parametrize("amps,passed", [(1.01 * DC_MAX, False), (0.99 * DC_MAX, True)])
def test_dc_limit_at_one_corner(failing, amps, passed):
    currents = {c: (amps if c == failing else 1e-12) for c in CORNERS}
    j = judge_dc(currents, DC_MAX, CORNERS)
    assert j.passed is passed
    assert j.worst_corner == failing and j.worst_current_a == pytest.approx(amps)
    # negative (current into VPWR) is judged by its size
    j = judge_dc({c: -v for c, v in currents.items()}, DC_MAX, CORNERS)
    assert j.passed is passed


@pytest.mark.parametrize("order", [0, 1])
def test_dc_worst_picked_in_both_orders(order):
    vals = (2e-10, 5e-10) if order == 0 else (5e-10, 2e-10)
    j = judge_dc(dict(zip(CORNERS, vals)), DC_MAX, CORNERS)
    assert j.passed
    assert j.worst_corner == CORNERS[1 if order == 0 else 0]
    assert j.worst_current_a == pytest.approx(5e-10)


def test_dc_missing_corner_fails():
    j = judge_dc({CORNERS[0]: 1e-12}, DC_MAX, CORNERS)
    assert not j.passed and "no current" in " ".join(j.failures)
    assert not judge_dc({}, DC_MAX).passed


# ----------------------------------------------------------------------------- vectors, binding, Verilog

def test_sequence_has_every_vector_and_every_input_toggles_both_ways():
    pins = [Pin("Y", "output", "signal")] + [Pin(n, "input", "signal") for n in "ABC"]
    cell = Cell("x3", "logic", pins, {"Y": "A^B^C"}, path=CELLS_DIR / "x3")
    seq = postext.sequence(cell)
    assert {tuple(v.values()) for v in seq} == {tuple(v.values()) for v in cell.vectors()}
    assert len(seq) == 2 ** 3 + 1 and seq[0] == seq[-1]
    for i in cell.inputs:
        steps = [(a[i], b[i]) for a, b in zip(seq, seq[1:])]
        assert (0, 1) in steps and (1, 0) in steps, i
    for a, b in zip(seq, seq[1:]):      # one input changes per edge (Gray order)
        assert sum(a[i] != b[i] for i in cell.inputs) == 1


def test_logic_deck_bench_conditions():
    """The deck drives the spec's bench: ramps of input_ramp_ns, load_pf on the output, samples
    just before each next edge, the corner's models and temperature."""
    bench = specmod.spec()["bench"]
    cell = _inv()
    seq = postext.sequence(cell)
    nodes = postext.bind(cell, ["VPB", "VNB", "VPWR", "VGND", "Y", "A"])
    for c in CORNERS:
        deck, names = postext.logic_deck(cell, Path("x.spice"), cell.name, nodes, c, seq)
        corner = specmod.corners()[c]
        assert f".lib {ngspice.models()} {corner['models']}\n" in deck
        assert f".temp {float(corner['temp_c']):g}\n" in deck
        assert f"C_y n_y 0 {bench['load_pf']:g}p" in deck
        pwl = [float(t.rstrip("n")) for t in deck.split("PWL(")[1].split(")")[0].split()]
        times, volts = pwl[0::2], pwl[1::2]
        assert volts == [0, 0, corner["vdd"], corner["vdd"], 0]     # A: 0, 1, 0
        assert times[2] - times[1] == pytest.approx(bench["input_ramp_ns"])
        assert times[1] == pytest.approx(bench["vector_window_ns"])
        ats = sorted(float(l.split("AT=")[1].rstrip("n")) for l in deck.splitlines() if "AT=" in l)
        w = bench["vector_window_ns"]
        assert ats == pytest.approx([(k + 1) * w - postext.SAMPLE_GUARD_NS for k in range(len(seq))])
        assert sorted(names.values()) == [(k, "Y") for k in range(len(seq))]


def test_bind_by_name_and_mismatch():
    cell = _inv()
    assert postext.bind(cell, ["VPB", "VNB", "VPWR", "VGND", "Y", "A"]) == \
        ["vpwr", "vgnd", "vpwr", "vgnd", "n_y", "n_a"]
    with pytest.raises(ToolError, match="missing: \\['VPB'\\]"):
        postext.bind(cell, ["VNB", "VPWR", "VGND", "Y", "A"])
    with pytest.raises(ToolError, match="not pins: \\['B'\\]"):
        postext.bind(cell, ["VPB", "VNB", "VPWR", "VGND", "Y", "A", "B"])


def test_verilog_model_checked_against_function(tmp_path):
    cell = _inv()
    seq = postext.sequence(cell)
    assert postext.verilog_check(cell, seq, tmp_path / "good") == []
    cells = tmp_path / "cells"
    shutil.copytree(CELLS_DIR / "inv_2", cells / "inv_2")
    v = cells / "inv_2" / f"{cell.name}.v"
    v.write_text(v.read_text().replace("not (Y, A);", "buf (Y, A);"))
    bad = postext.verilog_check(load("inv_2", cells), seq, tmp_path / "bad")
    assert len(bad) == len(seq) and bad[0] == "vector A=0: Verilog Y=0, Liberty function 1"


# ----------------------------------------------------------------------------- garbled inputs

def test_missing_netlist_fails(tmp_path):
    cell = _inv()
    v = _main(postext.run(_ctx(tmp_path, [cell])))
    assert not v.passed and "extracted netlist missing" in v.reasons[0]


def test_netlist_without_subckt_fails(tmp_path):
    cell = _inv()
    ctx = _ctx(tmp_path, [cell])
    _place_netlist(ctx, cell, "\n".join(l for l in SMALL_INV.splitlines()
                                         if not l.lower().startswith((".subckt", ".ends"))) + "\n")
    v = _main(postext.run(ctx))
    assert not v.passed and "no .subckt line" in v.reasons[0]


@pytest.mark.parametrize("garble", ["missing", "failed", "unparsed", "twice"])
def test_values_strict(garble):
    good = "cc_w0_y             =  1.800000e+00\ncc_w1_y = 7.0e-09\n"
    text = {"missing": "cc_w0_y = 1.8\n",
            "failed": "cc_w0_y = 1.8\nError: measure  cc_w1_y  find(AT) : out of interval\n"
                      " .meas tran cc_w1_y find v(n_y) at=7n failed!\n",
            "unparsed": "cc_w0_y = 1.8\ncc_w1_y = 1.8.3\n",
            "twice": "cc_w0_y = 1.8\ncc_w1_y = 0\ncc_w1_y = 0.1\n"}[garble]
    assert ngspice.values(good, ["cc_w0_y", "cc_w1_y"]) == {"cc_w0_y": 1.8, "cc_w1_y": 7e-9}
    with pytest.raises(ToolError, match=f"cc_w1_y {garble if garble != 'twice' else 'printed 2 times'}"):
        ngspice.values(text, ["cc_w0_y", "cc_w1_y"])


def _fake_ngspice(bindir: Path, body: str) -> None:
    bindir.mkdir(parents=True, exist_ok=True)
    f = bindir / "ngspice"
    f.write_text("#!/bin/sh\n" + body)
    f.chmod(f.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("garble", ["failed", "missing", "singular"])
def test_step_fails_on_incomplete_ngspice_output(tmp_path, monkeypatch, garble):
    """An ngspice that exits 0 with one window's measure failed (or absent), or with every
    value but a singular matrix (a cut net): the cell fails at each corner, naming the cause."""
    cell = _inv()
    ctx = _ctx(tmp_path, [cell])
    _place_netlist(ctx, cell, SMALL_INV)
    out = 'echo "cc_w0_y = 1.8"\necho "cc_w2_y = 1.8"\n'
    if garble == "failed":
        out += 'echo "Error: measure  cc_w1_y  find(AT) : out of interval"\n'
    if garble == "singular":
        out += 'echo "Warning: singular matrix:  check node xdut.a_cut#"\necho "cc_w1_y = 0.0"\n'
    _fake_ngspice(tmp_path / "bin", out + "exit 0\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    v = _main(postext.run(ctx))
    assert not v.passed
    text = " ".join(v.reasons)
    want = {"failed": "could not simulate: ngspice reported: Error: measure",
            "missing": "could not simulate: ngspice results incomplete: cc_w1_y missing",
            "singular": "ngspice found a singular matrix (floating node xdut.a_cut#): a net is cut"}[garble]
    for c in CORNERS:
        assert f"{c}: {want}" in text, text
    if garble == "singular":           # the levels themselves were good: the cut alone fails it
        assert v.figures["worst_margin_v"] >= 0


def test_check_output():
    assert postext.check_output("cc_w0_y = 1.8\n") == []
    with pytest.raises(ToolError, match="ngspice reported: Error: unknown subckt"):
        postext.check_output("Error: unknown subckt: xdut\n")


def test_ngspice_not_on_path_fails(tmp_path, monkeypatch):
    cell = _inv()
    ctx = _ctx(tmp_path, [cell])
    _place_netlist(ctx, cell, SMALL_INV)
    (tmp_path / "emptybin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "emptybin"))
    v = _main(postext.run(ctx))
    assert not v.passed and "tool not found on PATH: ngspice" in v.reasons[0]


def test_nokit_fails(tmp_path, monkeypatch):
    cells = [c for c in all_cells(CELLS_DIR)]
    ctx = _ctx(tmp_path, cells)
    for c in cells:
        _place_netlist(ctx, c, SMALL_INV.replace("carecomp_sc__inv_2", c.name))
    monkeypatch.setenv("PDK", "nokit")
    vs = postext.run(ctx)
    assert len(vs) == len(cells) + sum(c.kind == "logic" for c in cells)
    for v in vs:
        assert not v.passed and "process kit 'nokit' not found" in v.reasons[0], v.line()


def test_dc_cell_bench_and_failure_on_a_leak(tmp_path):
    """A no-logic cell's DC bench: a 1 Gohm VPWR-VGND leak (1.8 nA) fails at both corners."""
    tap = next(c for c in all_cells(CELLS_DIR) if c.kind == "tap")
    ctx = _ctx(tmp_path, [tap])
    _place_netlist(ctx, tap, f".subckt {tap.name} VPWR VGND\nR0 VPWR VGND 1G\n.ends\n")
    [v] = postext.run(ctx)
    assert not v.passed
    for c in CORNERS:
        assert v.figures[f"{c}_current_a"] == pytest.approx(VDD / 1e9, rel=1e-3)
    assert v.figures["devices"] == 1


def test_dc_cell_fails_on_a_short_through_an_on_device(tmp_path):
    """A pfet from VPWR to VGND with its gate on VGND (on: a short through a device) fails the DC
    test at both corners, far past the limit."""
    fill = next(c for c in all_cells(CELLS_DIR) if c.kind == "fill")
    ctx = _ctx(tmp_path, [fill])
    _place_netlist(ctx, fill, f".subckt {fill.name} VGND VNB VPB VPWR\n"
                              f"X0 VGND VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")
    [v] = postext.run(ctx)
    assert not v.passed
    limit = specmod.tol("dc_current_max_a")
    for c in CORNERS:
        assert abs(v.figures[f"{c}_current_a"]) > 1e3 * limit, v.figures
        assert any(r.startswith(f"{c}: |I(VPWR)|") for r in v.reasons), v.reasons


# an off nfet (gate, source and body on VGND, drain on VPWR) 200 um wide: its subthreshold leakage
# is about 15 pA at tt (25 C) and about 1.5 nA at ss (100 C), read from ngspice runs of this
# netlist with the kit's models: under the 1 nA limit at tt, over it at ss.
LEAKY_FILL = ".subckt {name} VGND VNB VPB VPWR\nX0 VPWR VGND VGND VNB sky130_fd_pr__nfet_01v8 w=200 l=0.15\n.ends\n"


def test_dc_cell_fails_on_a_leaking_device_at_one_corner_only(tmp_path):
    """A leaking off device whose current crosses the limit at ss alone: the verdict fails, the ss
    reason is given, the tt current is under the limit and not named as a failure, and the worst
    corner reported is ss (the greater current, not the lesser)."""
    fill = next(c for c in all_cells(CELLS_DIR) if c.kind == "fill")
    ctx = _ctx(tmp_path, [fill])
    _place_netlist(ctx, fill, LEAKY_FILL.format(name=fill.name))
    [v] = postext.run(ctx)
    limit = specmod.tol("dc_current_max_a")
    assert not v.passed
    assert abs(v.figures["tt_current_a"]) < limit < abs(v.figures["ss_current_a"]), v.figures
    assert any(r.startswith("ss: |I(VPWR)|") for r in v.reasons), v.reasons
    assert not any(r.startswith("tt:") for r in v.reasons), v.reasons
    assert v.figures["worst_corner"] == "ss"


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_judge_dc_worst_is_the_greatest_in_both_orders(order):
    """judge_dc reports the corner of the greatest |current| whichever order the corners come in."""
    cur = {"tt": 2e-12, "ss": 5e-10}
    j = postext.judge_dc({c: cur[c] for c in order}, 1e-9, list(order))
    assert j.passed and j.worst_corner == "ss" and j.worst_current_a == 5e-10


# ----------------------------------------------------------------------------- function-only corners
# docs/spec.yaml function_corners (sf, fs at -40 C and 100 C, ff at -40 C): the same functional
# check, its own verdict subject "<cell>.function_corners" naming the worst corner, its margin and
# every failing corner.

FCORNERS = list(ngspice.function_corners())


def test_function_corners_are_the_specifications():
    fc = specmod.spec()["function_corners"]
    got = {(c["models"], float(c["temp_c"]), float(c["vdd"])) for c in fc.values()}
    assert got == {("sf", -40.0, 1.8), ("sf", 100.0, 1.8), ("fs", -40.0, 1.8), ("fs", 100.0, 1.8),
                   ("ff", -40.0, 1.8)}
    assert not set(fc) & set(specmod.corners())
    for name in fc:
        assert f"sky130.lib.spice {fc[name]['models']}\n" in ngspice.header(name, "t")
        assert ngspice.header(name, "t").rstrip().endswith(f".temp {float(fc[name]['temp_c']):g}")


def _fjs(levels: dict, exp: int = 1) -> dict:
    """{corner: judgement} of one window whose output should be `exp`, sampled at levels[corner]."""
    return {c: judge_levels({(0, "Y"): v}, {(0, "Y"): exp}, VDD, MARGIN) for c, v in levels.items()}


@pytest.mark.parametrize("failing", FCORNERS)
@pytest.mark.parametrize("side,past", [("low", True), ("low", False), ("high", True), ("high", False)])
def test_function_corners_one_failing_while_the_rest_pass(failing, side, past):
    """One corner just past (or just inside) the margin, every other corner well inside: the
    verdict fails naming that corner alone (or passes), and the worst corner is that one."""
    exp = 0 if side == "low" else 1
    good = 0.0 if exp == 0 else VDD
    edge = LOW_EDGE if exp == 0 else HIGH_EDGE
    step = MV if past else -MV
    bad = edge + step if exp == 0 else edge - step
    j = postext.judge_function_corners(_fjs({c: (bad if c == failing else good) for c in FCORNERS}, exp), FCORNERS)
    assert j.passed is (not past)
    assert j.failing == ([failing] if past else [])
    assert j.worst_corner == failing
    assert j.worst_margin_v == pytest.approx(-MV if past else MV, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_function_corners_worst_is_the_least_margin_in_both_orders(order):
    a, b = FCORNERS[0], FCORNERS[-1]
    m = (0.020, 0.050) if order == 0 else (0.050, 0.020)
    levels = {c: VDD for c in FCORNERS}
    levels[a], levels[b] = HIGH_EDGE + m[0], HIGH_EDGE + m[1]
    j = postext.judge_function_corners(_fjs(levels), FCORNERS)
    assert j.passed and j.worst_corner == (a if order == 0 else b)
    assert j.worst_margin_v == pytest.approx(0.020)


def test_function_corners_missing_or_garbled_result_fails():
    levels = {c: VDD for c in FCORNERS}
    js = _fjs(levels)
    missing = dict(js)
    del missing[FCORNERS[2]]
    j = postext.judge_function_corners(missing, FCORNERS)
    assert not j.passed and j.failing == [FCORNERS[2]] and f"{FCORNERS[2]}: no result" in j.failures
    none = dict(js, **{FCORNERS[1]: None})
    j = postext.judge_function_corners(none, FCORNERS)
    assert not j.passed and j.failing == [FCORNERS[1]]
    garbled = dict(js, **{FCORNERS[3]: judge_levels({(0, "Y"): float("nan")}, {(0, "Y"): 1}, VDD, MARGIN)})
    j = postext.judge_function_corners(garbled, FCORNERS)
    assert not j.passed and j.failing == [FCORNERS[3]]
    assert not postext.judge_function_corners({}, FCORNERS).passed
    assert not postext.judge_function_corners(js, []).passed
    extra = dict(js, tt=js[FCORNERS[0]])
    assert not postext.judge_function_corners(extra, FCORNERS).passed


def test_built_cells_pass_at_the_function_corners():
    """Every logic cell's function-corner verdict from the flow passes, with a margin at each corner,
    or is a listed miss of UNMET.md (carecomp.misses) whose row names each failing corner."""
    from carecomp import misses
    rows = misses.read()
    for cell in all_cells(CELLS_DIR):
        if cell.kind != "logic":
            continue
        f = verdict_path(BUILD_DIR, "sim", postext.function_subject(cell))
        assert f.is_file(), f"no function-corner verdict for {cell.name}: {f}"
        v = Verdict.read(f)
        if not v.passed:
            row = rows.get(("sim", v.subject))
            assert row is not None, v.line()
            for c in v.figures["failing_corners"].split(","):
                kind, temp = c.split("_")
                assert f"{kind} {temp.replace('m', '-')} C" in row, (c, row)
            continue
        assert v.figures["failing_corners"] == "none" and v.figures["worst_corner"] in FCORNERS
        for c in FCORNERS:
            assert v.figures[f"{c}_worst_margin_v"] >= 0


def test_end_to_end_a_corner_that_cannot_run_fails_alone(tmp_path, monkeypatch):
    """The built inv_2 netlist with one function corner pointing at a model section the kit does
    not have: the tt/ss verdict passes, the function-corner verdict fails naming that corner
    alone, and the other corners keep their margins."""
    cell, path, kind = _built_inv_netlist()
    ctx = _ctx(tmp_path, [cell])
    _place_netlist(ctx, cell, path.read_text(), kind)
    bad = dict(ngspice.function_corners())
    bad["zz_m40"] = {"models": "nosuchsection", "temp_c": -40, "vdd": 1.8}
    monkeypatch.setattr(ngspice, "function_corners", lambda: bad)
    v, fv = postext.run(ctx)
    assert v.passed, v.line()
    assert not fv.passed and fv.subject == f"{cell.name}.function_corners"
    assert fv.figures["failing_corners"] == "zz_m40"
    assert fv.reasons[0] == "failing corners: zz_m40"
    for c in FCORNERS:
        assert fv.figures[f"{c}_worst_margin_v"] >= 0


def test_end_to_end_output_tied_to_input_fails_at_every_function_corner(tmp_path):
    cell, path, kind = _built_inv_netlist()
    name, _ = ngspice.subckt_ports(path, cell.name)
    lines = path.read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt") and name in l.split())
    end = next(i for i in range(start, len(lines)) if lines[i].strip().lower().startswith(".ends"))
    lines.insert(end, "Rcc_tie Y A 1")
    ctx = _ctx(tmp_path, [cell])
    _place_netlist(ctx, cell, "\n".join(lines) + "\n", kind)
    v, fv = postext.run(ctx)
    assert not v.passed and not fv.passed
    assert sorted(fv.figures["failing_corners"].split(",")) == sorted(FCORNERS)
