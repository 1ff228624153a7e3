"""The gds step (carecomp.layout.build): every cell drawn from its layout.py, checked against the
template (grid, layers, boundary and area id on the cell box, whole sites), and the tap
sandwiches and the mirrored abutment array written.

Planted cases are small synthetic cells drawn with carecomp.layout.prims in tmp_path: an
edge just off the 5 nm grid (and the same edge on the grid), a missing or shrunk area id, a
width one grid step off a whole number of sites (both sides), a layer outside the template.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from carecomp import tech
from carecomp.cells import all_cells, load
from carecomp.flow import Context
from carecomp.layout import build, prims as P
from conftest import BUILD, ROOT

CELLS = all_cells(ROOT / "cells")
SITE = float(tech.template()["site"]["width"])
ROW = float(tech.template()["row_height"])


# ---------------------------------------------------------------------------------------
# helpers

def synthetic(tmp_path: Path, name: str = "syn", sites: int = 1, width: float | None = None,
              extra: list = (), areaid: tuple | None = None, boundary: bool = True) -> Path:
    """A minimal cell: boundary, area id (or the given box, or none when areaid=()), one met1
    rail, plus extra rectangles [(layer name or (l, d), x0, y0, x1, y1)] in um."""
    lay = build.new_layout()
    c = lay.create_cell(name)
    w = width if width is not None else sites * SITE
    if boundary:
        P.rect(c, "prBoundary", 0, 0, w, ROW)
    if areaid is None:
        P.rect(c, "areaid_sc", 0, 0, w, ROW)
    elif areaid:
        P.rect(c, "areaid_sc", *areaid)
    P.rect(c, "met1", 0, -0.24, w, 0.24)
    for lname, x0, y0, x1, y1 in extra:
        if isinstance(lname, tuple):
            c.shapes(lay.layer(*lname)).insert(kdb.Box(P.dbu(x0), P.dbu(y0), P.dbu(x1), P.dbu(y1)))
        else:
            P.rect(c, lname, x0, y0, x1, y1)
    out = tmp_path / f"{name}.gds"
    build.write(lay, c, out)
    return out


def check(path: Path, name: str = "syn"):
    return build.check_gds(path, name)


def spice_devices(cell) -> int:
    text = cell.file(".spice").read_text()
    return sum(1 for line in text.splitlines() if re.match(r"^\s*X", line))


# ---------------------------------------------------------------------------------------
# the built cells

@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.folder)
def test_built_cell_gds_passes(built, cell):
    v = build.check_gds(BUILD / "cells" / cell.folder / f"{cell.name}.gds", cell.name, cell)
    assert v.passed, v.reasons
    assert v.figures["sites"] == int(v.figures["sites"]) >= 1
    assert abs(v.figures["width_um"] - v.figures["sites"] * SITE) < 1e-9


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.folder)
def test_drawn_gates_equal_schematic_devices(built, cell):
    """Gates drawn (poly over diffusion) = X lines of the hand-written schematic."""
    v = build.check_gds(BUILD / "cells" / cell.folder / f"{cell.name}.gds", cell.name, cell)
    assert v.figures["devices"] == spice_devices(cell)


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.folder)
def test_schematic_pins_in_canonical_order(cell):
    text = cell.file(".spice").read_text()
    m = re.search(rf"^\.subckt\s+{cell.name}\s+(.*)$", text, re.M | re.I)
    assert m, f"no .subckt {cell.name} line"
    assert m.group(1).split() == cell.pin_names
    for line in text.splitlines():
        if re.match(r"^\s*X", line):
            model = line.split()[5]
            assert model in tech.template()["devices"], line
            assert re.search(r"\bw=[0-9.]+\s+l=0\.15\b", line), line


KIT_BIAS_ORDER = ["VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.folder)
def test_pin_order_is_the_kits(cell):
    """cell.yaml, the .subckt line and the Verilog port list follow the kit's order: inputs, then
    VGND VNB VPB VPWR (those the cell has), then outputs (sky130_fd_sc_hd__inv_2 is
    `A VGND VNB VPB VPWR Y`)."""
    want = cell.inputs + [p for p in KIT_BIAS_ORDER if p in cell.pin_names] + cell.outputs
    assert cell.pin_names == want
    v = cell.file(".v").read_text()
    m = re.search(rf"^\s*module\s+{cell.name}\s*\(([^)]*)\)", v, re.M)
    assert m, f"no module {cell.name} port list"
    assert [x.strip() for x in m.group(1).split(",")] == want


KIT_TWIN = {"inv_2": "inv_2", "buf_4": "buf_4", "fill_1": "fill_1", "tap_1": "tapvpwrvgnd_1", "fa_1": "fa_1"}


@pytest.mark.parametrize("folder", sorted(KIT_TWIN))
def test_pin_order_equals_the_kit_twin(folder):
    """Our .subckt line names its ports in the order of the kit's cell of the same job, read from
    the kit's SPICE file under $PDK_ROOT at run time."""
    kit = tech.kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    m = re.search(rf"^\.subckt\s+sky130_fd_sc_hd__{KIT_TWIN[folder]}\s+(.*)$", kit, re.M)
    assert m, f"no kit cell {KIT_TWIN[folder]}"
    assert load(folder, ROOT / "cells").pin_names == m.group(1).split()


def test_pin_order_rule_fails_on_the_old_order():
    """The rule above rejects the old order (outputs first, VPWR VGND VPB VNB)."""
    inv = load("inv_2", ROOT / "cells")
    old = ["Y", "A", "VPWR", "VGND", "VPB", "VNB"]
    want = inv.inputs + [p for p in KIT_BIAS_ORDER if p in inv.pin_names] + inv.outputs
    assert old != want


def test_step_writes_every_cell_and_structure(tmp_path):
    ctx = Context(build=tmp_path, cells=list(CELLS), cells_dir=ROOT / "cells")
    vs = build.run(ctx)
    subjects = {v.subject: v for v in vs}
    logic = [c for c in CELLS if c.kind != "tap"]
    assert set(subjects) == {c.name for c in CELLS} | {f"tit_{c.folder}" for c in logic} | {"abut_array"}
    assert all(v.passed for v in vs), [v.line() for v in vs if not v.passed]
    for c in CELLS:
        assert ctx.gds(c).is_file()


def test_gds_is_deterministic(tmp_path):
    inv = load("inv_2", ROOT / "cells")
    a = build.write_cell(Context(build=tmp_path / "a", cells=[inv], cells_dir=ROOT / "cells"), inv)
    b = build.write_cell(Context(build=tmp_path / "b", cells=[inv], cells_dir=ROOT / "cells"), inv)
    assert a.read_bytes() == b.read_bytes()


def test_arrays_layout(tmp_path):
    """tit_<cell> is tap | cell | tap; abut_array has two rows, the second mirrored (MX) with its
    VPWR on the first row's VPWR line; both start and end with the tap."""
    cells = [load(f, ROOT / "cells") for f in ("inv_2", "buf_4")]      # no tap in ctx.cells
    ctx = Context(build=tmp_path, cells=cells, cells_dir=ROOT / "cells")
    got = dict(build.arrays(ctx))
    assert set(got) == {"tit_inv_2", "tit_buf_4", "abut_array"}
    lay = kdb.Layout()
    lay.read(str(got["tit_inv_2"]))
    top = lay.cell("tit_inv_2")
    order = sorted((i.trans.disp.x, lay.cell(i.cell_index).name) for i in top.each_inst())
    assert [n for _, n in order] == [tech.cell_name(f) for f in ("tap_1", "inv_2", "tap_1")]
    assert [x for x, _ in order] == [0, 480, 480 + 1440]          # tap_1 is one site, inv_2 three
    lay = kdb.Layout()
    lay.read(str(got["abut_array"]))
    top = lay.cell("abut_array")
    rows = {}
    for i in top.each_inst():
        rows.setdefault((i.trans.is_mirror(), i.trans.disp.y), []).append(
            (i.trans.disp.x, lay.cell(i.cell_index).name))
    assert set(rows) == {(False, 0), (True, 2 * 3330)}
    for r in rows.values():
        names = [n for _, n in sorted(r)]
        assert names[0] == names[-1] == tech.cell_name("tap_1")
        assert names[1:-1] == [tech.cell_name("inv_2"), tech.cell_name("buf_4")]
    bb = top.dbbox()
    assert bb.top > 2 * ROW - 0.5     # the second row lies above the first


def test_every_pair_abuts_in_any_order_and_flip(tmp_path):
    """Every ordered pair of cells, each plain or flipped, between taps, rows alternately
    mirrored: both DRC gates report zero (the fixed well, implant, npc and rail edges)."""
    from carecomp.drc.klayout import klayout_drc
    from carecomp.drc.magic import magic_drc
    ctx = Context(build=tmp_path, cells=list(CELLS), cells_dir=ROOT / "cells")
    top, path = build.pairs(ctx, tmp_path / "pairs.gds")
    lay = kdb.Layout()
    lay.read(str(path))
    assert lay.cell(top).child_instances() == 4 * 4 * len(CELLS) ** 2
    for gate in (magic_drc, klayout_drc):
        v = gate(path, top, tmp_path / gate.__name__)
        assert v.passed, v.line()


# ---------------------------------------------------------------------------------------
# planted synthetic cells: each kind of miss, and the case just inside

def test_clean_synthetic_passes(tmp_path):
    v = check(synthetic(tmp_path))
    assert v.passed, v.reasons
    assert v.figures == {"width_um": 0.48, "sites": 1.0, "devices": 0}


@pytest.mark.parametrize("x0", [0.102, 0.098, -0.002])
def test_off_grid_edge_fails(tmp_path, x0):
    v = check(synthetic(tmp_path, extra=[("li1", x0, 1.0, 0.3, 1.3)]))
    assert not v.passed
    assert any("off the 0.005 um grid" in r and "67/20" in r for r in v.reasons), v.reasons


@pytest.mark.parametrize("x0", [0.105, 0.095, -0.005])
def test_on_grid_edge_passes(tmp_path, x0):
    v = check(synthetic(tmp_path, extra=[("li1", x0, 1.0, 0.3, 1.3)]))
    assert v.passed, v.reasons


def test_off_grid_label_fails(tmp_path):
    p = synthetic(tmp_path)
    lay = kdb.Layout()
    lay.read(str(p))
    c = lay.cell("syn")
    c.shapes(lay.layer(67, 5)).insert(kdb.Text("A", kdb.Trans(242, 1000)))
    lay.write(str(p))
    v = check(p)
    assert not v.passed and any("67/5" in r for r in v.reasons), v.reasons


def test_off_grid_instance_fails(tmp_path):
    """An array instance placed one nm off the grid is caught in the structure check."""
    p = synthetic(tmp_path)
    lay = kdb.Layout()
    lay.read(str(p))
    top = lay.create_cell("arr")
    top.insert(kdb.CellInstArray(lay.cell("syn").cell_index(), kdb.Trans(481, 0)))
    top.insert(kdb.CellInstArray(lay.cell("syn").cell_index(), kdb.Trans(0, 0)))
    lay.write(str(p))
    v = build.check_array(p, "arr")
    assert not v.passed and any("off the grid" in r for r in v.reasons), v.reasons


def test_missing_areaid_fails(tmp_path):
    v = check(synthetic(tmp_path, areaid=()))
    assert not v.passed and any("no areaid.standardc" in r for r in v.reasons), v.reasons


@pytest.mark.parametrize("box", [(0, 0, 0.475, ROW), (0.005, 0, 0.48, ROW), (0, 0, 0.48, ROW - 0.005),
                                 (0, 0, 0.485, ROW), (0, -0.005, 0.48, ROW)])
def test_areaid_off_the_cell_box_fails(tmp_path, box):
    v = check(synthetic(tmp_path, areaid=box))
    assert not v.passed and any("areaid.standardc is" in r for r in v.reasons), v.reasons


def test_missing_boundary_fails(tmp_path):
    v = check(synthetic(tmp_path, boundary=False))
    assert not v.passed and any("no prBoundary" in r for r in v.reasons), v.reasons


@pytest.mark.parametrize("width", [0.475, 0.485, 0.955, 0.965])
def test_width_off_whole_sites_fails(tmp_path, width):
    v = check(synthetic(tmp_path, width=width))
    assert not v.passed and any("not a whole number" in r for r in v.reasons), v.reasons


@pytest.mark.parametrize("width,sites", [(0.48, 1), (0.96, 2), (3.84, 8)])
def test_width_whole_sites_passes(tmp_path, width, sites):
    v = check(synthetic(tmp_path, width=width))
    assert v.passed, v.reasons
    assert v.figures["sites"] == sites and v.figures["width_um"] == width


def test_foreign_layer_fails(tmp_path):
    """hvtp (78/44) is not a template layer: pfets are plain pfet_01v8."""
    v = check(synthetic(tmp_path, extra=[((78, 44), 0.0, 1.7, 0.48, 3.3)]))
    assert not v.passed and any("(78, 44)" in r for r in v.reasons), v.reasons


def test_missing_gds_and_top_fail(tmp_path):
    v = build.check_gds(tmp_path / "none.gds", "syn")
    assert not v.passed and "GDS not written" in v.reasons[0]
    p = synthetic(tmp_path)
    v = build.check_gds(p, "other")
    assert not v.passed and "top cell other not in" in v.reasons[0]
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(p.read_bytes()[:40])
    v = build.check_gds(bad, "syn")
    assert not v.passed and "unreadable GDS" in v.reasons[0]


def test_cell_rules_against_cell_yaml(tmp_path):
    """The inv_2 drawing with a tap shape added, or a pin label dropped, fails."""
    inv = load("inv_2", ROOT / "cells")
    lay = build.new_layout()
    c = build.draw_into(lay, ROOT / "cells", "inv_2")
    P.rect(c, "tap", 0.5, 0.3, 0.7, 0.6)
    v = build.check_layout(lay, c, inv.name, cell=inv)
    assert not v.passed and any("tap (65/44)" in r for r in v.reasons), v.reasons
    lay = build.new_layout()
    c = build.draw_into(lay, ROOT / "cells", "inv_2")
    li = lay.find_layer(*tech.layer("li1_label"))
    for s in list(c.shapes(li).each()):
        if s.text.string == "Y":
            c.shapes(li).erase(s)
    v = build.check_layout(lay, c, inv.name, cell=inv)
    assert not v.passed and any("pin labels" in r for r in v.reasons), v.reasons


def test_fill_with_a_gate_fails(tmp_path):
    fill = load("fill_1", ROOT / "cells")
    lay = build.new_layout()
    c = build.draw_into(lay, ROOT / "cells", "fill_1")
    P.rect(c, "diff", 0.1, 0.5, 0.4, 1.0)
    P.rect(c, "poly", 0.175, 0.37, 0.325, 1.13)
    v = build.check_layout(lay, c, fill.name, cell=fill)
    assert not v.passed and any("must have none" in r for r in v.reasons), v.reasons
    assert v.figures["devices"] == 1


# ---------------------------------------------------------------------------------------
# missing inputs

def copy_cells(tmp_path: Path) -> Path:
    d = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", d, ignore=shutil.ignore_patterns("__pycache__"))
    return d


def test_missing_layout_py_fails_clearly(tmp_path):
    d = copy_cells(tmp_path)
    (d / "inv_2" / "layout.py").unlink()
    ctx = Context(build=tmp_path / "b", cells=all_cells(d), cells_dir=d)
    vs = {v.subject: v for v in build.run(ctx)}
    v = vs[tech.cell_name("inv_2")]
    assert not v.passed
    assert "no layout generator for inv_2" in v.reasons[0] and "layout.py is missing" in v.reasons[0]
    assert not vs["tit_inv_2"].passed and not vs["abut_array"].passed
    assert vs[tech.cell_name("buf_4")].passed and vs["tit_buf_4"].passed   # the rest still built


def test_missing_tap_fails_clearly(tmp_path):
    d = copy_cells(tmp_path)
    shutil.rmtree(d / "tap_1")
    cells = all_cells(d)
    ctx = Context(build=tmp_path / "b", cells=cells, cells_dir=d)
    vs = {v.subject: v for v in build.run(ctx)}
    assert not vs["abut_array"].passed and "no tap cell" in vs["abut_array"].reasons[0]


def test_generator_drawing_the_wrong_name_fails(tmp_path):
    d = copy_cells(tmp_path)
    f = d / "fill_1" / "layout.py"
    f.write_text(f.read_text().replace('FOLDER = "fill_1"', 'FOLDER = "fill_2"'))
    ctx = Context(build=tmp_path / "b", cells=[load("fill_1", d)], cells_dir=d)
    v = build.run(ctx)[0]
    assert not v.passed and "expected 'carecomp_sc__fill_1'" in v.reasons[0], v.reasons
