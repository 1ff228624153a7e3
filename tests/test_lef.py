"""The LEF gate (carecomp.lef): built cells pass; LEF texts derived from a built LEF, damaged in one
way each, fail (each side of the 5 nm grid, each kind: moved pin, wrong layer, one pin of several,
pin off its metal, missing pin, wrong DIRECTION, wrong SIZE); garbled inputs fail with a clear
message; the greatest figures are checked on unequal planted inputs in both orders.

The damaged LEFs are written to tmp_path and checked with carecomp.lef.check.check_cell against the
built GDS (each check regenerates the LEF with Magic into tmp_path)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from conftest import BUILD, ROOT
from carecomp import spec
from carecomp.cells import all_cells, load
from carecomp.lef import check, diff, merge, onmetal, write
from carecomp.verdict import Verdict

CELL = "inv_2"
GRID = spec.tol("lef_grid_um")


# ------------------------------------------------------------------ helpers

def cell():
    return load(CELL, ROOT / "cells")


def built_lef() -> Path:
    p = write.lef_path(BUILD, cell())
    if not p.is_file():
        pytest.fail(f"no regenerated LEF {p}: run `make flow` first")
    return p


def built_gds() -> Path:
    p = BUILD / "cells" / CELL / f"{cell().name}.gds"
    if not p.is_file():
        pytest.fail(f"no built GDS {p}: run `make flow` first")
    return p


def gate(text: str, tmp_path: Path, gds: Path | None = None) -> Verdict:
    """The LEF gate on a committed LEF with this text (the regenerated one goes to tmp_path)."""
    committed = tmp_path / "committed" / f"{cell().name}.lef"
    committed.parent.mkdir(parents=True, exist_ok=True)
    committed.write_text(text)
    return check.check_cell(cell(), committed, gds or built_gds(), tmp_path / "regen" / "x.lef")


def pin_block(text: str, pin: str) -> tuple:
    """(start, end) of 'PIN pin' ... 'END pin' in the text."""
    m = re.search(rf"^\s*PIN {re.escape(pin)}\s*\n.*?^\s*END {re.escape(pin)}\s*$", text, re.S | re.M)
    assert m, f"no PIN {pin} in the LEF"
    return m.start(), m.end()


def edit_pin(text: str, pin: str, fn) -> str:
    a, b = pin_block(text, pin)
    return text[:a] + fn(text[a:b]) + text[b:]


def fmt(v: float) -> str:
    return f"{v:.3f}"


def move_rect(text: str, pin: str, dx: float, dy: float, index: int = 0) -> str:
    """The index-th RECT of the pin moved by (dx, dy) um."""
    def f(block):
        rects = list(re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block))
        assert len(rects) > index, f"PIN {pin} has {len(rects)} RECTs"
        m = rects[index]
        x1, y1, x2, y2 = (float(v) for v in m.groups())
        new = f"RECT {fmt(x1 + dx)} {fmt(y1 + dy)} {fmt(x2 + dx)} {fmt(y2 + dy)} ;"
        return block[:m.start()] + new + block[m.end():]
    return edit_pin(text, pin, f)


def add_rect(text: str, pin: str, x: float, y: float, side: float) -> str:
    """A square of the given side added after the pin's first RECT (same PORT and layer)."""
    def f(block):
        m = re.search(r"RECT [^;]*;", block)
        return block[:m.end()] + f"\n        RECT {fmt(x)} {fmt(y)} {fmt(x + side)} {fmt(y + side)} ;" + block[m.end():]
    return edit_pin(text, pin, f)


def first_pin_layer(text: str, pin: str) -> str:
    a, b = pin_block(text, pin)
    return re.search(r"LAYER (\S+) ;", text[a:b]).group(1)


def signal_pins() -> list:
    return [p.name for p in cell().pins if p.is_signal]


# ------------------------------------------------------------------ the built cells

def test_built_cells_pass(built):
    vdir = built / "verdicts" / "lef"
    for c in all_cells(ROOT / "cells"):
        f = vdir / f"{c.name}.json"
        assert f.is_file(), f"no LEF verdict for {c.name}"
        v = Verdict.read(f)
        assert v.passed, v.line()
        assert v.figures["pins"] == len(c.pins)
        assert v.figures["xor_area_um2"] == 0 and v.figures["pin_off_metal_um2"] == 0


def test_merged_library_lef(built):
    path = merge.merged_path(built)
    macros = diff.read_lef(path)
    assert sorted(macros) == sorted(c.name for c in all_cells(ROOT / "cells"))
    site = write.site()
    assert not re.search(rf"^\s*SITE {site}\s*$", path.read_text(), re.M), "merged LEF defines the SITE"
    for m in macros.values():
        assert m.site == site
    assert Verdict.read(built / "verdicts" / "lef" / "carecomp_sc.json").passed


def test_committed_lef_equals_regenerated_text(built):
    """The committed views are Magic's output copied by update_views: the text is the same too."""
    for c in all_cells(ROOT / "cells"):
        assert check.committed_lef(ROOT / "cells", c).read_text() == write.lef_path(built, c).read_text()


# ------------------------------------------------------------------ the limit: exact on the grid

@pytest.mark.parametrize("dx,dy", [(GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID)])
def test_pin_moved_one_grid_step_fails(tmp_path, dx, dy):
    text = built_lef().read_text()
    pin = signal_pins()[0]
    v = gate(move_rect(text, pin, dx, dy), tmp_path)
    assert not v.passed
    key = f"PIN {pin}/{first_pin_layer(text, pin)}"
    assert v.figures["xor_by_item"][key] > 0
    assert v.figures["xor_worst"] == key


def test_pin_moved_by_zero_passes(tmp_path):
    text = built_lef().read_text()
    v = gate(move_rect(text, signal_pins()[0], 0.0, 0.0), tmp_path)
    assert v.passed, v.reasons
    assert v.figures["xor_area_um2"] == 0 and v.figures["xor_worst"] == "-"


def test_off_grid_coordinate_fails(tmp_path):
    text = built_lef().read_text()
    v = gate(move_rect(text, signal_pins()[0], 0.001, 0), tmp_path)
    assert not v.passed
    assert any("not on the 0.005 um grid" in r for r in v.reasons), v.reasons


def test_rect_on_wrong_layer_fails(tmp_path):
    text = built_lef().read_text()
    pin = signal_pins()[0]
    lay = first_pin_layer(text, pin)
    other = "met1" if lay != "met1" else "li1"
    v = gate(edit_pin(text, pin, lambda b: b.replace(f"LAYER {lay} ;", f"LAYER {other} ;", 1)), tmp_path)
    assert not v.passed
    assert any(f"PIN {pin}/{other} only in committed" in r for r in v.reasons), v.reasons
    assert any(f"PIN {pin}/{lay} only in regenerated" in r for r in v.reasons), v.reasons
    assert any(f"PIN {pin}/{other}: no drawn {other} carries" in r or
               f"PIN {pin}/{other}:" in r and "off the drawn" in r for r in v.reasons), v.reasons


@pytest.mark.parametrize("pin", ["A", "Y", "VPWR", "VGND"])
def test_one_pin_of_several_wrong_fails(tmp_path, pin):
    """One pin moved by one grid step while the others match: only that pin has XOR area."""
    text = built_lef().read_text()
    v = gate(move_rect(text, pin, GRID, 0), tmp_path)
    assert not v.passed
    bad = {k for k, a in v.figures["xor_by_item"].items() if a > 0}
    assert bad == {f"PIN {pin}/{first_pin_layer(text, pin)}"}, bad
    assert all(f"PIN {pin}/" in r for r in v.reasons if r.startswith("regenerated LEF differs")), v.reasons


def test_pin_moved_onto_empty_area_fails_pin_on_metal(tmp_path):
    """A pin RECT moved outside the cell (no drawn metal there): off-metal area = the RECT's area,
    and the pin-on-metal check names it."""
    text = built_lef().read_text()
    pin = signal_pins()[0]
    v = gate(move_rect(text, pin, -20.0, 0.0), tmp_path)
    assert not v.passed
    lay = first_pin_layer(text, pin)
    assert v.figures["off_metal_by_pin"][f"{pin}/{lay}"] > 0
    assert v.figures["pin_off_metal_worst"] == f"{pin}/{lay}"
    assert any(f"PIN {pin}/{lay}" in r and "off the drawn" in r for r in v.reasons), v.reasons


def test_pin_on_another_nets_metal_fails(tmp_path):
    """Pin-on-metal is per net: a first-pin RECT replaced by the second pin's shape lies on drawn
    metal, but not on its own net's."""
    text = built_lef().read_text()
    p1, p2 = signal_pins()[:2]
    a, b = pin_block(text, p2)
    r2 = re.search(r"RECT [^;]*;", text[a:b]).group(0)
    damaged = edit_pin(text, p1, lambda blk: re.sub(r"RECT [^;]*;", r2, blk, count=1))
    v = gate(damaged, tmp_path)
    assert not v.passed
    assert v.figures["off_metal_by_pin"][f"{p1}/{first_pin_layer(text, p1)}"] > 0
    assert any(f"PIN {p1}/" in r and f"net {p1}" in r for r in v.reasons), v.reasons


def test_missing_pin_fails(tmp_path):
    text = built_lef().read_text()
    pin = signal_pins()[0]
    a, b = pin_block(text, pin)
    v = gate(text[:a] + text[b:], tmp_path)
    assert not v.passed
    assert any(f"PIN {pin} of cell.yaml missing" in r for r in v.reasons), v.reasons
    assert any(f"PIN {pin} only in regenerated" in r for r in v.reasons), v.reasons


def test_extra_pin_fails(tmp_path):
    text = built_lef().read_text()
    pin = signal_pins()[0]
    a, b = pin_block(text, pin)
    extra = text[a:b].replace(f"PIN {pin}", "PIN ZZ").replace(f"END {pin}", "END ZZ")
    v = gate(text[:b] + "\n" + extra + text[b:], tmp_path)
    assert not v.passed
    assert any("PIN ZZ is not a pin of cell.yaml" in r for r in v.reasons), v.reasons


def test_wrong_direction_fails(tmp_path):
    text = built_lef().read_text()
    pin = cell().inputs[0]
    v = gate(edit_pin(text, pin, lambda b: b.replace("DIRECTION INPUT", "DIRECTION OUTPUT")), tmp_path)
    assert not v.passed
    assert any(f"PIN {pin} DIRECTION OUTPUT is not INPUT" in r for r in v.reasons), v.reasons


def test_wrong_use_fails(tmp_path):
    text = built_lef().read_text()
    v = gate(edit_pin(text, "VGND", lambda b: b.replace("USE GROUND", "USE POWER")), tmp_path)
    assert not v.passed
    assert any("PIN VGND USE POWER is not GROUND" in r for r in v.reasons), v.reasons


@pytest.mark.parametrize("dw,dh", [(GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID)])
def test_wrong_size_fails(tmp_path, dw, dh):
    text = built_lef().read_text()
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    w, h = float(m.group(1)) + dw, float(m.group(2)) + dh
    v = gate(text[:m.start()] + f"SIZE {fmt(w)} BY {fmt(h)} ;" + text[m.end():], tmp_path)
    assert not v.passed
    assert any(r.startswith("SIZE") and "prBoundary" in r for r in v.reasons), v.reasons
    assert any("SIZE" in r for r in v.reasons if r.startswith("regenerated LEF differs")), v.reasons


@pytest.mark.parametrize("old,new,msg", [
    ("SITE {site} ;", "SITE unithd ;", "SITE unithd is not"),
    ("CLASS CORE ;", "CLASS BLOCK ;", "CLASS BLOCK is not CORE"),
    ("SYMMETRY X Y ;", "SYMMETRY X Y R90 ;", "SYMMETRY"),
])
def test_wrong_macro_attribute_fails(tmp_path, old, new, msg):
    text = built_lef().read_text()
    old = old.format(site=write.site())
    assert old in text
    v = gate(text.replace(old, new, 1), tmp_path)
    assert not v.passed
    assert any(msg in r for r in v.reasons), v.reasons


# ------------------------------------------------------------------ greatest figures, both orders

@pytest.mark.parametrize("big", ["A", "Y"])
def test_greatest_figures_on_unequal_plants(tmp_path, big):
    """Two pins each get an extra square outside the cell (XOR area = off-metal area = its area),
    one 0.34 um and one 0.17 um: the greatest figures name the bigger one, whichever it is."""
    small = "Y" if big == "A" else "A"
    text = built_lef().read_text()
    text = add_rect(text, big, -10.0, 1.0, 0.34)
    text = add_rect(text, small, -5.0, 1.0, 0.17)
    v = gate(text, tmp_path)
    assert not v.passed
    lb, ls = first_pin_layer(text, big), first_pin_layer(text, small)
    assert v.figures["xor_worst"] == f"PIN {big}/{lb}"
    assert v.figures["xor_area_max_um2"] == pytest.approx(0.1156)
    assert v.figures["xor_by_item"][f"PIN {small}/{ls}"] == pytest.approx(0.0289)
    assert v.figures["xor_area_um2"] == pytest.approx(0.1156 + 0.0289)
    assert v.figures["pin_off_metal_worst"] == f"{big}/{lb}"
    assert v.figures["pin_off_metal_max_um2"] == pytest.approx(0.1156)
    assert v.figures["off_metal_by_pin"][f"{small}/{ls}"] == pytest.approx(0.0289)


def test_greatest_helper_both_orders():
    assert diff.greatest({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert diff.greatest({"a": 2.0, "b": 1.0}) == ("a", 2.0)
    assert diff.greatest({"a": 0.0, "b": 0.0}) == ("", 0.0)


def test_compare_is_symmetric():
    text = built_lef().read_text()
    name = cell().name
    a = diff.parse_lef(text)[name]
    b = diff.parse_lef(move_rect(text, signal_pins()[0], GRID, 0))[name]
    ab, ba = diff.compare(a, b, GRID), diff.compare(b, a, GRID)
    assert ab.xor_um2 == ba.xor_um2 and ab.xor_total_um2 > 0


# ------------------------------------------------------------------ garbled inputs

def test_missing_committed_lef_fails(tmp_path):
    v = check.check_cell(cell(), tmp_path / "none.lef", built_gds(), tmp_path / "regen" / "x.lef")
    assert not v.passed
    assert "committed LEF: LEF file missing" in v.reasons[0]


@pytest.mark.parametrize("cut,msg", [
    ("END LIBRARY", "no END LIBRARY (truncated LEF)"),
    ("END {name}", "truncated LEF"),
    ("  END VGND", "truncated LEF"),
])
def test_truncated_lef_fails(tmp_path, cut, msg):
    text = built_lef().read_text()
    cut = cut.format(name=cell().name)
    assert cut in text
    v = gate(text[:text.index(cut)], tmp_path)
    assert not v.passed
    assert msg in v.reasons[0], v.reasons


@pytest.mark.parametrize("where,stmt", [("PIN", "    FOO BAR ;"), ("MACRO", "  PROPERTY x 1 ;"),
                                        ("PORT", "        WIDTH 0.1 ;")])
def test_unparsed_statement_fails(tmp_path, where, stmt):
    text = built_lef().read_text()
    if where == "MACRO":
        anchor = "  SITE "
    elif where == "PIN":
        anchor = "    DIRECTION "
    else:
        anchor = "      LAYER "
    i = text.index(anchor)
    v = gate(text[:i] + stmt + "\n" + text[i:], tmp_path)
    assert not v.passed
    kw = stmt.split()[0]
    assert f"unparsed statement {kw!r}" in v.reasons[0], v.reasons


def test_unreadable_number_fails(tmp_path):
    text = built_lef().read_text()
    v = gate(re.sub(r"RECT ([-\d.]+)", r"RECT x\1", text, count=1), tmp_path)
    assert not v.passed
    assert "not a number" in v.reasons[0]


def test_missing_gds_fails(tmp_path):
    v = gate(built_lef().read_text(), tmp_path, gds=tmp_path / "none.gds")
    assert not v.passed
    assert any("regeneration: GDS missing" in r for r in v.reasons), v.reasons
    assert any("pin-on-metal: GDS missing" in r for r in v.reasons), v.reasons


def test_magic_not_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "emptybin"))
    v = gate(built_lef().read_text(), tmp_path)
    assert not v.passed
    assert any("tool not found on PATH: magic" in r for r in v.reasons), v.reasons


def test_unknown_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    v = gate(built_lef().read_text(), tmp_path)
    assert not v.passed
    assert any("process kit 'nokit' not found" in r for r in v.reasons), v.reasons


def test_gds_without_pin_label_fails(tmp_path):
    """A GDS whose label of one pin is gone: Magic has no port for it, and the pin-on-metal check
    finds no drawn metal carrying the label."""
    import klayout.db as kdb
    pin = signal_pins()[0]
    ly = kdb.Layout()
    ly.read(str(built_gds()))
    top = ly.cell(cell().name)
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string == pin:
                top.shapes(li).erase(s)
    gds = tmp_path / "nolabel.gds"
    ly.write(str(gds))
    v = gate(built_lef().read_text(), tmp_path, gds=gds)
    assert not v.passed
    assert any(f"no port label for pin {pin}" in r for r in v.reasons), v.reasons
    assert any(f"no drawn" in r and f"label {pin}" in r for r in v.reasons), v.reasons


def test_step_with_no_cells_fails(tmp_path):
    from carecomp.flow import Context
    vs = check.run(Context(build=tmp_path, cells=[]))
    assert len(vs) == 1 and not vs[0].passed and "no cells" in vs[0].reasons[0]


def test_merge_refuses_missing_and_duplicate(tmp_path):
    from carecomp.tech import ToolError
    with pytest.raises(ToolError, match="LEF file missing"):
        merge.merge([tmp_path / "none.lef"], tmp_path / "out.lef")
    with pytest.raises(ToolError, match="more than one LEF"):
        merge.merge([built_lef(), built_lef()], tmp_path / "out.lef")


def test_update_views_copies_into_a_cells_copy(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells, ignore=shutil.ignore_patterns("__pycache__"))
    c = cell()
    check.committed_lef(cells, c).write_text("garbage")
    out = check.update_views(BUILD, cells)
    assert check.committed_lef(cells, c) in out
    assert check.committed_lef(cells, c).read_text() == built_lef().read_text()


# ------------------------------------------------------------------ the reader and the Tcl on the kit

def test_kit_inv_2_regenerates_equal_to_the_kit_lef(tmp_path):
    """The kit's hd inv_2 (read from $PDK_ROOT at run time, written to tmp_path only) through
    carecomp/tcl/magic_lef.tcl equals the kit's LEF geometrically; one kit RECT moved one grid
    step differs. Checks the Tcl, the reader and the compare against a LEF written by others."""
    import klayout.db as kdb
    from carecomp import tech, tools
    name = "sky130_fd_sc_hd__inv_2"
    ref = tech.pdk_dir() / "libs.ref" / "sky130_fd_sc_hd"
    ly = kdb.Layout()
    ly.read(str(ref / "gds" / "sky130_fd_sc_hd.gds"))
    out = kdb.Layout()
    out.dbu = ly.dbu
    out.create_cell(name).copy_tree(ly.cell(name))
    gds = tmp_path / "kit_inv_2.gds"
    out.write(str(gds))
    lef = tmp_path / "kit_inv_2.lef"
    ports = ("Y:output:signal:- A:input:signal:- VPWR:inout:power:abutment "
             "VGND:inout:ground:abutment VPB:inout:power:- VNB:inout:ground:-")
    p = tools.magic(write.TCL, tmp_path, env={
        "CC_GDS": str(gds), "CC_CELL": name, "CC_OUT": str(lef), "CC_SITE": "unithd",
        "CC_LEFCLASS": "CORE", "CC_SYMMETRY": "X Y R90", "CC_PORTS": ports}, check=False)
    write.read_log(p.stdout + p.stderr, lef)
    kit = diff.read_macro(ref / "lef" / "sky130_fd_sc_hd.lef", name)
    d = diff.compare(kit, diff.read_macro(lef, name), GRID, ("kit", "regenerated"))
    assert d.same, d.reasons()
    moved = diff.parse_lef(move_rect(lef.read_text(), "A", GRID, 0))[name]
    assert not diff.compare(kit, moved, GRID).same


def _gds_without(tmp_path: Path, folder: str, key: tuple) -> Path:
    """A copy of a built cell GDS with one layer's shapes removed."""
    import klayout.db as kdb
    c = load(folder, ROOT / "cells")
    ly = kdb.Layout()
    ly.read(str(BUILD / "cells" / folder / f"{c.name}.gds"))
    li = ly.find_layer(*key)
    assert li is not None, f"{folder} has no layer {key}"
    ly.cell(c.name).shapes(li).clear()
    out = tmp_path / f"{folder}_no_{key[0]}_{key[1]}.gds"
    ly.write(str(out))
    return out


def test_tap_well_pins_are_on_their_net_through_the_taps(tmp_path):
    """The tap cell's VPWR/VGND ports include the n-well and substrate (joined through its taps).
    With the taps (65/44) removed from the GDS the wells belong to no labelled net: the
    pin-on-metal check fails on both well shapes (the committed LEF still lists them)."""
    from carecomp.lef import onmetal
    from carecomp.tech import layer
    tap = load("tap_1", ROOT / "cells")
    committed = check.committed_lef(ROOT / "cells", tap)
    macro = diff.read_macro(committed, tap.name)
    assert "nwell" in macro.pins["VPWR"].layers and "pwell" in macro.pins["VGND"].layers
    areas, why = onmetal.off_metal(macro, onmetal.gds_nets(BUILD / "cells" / "tap_1" / f"{tap.name}.gds", tap.name))
    assert not why and not any(areas.values()), why
    areas, why = onmetal.off_metal(macro, onmetal.gds_nets(_gds_without(tmp_path, "tap_1", layer("tap")), tap.name))
    assert areas["VPWR/nwell"] > 0 and areas["VGND/pwell"] > 0
    assert areas["VPWR/met1"] == 0 and areas["VGND/met1"] == 0
    assert any("VPWR/nwell: no drawn nwell carries the label VPWR" in r for r in why), why


@pytest.mark.parametrize("edge", [0, 1, 2, 3], ids=["left", "bottom", "right", "top"])
def test_pin_on_metal_limit_each_side(edge):
    """The input pin's RECT (Magic writes all of its net's li1, one RECT here): one edge moved out
    by one grid step puts 0.005 um x the edge length off the metal (fails); moved in by one grid
    step it stays on the metal (passes)."""
    from carecomp.lef import onmetal
    pin = cell().inputs[0]
    text = built_lef().read_text()
    macro = diff.parse_lef(text)[cell().name]
    (lay, polys), = macro.pins[pin].layers.items()
    assert len(polys) == 1, f"PIN {pin} has {len(polys)} shapes"
    xs, ys = [p[0] for p in polys[0]], [p[1] for p in polys[0]]
    box = [min(xs), min(ys), max(xs), max(ys)]
    nets = onmetal.gds_nets(built_gds(), cell().name)
    sign = -1 if edge < 2 else 1                  # outward: left/bottom down, right/top up
    for step, fails in ((sign * GRID, True), (-sign * GRID, False)):
        b = list(box)
        b[edge] = round(b[edge] + step, 3)
        x1, y1, x2, y2 = b
        macro.pins[pin].layers[lay] = [[(x1, y1), (x2, y1), (x2, y2), (x1, y2)]]
        areas, why = onmetal.off_metal(macro, nets)
        length = (y2 - y1) if edge in (0, 2) else (x2 - x1)
        if fails:
            assert areas[f"{pin}/{lay}"] == pytest.approx(GRID * length, abs=1e-6), areas
            assert any(f"PIN {pin}/{lay}" in r for r in why), why
        else:
            assert areas[f"{pin}/{lay}"] == 0 and not why, why


# ------------------------------------------------------------------ (d) signal pins on the pin layer alone

from carecomp.lef import pinlayer  # noqa: E402

MET1_CASE = ROOT / "tests" / "cases" / "lef" / "mux2tg_1_a0_on_met1.lef"


def committed_text(folder: str) -> str:
    return check.committed_lef(ROOT / "cells", load(folder, ROOT / "cells")).read_text()


def layer_reasons(text: str, folder: str = CELL) -> list:
    c = load(folder, ROOT / "cells")
    return pinlayer.reasons(diff.parse_lef(text)[c.name], c)


def test_pin_layer_is_the_rule_table_s():
    from carecomp.tech import template
    assert pinlayer.pin_layer() == template()["pin_layer"] == "li1"


@pytest.mark.parametrize("folder", [c.folder for c in all_cells(ROOT / "cells")])
def test_committed_lefs_have_signal_pins_on_li1_only(folder):
    """Every committed cell LEF (inv_2 and buf_4 among them) passes (d); power pins on met1 and
    the body pins on the wells are not signal pins."""
    assert layer_reasons(committed_text(folder), folder) == []


@pytest.mark.parametrize("pin", ["A", "Y"])
def test_signal_pin_moved_to_met1_fails(pin):
    text = edit_pin(committed_text(CELL), pin, lambda b: b.replace("LAYER li1 ;", "LAYER met1 ;"))
    r = layer_reasons(text)
    assert any(f"PIN {pin} has PORT shapes on met1" in x for x in r), r
    assert any(f"PIN {pin} has no PORT shape on li1" in x for x in r), r
    assert all(f"PIN {pin} " in x for x in r), r          # the other pin is not blamed


def test_signal_pin_with_an_extra_met1_port_fails():
    """li1 kept, one met1 PORT added: the met1 shape alone fails the pin."""
    def f(block):
        return block.replace("    END\n", "    END\n    PORT\n      LAYER met1 ;\n"
                             "        RECT 0.100 1.200 0.400 1.500 ;\n    END\n", 1)
    r = layer_reasons(edit_pin(committed_text(CELL), "A", f))
    assert r == ["PIN A has PORT shapes on met1: signal pins are on li1 only (rule table pin_layer)"], r


def test_signal_pin_with_li1_only_passes():
    """The same pin with its li1 PORT doubled (two PORTs, both li1) passes."""
    def f(block):
        m = re.search(r"    PORT\n.*?    END\n", block, re.S)
        return block[:m.end()] + m.group(0) + block[m.end():]
    text = edit_pin(committed_text(CELL), "A", f)
    assert text.count("PORT") == committed_text(CELL).count("PORT") + 1
    assert layer_reasons(text) == []


def test_power_pin_on_li1_is_not_checked_here():
    """VGND is a ground pin: its layer is the rail's, not the pin layer's (no reason from (d))."""
    text = edit_pin(committed_text(CELL), "VGND", lambda b: b.replace("LAYER met1 ;", "LAYER li1 ;"))
    assert layer_reasons(text) == []


def test_pin_without_geometry_fails():
    """A signal pin whose only LAYER has no shape: nothing on li1."""
    text = edit_pin(committed_text(CELL), "Y", lambda b: re.sub(r"\n\s*RECT [^;]*;", "", b))
    r = layer_reasons(text)
    assert r == ["PIN Y has no PORT shape on li1 (rule table pin_layer)"], r


def test_mux2tg_1_a0_on_met1_fails():
    """mux2tg_1's first LEF (A0 joined on met1, its PORT on met1) fails; its other pins do not."""
    r = pinlayer.check_file(MET1_CASE, load("mux2tg_1", ROOT / "cells"))
    assert len(r) == 2 and all(x.startswith("PIN A0 ") for x in r), r


@pytest.mark.parametrize("cut", ["END LIBRARY", "  END A"])
def test_pin_layer_on_garbled_lef_raises(tmp_path, cut):
    text = committed_text(CELL)
    p = tmp_path / "x.lef"
    p.write_text(text[:text.index(cut)])
    with pytest.raises(diff.LefError, match="truncated LEF"):
        pinlayer.check_file(p, cell())
    with pytest.raises(diff.LefError, match="LEF file missing"):
        pinlayer.check_file(tmp_path / "none.lef", cell())


def test_rule_table_without_pin_layer_raises(monkeypatch):
    from carecomp.tech import ToolError
    monkeypatch.setattr(pinlayer, "template", lambda: {"grid": 0.005})
    with pytest.raises(ToolError, match="no pin_layer"):
        pinlayer.pin_layer()


def test_gate_fails_a_committed_lef_with_a_met1_signal_pin(tmp_path):
    """Through check_cell on the built inv_2: the committed LEF with Y on met1 fails with (d)."""
    text = edit_pin(built_lef().read_text(), "Y", lambda b: b.replace("LAYER li1 ;", "LAYER met1 ;"))
    v = gate(text, tmp_path)
    assert not v.passed
    assert any(r.startswith("pin layer: PIN Y has PORT shapes on met1") for r in v.reasons), v.reasons
    assert not any(r.startswith("pin layer (regenerated LEF)") for r in v.reasons), v.reasons


def test_gate_on_mux2tg_1_first_lef_fails(tmp_path):
    """The step on the built mux2tg_1 GDS with its first LEF committed fails on A0's pin layer."""
    c = load("mux2tg_1", ROOT / "cells")
    gds = BUILD / "cells" / c.folder / f"{c.name}.gds"
    if not gds.is_file():
        pytest.fail(f"no built GDS {gds}: run `make flow` first")
    v = check.check_cell(c, MET1_CASE, gds, tmp_path / "regen" / "x.lef")
    assert not v.passed
    assert any(r.startswith("pin layer: PIN A0 has PORT shapes on met1") for r in v.reasons), v.reasons


def mux_gds() -> tuple:
    c = load("mux2tg_1", ROOT / "cells")
    gds = BUILD / "cells" / c.folder / f"{c.name}.gds"
    if not gds.is_file():
        pytest.fail(f"no built GDS {gds}: run `make flow` first")
    return c, gds


def test_pin_joined_through_a_poly_jumper_is_on_its_net():
    """mux2tg_1's A1 is labelled on the li1 above its poly jumper; the li1 below it is A1 through
    licon1 - poly - licon1, so its PORT shapes there lie on the net (no off-metal area)."""
    c, gds = mux_gds()
    mine = diff.read_macro(check.committed_lef(ROOT / "cells", c), c.name)
    areas, why = onmetal.off_metal(mine, onmetal.gds_nets(gds, c.name))
    assert why == [] and areas["A1/li1"] == 0, why


def test_pin_piece_cut_from_its_jumper_is_off_the_net(tmp_path):
    """The same GDS with the jumper's licon1 squares erased (x beyond the diffusion): the li1
    below the jumper is no longer A1, and the committed PORT shapes there are off its metal."""
    import klayout.db as kdb
    from carecomp.tech import layer
    c, gds = mux_gds()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(c.name)
    li = ly.find_layer(*layer("licon1"))
    cut = [s for s in top.shapes(li).each() if s.bbox().center().x * ly.dbu > 1.4]
    assert len(cut) == 2, "the jumper has two licon1 squares right of the diffusion"
    for s in cut:
        top.shapes(li).erase(s)
    out = tmp_path / "cut.gds"
    ly.write(str(out))
    mine = diff.read_macro(check.committed_lef(ROOT / "cells", c), c.name)
    areas, why = onmetal.off_metal(mine, onmetal.gds_nets(out, c.name))
    assert areas["A1/li1"] > 0 and any("PIN A1/li1" in r and "off the drawn li1" in r for r in why), why
    assert all(a == 0 for k, a in areas.items() if k != "A1/li1"), areas
