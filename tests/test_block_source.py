"""The routed block against its source design (verdict spine.lvs_source): the main build's verdict,
and the source LVS re-run on the main build's extraction of the merged block with edited copies of
spine.v (the input nets of two instances swapped, one instance removed, an unknown cell, missing, garbled)
and of the extraction (tap cells present as empty subcells, or holding a device). Only netgen is
re-run; nothing is re-routed."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from carecomp import ROOT
from carecomp.block import flow as bflow
from carecomp.block import lvs_source, source
from carecomp.cells import all_cells
from carecomp.verdict import Verdict

SPINE_V = ROOT / "blocks" / "spine" / "spine.v"
TOP = bflow.TOP


def _layout(built: Path) -> Path:
    p = built / "block" / "ext" / f"{TOP}.lvs.spice"
    assert p.is_file(), f"no extraction of the merged block {p} (the block step writes it)"
    return p


def _check(built: Path, rundir: Path, verilog: Path = SPINE_V, layout: Path | None = None, cells=None) -> Verdict:
    return lvs_source.run_check(rundir, layout or _layout(built), TOP, cells or all_cells(), verilog, "x")


def _copy(tmp_path: Path, text: str, name: str = "spine.v") -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def _source_counts(text: str) -> dict:
    """Instances per cell of a structural Verilog, counted from its lines (not through the converter)."""
    out: dict = {}
    for m in re.finditer(r"^\s*(carecomp_sc__\w+)\s+\w+\s*\(", text, re.M):
        out[m.group(1)] = out.get(m.group(1), 0) + 1
    return out


# ---------------------------------------------------------------------------------------------
# the main build

def test_built_block_matches_its_source(built):
    vdir = built / "verdicts" / "block"
    vs = {v.subject: v for v in (Verdict.read(f) for f in sorted(vdir.glob("*.json")))}
    v = vs[bflow.subject("lvs_source")]
    assert v.passed, v.reasons
    f = v.figures
    counts = _source_counts(SPINE_V.read_text())
    assert f["source_instances"] == f["layout_instances"] == sum(counts.values()) > 0
    for cell, n in counts.items():
        folder = cell.split("__", 1)[1]
        assert f[f"source_n_{folder}"] == f[f"layout_n_{folder}"] == n
    assert f["merged_devices_layout"] == f["merged_devices_schematic"] == sum(counts.values())
    assert f["nets_layout"] == f["nets_schematic"] > 0
    assert f["source_transistors"] == f["layout_transistors"] > 0
    assert f["tap_fill_elements"] == 0 and f["property_errors"] == 0
    assert "Circuits match uniquely." in (built / "block" / "lvs_source" / "lvs.out").read_text()


def test_rerun_on_the_built_extraction_passes(built, tmp_path):
    v = _check(built, tmp_path / "run")
    assert v.passed, v.reasons
    text = (tmp_path / "run" / f"{TOP}.source.spice").read_text()
    # inv_2 c0_u0 (.A(a0), .Y(c0_n0)) in the kit's pin order A VGND VNB VPB VPWR Y, VNB=VGND and VPB=VPWR
    assert re.search(r"^Xc0_u0 a0 VGND VGND VPWR VPWR c0_n0 carecomp_sc__inv_2$", text, re.M), text[:400]


# ---------------------------------------------------------------------------------------------
# edited copies of spine.v: each must fail for its own reason

def test_input_nets_of_two_instances_swapped_fails(built, tmp_path):
    # (one instance's input and output swapped would drive a net twice: the reader's own fault)
    text = SPINE_V.read_text()
    bad = text.replace("f2_i0 (.A(f2_n)", "f2_i0 (.A(f3_n)").replace("f3_b0 (.A(f3_n)", "f3_b0 (.A(f2_n)")
    assert bad.count("(.A(f3_n)") == text.count("(.A(f3_n)") and bad != text
    v = _check(built, tmp_path / "run", _copy(tmp_path, bad))
    assert not v.passed
    # same instances, nets and transistors on both sides: only the connection differs
    assert v.figures["source_instances"] == v.figures["layout_instances"]
    assert v.figures["source_transistors"] == v.figures["layout_transistors"]
    assert "netgen: 'Netlists do not match'" in v.reasons, v.reasons
    assert any(r.startswith("netgen: badnets") for r in v.reasons), v.reasons


def test_one_instance_removed_fails(built, tmp_path):
    text = SPINE_V.read_text()
    # c1_u3 taken out of the c1 chain, its reader joined to its input (every net still driven)
    bad = re.sub(r"^.* c1_u3 \(.*\n", "", text, flags=re.M).replace("c1_u4 (.A(c1_n3)", "c1_u4 (.A(c1_n2)")
    assert len(bad.splitlines()) == len(text.splitlines()) - 1 and "c1_u4 (.A(c1_n2)" in bad
    v = _check(built, tmp_path / "run", _copy(tmp_path, bad))
    assert not v.passed
    assert v.figures["source_instances"] == v.figures["layout_instances"] - 1
    assert any(r.startswith("transistors differ") for r in v.reasons), v.reasons
    assert any("device counts differ" in r for r in v.reasons), v.reasons


def test_unknown_cell_fails(built, tmp_path):
    bad = SPINE_V.read_text().replace("carecomp_sc__inv_2 c4_u3", "carecomp_sc__nand2_1 c4_u3")
    v = _check(built, tmp_path / "run", _copy(tmp_path, bad))
    assert not v.passed and len(v.reasons) == 1
    assert "instance c4_u3: unknown cell 'carecomp_sc__nand2_1'" in v.reasons[0], v.reasons


def test_missing_source_fails(built, tmp_path):
    v = _check(built, tmp_path / "run", tmp_path / "spine.v")
    assert not v.passed and "source design missing" in v.reasons[0], v.reasons


@pytest.mark.parametrize("name,edit,why", [
    ("truncated", lambda t: t[: t.index("carecomp_sc__inv_2 c4_u3")], "no endmodule"),
    ("empty", lambda t: "", "no endmodule"),
    ("binary", lambda t: "\x00\x17\xff garbage ; endmodule", "first statement is not"),
    ("no_semicolon", lambda t: t.replace("(.A(c4_n2), .Y(c4_n3));", "(.A(c4_n2), .Y(c4_n3))"),
     "instance c4_u3: pin Y to 'c4_n3)) carecomp_sc__inv_2 c4_u4"),
    ("positional", lambda t: t.replace("c4_u3 (.A(c4_n2), .Y(c4_n3))", "c4_u3 (c4_n2, c4_n3)"),
     "positional connection 'c4_n2'"),
    ("unconnected_empty", lambda t: t.replace(".A(c4_n2), .Y(c4_n3)", ".A(), .Y(c4_n3)"),
     "pin A unconnected"),
    ("unconnected_missing", lambda t: t.replace(".A(c4_n2), .Y(c4_n3)", ".Y(c4_n3)"),
     "pins unconnected: ['A']"),
    ("unknown_pin", lambda t: t.replace(".A(c4_n2), .Y(c4_n3)", ".B(c4_n2), .Y(c4_n3)"), "has no pin B"),
    ("pin_twice", lambda t: t.replace(".A(c4_n2), .Y(c4_n3)", ".A(c4_n2), .A(c4_n2), .Y(c4_n3)"),
     "pin A connected twice"),
    ("supply_pin", lambda t: t.replace(".A(c4_n2), .Y(c4_n3)", ".A(c4_n2), .VPB(a0), .Y(c4_n3)"),
     "supply pin VPB connected"),
    ("undeclared_net", lambda t: t.replace(".A(c4_n2), .Y(c4_n3)", ".A(c4_nx), .Y(c4_n3)"),
     "nets not declared (no implicit nets): ['c4_nx']"),
    ("vector", lambda t: t.replace("input  a0,", "input  [1:0] a0,"), "not a plain scalar name"),
    ("constant", lambda t: t.replace(".A(c4_n2)", ".A(1'b0)"), "pin A to \"1'b0\", not a plain scalar net"),
    ("second_module", lambda t: t + "module other (a); input a; endmodule\n", "text after endmodule"),
    ("other_name", lambda t: t.replace("module spine (", "module spline ("), "module is 'spline'"),
    ("tap_in_source", lambda t: t.replace("endmodule", "  carecomp_sc__tap_1 t0 ();\nendmodule"),
     "is a tap cell"),
])
def test_garbled_or_unsupported_source_fails(built, tmp_path, name, edit, why):
    bad = edit(SPINE_V.read_text())
    v = _check(built, tmp_path / "run", _copy(tmp_path, bad))
    assert not v.passed and len(v.reasons) == 1, v.reasons
    assert v.reasons[0].startswith("LVS against the source: source spine.v: ") and why in v.reasons[0], v.reasons
    assert not (tmp_path / "run" / "lvs.out").exists()        # netgen never ran on a source it could not read


def test_cell_schematic_ports_not_in_cell_yaml_order_fail(built, tmp_path):
    cells_dir = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells_dir)
    sp = cells_dir / "inv_2" / "carecomp_sc__inv_2.spice"
    sp.write_text(sp.read_text().replace(".subckt carecomp_sc__inv_2 A VGND VNB VPB VPWR Y",
                                         ".subckt carecomp_sc__inv_2 A VGND VPB VNB VPWR Y"))
    v = _check(built, tmp_path / "run", cells=all_cells(cells_dir))
    assert not v.passed and "are not cell.yaml's pin order" in v.reasons[0], v.reasons


# ---------------------------------------------------------------------------------------------
# taps and fills on the layout side: flattened, so an empty one passes and a device in one fails

def _with_taps(built: Path, tmp_path: Path, body: str) -> Path:
    text = _layout(built).read_text()
    tap = next(c for c in all_cells() if c.kind == "tap").name
    top = re.search(rf"^\.subckt {TOP} .*$(\n\+.*$)*", text, re.M)     # with its continuation lines
    assert top
    cell = f".subckt {tap} VGND VPWR\n{body}.ends\n\n"
    inst = "".join(f"Xtap{i} VGND VPWR {tap}\n" for i in range(3))
    out = text[: top.start()] + cell + top.group(0) + "\n" + inst + text[top.end() + 1:]
    return _copy(tmp_path, out, "layout.spice")


def test_empty_tap_subcells_in_the_layout_pass(built, tmp_path):
    v = _check(built, tmp_path / "run", layout=_with_taps(built, tmp_path, ""))
    assert v.passed, v.reasons
    assert v.figures["layout_taps_fills"] == 3 and v.figures["tap_fill_elements"] == 0


def test_a_device_inside_a_tap_fails(built, tmp_path):
    dev = "X0 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15\n"
    v = _check(built, tmp_path / "run", layout=_with_taps(built, tmp_path, dev))
    assert not v.passed
    assert v.figures["tap_fill_elements"] == 1
    assert any("holds 1 element(s)" in r for r in v.reasons), v.reasons
    n = v.figures["source_transistors"]
    assert v.figures["layout_transistors"] == n + 3 and f"transistors differ: layout {n + 3}, source {n}" in v.reasons, v.reasons
    assert any("device counts differ" in r for r in v.reasons), v.reasons


def test_block_without_its_taps_fails(built, tmp_path):
    """Every tap taken out of a copy of the routed DEF, merged and extracted again (not re-routed):
    the n-wells and substrate lose their ties to VPWR and VGND, which the source demands."""
    from carecomp.block import merge as bmerge
    from carecomp.flow import Context
    from carecomp.lvs.extract import extract
    cells = all_cells()
    tap = next(c for c in cells if c.kind == "tap").name
    text = (built / "block" / "pnr" / f"{TOP}.def").read_text()
    n = len(re.findall(rf"^\s*- \S+ {tap} ", text, re.M))
    assert n > 0
    cut = re.sub(rf"^\s*- \S+ {tap} .*\n", "", text, flags=re.M)
    m = re.search(r"^COMPONENTS (\d+) ;", cut, re.M)
    cut = cut.replace(m.group(0), f"COMPONENTS {int(m.group(1)) - n} ;")
    d = _copy(tmp_path, cut, f"{TOP}.def")
    ctx = Context(build=built)
    merged = bmerge.merge(tmp_path / "merge", [ctx.gds(c) for c in cells], bflow.tech_lef_path(ctx), d, TOP)
    lay = extract(merged, TOP, tmp_path / "ext", "lvs")
    v = _check(built, tmp_path / "run", layout=lay)
    assert not v.passed
    assert v.figures["nets_layout"] > v.figures["nets_schematic"], v.figures
    assert any("net counts differ" in r for r in v.reasons), v.reasons


# ---------------------------------------------------------------------------------------------
# netgen missing, crashing, or the extraction missing

def test_netgen_not_on_path_fails(built, tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    v = _check(built, tmp_path / "run")
    assert not v.passed and "tool not found on PATH: netgen" in v.reasons[0], v.reasons


def test_netgen_exit_code_fails_even_with_a_matching_report(built, tmp_path, monkeypatch):
    good = built / "block" / "lvs_source"
    bindir = tmp_path / "bin"
    bindir.mkdir()
    fake = bindir / "netgen"
    fake.write_text(f"#!/bin/sh\n/bin/cp {good / 'lvs.out'} lvs.out\n/bin/cp {good / 'lvs.json'} lvs.json\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(bindir))
    v = _check(built, tmp_path / "run")
    assert not v.passed
    assert [r for r in v.reasons if "netgen exited 3" in r] == v.reasons, v.reasons


def test_missing_extraction_fails(built, tmp_path):
    v = lvs_source.run_check(tmp_path / "run", tmp_path / "none.spice", TOP, all_cells(), SPINE_V, "x")
    assert not v.passed and "extracted block netlist missing" in v.reasons[0], v.reasons
    v = lvs_source.run_check(tmp_path / "run", None, TOP, all_cells(), SPINE_V, "x")
    assert not v.passed and "extracted block netlist missing" in v.reasons[0], v.reasons


def test_parse_counts_of_spine_v():
    src = source.parse(SPINE_V.read_text(), TOP, {c.name: c for c in all_cells()})
    assert src.count() == dict(sorted(_source_counts(SPINE_V.read_text()).items()))
    assert src.ports[:1] == ["a0"] and len(src.instances) == sum(src.count().values())


# ---------------------------------------------------------------------------------------------
# cells with two outputs and tie cells in a source (synthetic cells: the reader alone)

def _pins(ins, outs) -> list:
    from carecomp.cells import Pin
    sup = [Pin("VGND", "inout", "ground"), Pin("VNB", "inout", "ground"), Pin("VPB", "inout", "power"),
           Pin("VPWR", "inout", "power")]
    return [Pin(n, "input", "signal") for n in ins] + sup + [Pin(n, "output", "signal") for n in outs]


def _synthetic(tmp_path: Path) -> dict:
    """{name: Cell}: a two-output cell (A B -> X XN), a tie (-> HI LO) and an inverter, each with a
    .subckt in the kit's pin order in tmp_path."""
    from carecomp.cells import Cell
    cells = [Cell("two_9", "logic", _pins(["A", "B"], ["X", "XN"]), path=tmp_path),
             Cell("tiez_9", "tie", _pins([], ["HI", "LO"]), path=tmp_path),
             Cell("invz_9", "logic", _pins(["A"], ["Y"]), path=tmp_path)]
    for c in cells:
        c.file(".spice").write_text(f".subckt {c.name} {' '.join(c.pin_names)}\n.ends\n")
    return {c.name: c for c in cells}


TWO_SRC = """module t (a, b, y, yn, z);
  input a, b;
  output y, yn, z;
  wire hi, lo, m;
  carecomp_sc__tiez_9 k0 (.HI(hi), .LO(lo));
  carecomp_sc__two_9 u0 (.A(a), .B(lo), .X(m), .XN(yn));
  carecomp_sc__invz_9 u1 (.A(m), .Y(y));
  carecomp_sc__two_9 u2 (.A(b), .B(hi), .X(z), .XN(n9));
  wire n9;
endmodule
"""


def test_two_outputs_and_a_tie_are_read_and_written(tmp_path):
    cells = _synthetic(tmp_path)
    v = _copy(tmp_path, TWO_SRC, "t.v")
    src = source.to_spice(v, "t", list(cells.values()), tmp_path / "t.spice")
    assert src.count() == {"carecomp_sc__invz_9": 1, "carecomp_sc__tiez_9": 1, "carecomp_sc__two_9": 2}
    text = (tmp_path / "t.spice").read_text()
    assert re.search(r"^Xk0 VGND VGND VPWR VPWR hi lo carecomp_sc__tiez_9$", text, re.M), text
    assert re.search(r"^Xu0 a lo VGND VGND VPWR VPWR m yn carecomp_sc__two_9$", text, re.M), text
    assert re.search(r"^\.subckt t a b y yn z VGND VPWR$", text, re.M), text


@pytest.mark.parametrize("name,edit,why", [
    ("two_outputs_one_net", lambda t: t.replace(".X(m), .XN(yn)", ".X(m), .XN(m)"), "net m driven twice"),
    ("output_onto_input_port", lambda t: t.replace(".X(z), .XN(n9)", ".X(z), .XN(b)"), "net b driven twice"),
    ("tie_onto_output_of_a_cell", lambda t: t.replace(".HI(hi), .LO(lo)", ".HI(hi), .LO(m)"),
     "net m driven twice"),
    ("read_never_driven", lambda t: t.replace(".A(m), .Y(y)", ".A(n8), .Y(y)").replace("wire n9;", "wire n9, n8;"),
     "nets read but never driven: ['n8']"),
    ("output_port_never_driven", lambda t: t.replace(".X(z), .XN(n9)", ".X(n8), .XN(n9)").replace(
        "wire n9;", "wire n9, n8;"), "nets read but never driven: ['z']"),
    ("tie_output_unconnected", lambda t: t.replace(".HI(hi), .LO(lo)", ".HI(), .LO(lo)"), "pin HI unconnected"),
    ("tie_given_an_input", lambda t: t.replace(".HI(hi), .LO(lo)", ".A(a), .HI(hi), .LO(lo)"), "has no pin A"),
])
def test_faults_of_two_output_and_tie_sources_fail(tmp_path, name, edit, why):
    cells = _synthetic(tmp_path)
    bad = edit(TWO_SRC)
    assert bad != TWO_SRC
    with pytest.raises(source.SourceError) as e:
        source.parse(bad, "t", cells)
    assert why in str(e.value), str(e.value)


def test_a_cell_of_another_kind_in_the_source_fails(tmp_path):
    cells = _synthetic(tmp_path)
    cells["carecomp_sc__tiez_9"].kind = "macro"
    with pytest.raises(source.SourceError, match="kind 'macro'"):
        source.parse(TWO_SRC, "t", cells)
