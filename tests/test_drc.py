"""The two DRC gates: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid).

Planted layouts are made at test time in tmp_path from the built tap sandwich of inv_2
(BUILD/arrays/tit_inv_2.gds) with klayout.db: two isolated rectangles far above the cell with a
gap just under / at the spacing rule, an edge just off the 5 nm grid, a fault in one of several
arrays. Garbled reports are fed to the parsers and, through a stand-in tool run, to the gates.
"""
from __future__ import annotations

import subprocess
import sys
import types
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb
import pytest

from carecomp import flow, spec
from carecomp import tech
from carecomp.cells import all_cells, load
from carecomp.drc import klayout as kl
from carecomp.drc import magic as mg
from carecomp.tech import ToolError
from carecomp.verdict import Verdict
from conftest import BUILD

GATES = {"drc_magic": mg.magic_drc, "drc_klayout": kl.klayout_drc}
BASE_TOP = "tit_inv_2"
# spacing rules of the kit (SKY130 periphery rules li.3 and m1.2), um; the rule names each gate uses
SPACING = {"li1": (0.17, "li.3", "li.3"), "met1": (0.14, "met1.2", "m1.2")}
LAYER = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}


def base_gds() -> Path:
    p = BUILD / "arrays" / f"{BASE_TOP}.gds"
    assert p.is_file(), f"built array missing: {p} (run `make flow` first)"
    return p


def planted(tmp_path: Path, top: str, boxes: list, src: Path | None = None) -> Path:
    """A copy of the built tap sandwich renamed `top`, with extra boxes [(layer, x0, y0, x1, y1)]
    in dbu placed relative to a point 2 um above the cell's top edge (on the 5 nm grid)."""
    lay = kdb.Layout()
    lay.read(str(src or base_gds()))
    cell = lay.cell(BASE_TOP) if src is None else lay.top_cell()
    bb = cell.bbox()
    ox, oy = (bb.left // 5) * 5 + 1000, (bb.top // 5) * 5 + 2000
    for name, x0, y0, x1, y1 in boxes:
        cell.shapes(lay.layer(*LAYER[name])).insert(kdb.Box(ox + x0, oy + y0, ox + x1, oy + y1))
    cell.name = top
    out = tmp_path / f"{top}.gds"
    lay.write(str(out))
    return out


def gap_pair(layer: str, gap_dbu: int) -> list:
    """Two 0.5 x 0.5 um rectangles side by side, gap_dbu apart (area well over the minimum)."""
    return [(layer, 0, 0, 500, 500), (layer, 500 + gap_dbu, 0, 1000 + gap_dbu, 500)]


def rule_hits(v: Verdict, rule: str) -> int:
    return sum(n for r, n in v.figures.get("rules", {}).items() if rule in r)


# ---- the built cells --------------------------------------------------------------------------

@pytest.mark.parametrize("step", list(GATES))
def test_built_cells_and_arrays_pass(step):
    subjects = [f"tit_{c.folder}" for c in all_cells() if c.kind != "tap"] + [mg.ABUT_ARRAY]
    for s in subjects:
        p = flow.verdict_path(BUILD, step, s)
        assert p.is_file(), f"{step}: no verdict for {s} under {BUILD} (run `make flow`)"
        v = Verdict.read(p)
        assert v.passed and v.figures["violations"] == 0, v.line()
        assert Path(v.report).is_file(), f"{step} {s}: report {v.report} missing"
        if step == "drc_klayout":
            assert v.figures["categories"] > 0


# ---- spacing just under and at the rule, each layer, both gates ------------------------------

@pytest.mark.parametrize("layer", list(SPACING))
@pytest.mark.parametrize("side", ["under", "at"])
def test_spacing_limit(tmp_path, layer, side):
    rule_um, magic_rule, klayout_rule = SPACING[layer]
    gap = int(round(rule_um * 1000)) - (5 if side == "under" else 0)     # 0.165 / 0.17, 0.135 / 0.14
    gds = planted(tmp_path, "plant", gap_pair(layer, gap))
    vm = mg.magic_drc(gds, "plant", tmp_path / "magic")
    vk = kl.klayout_drc(gds, "plant", tmp_path / "klayout")
    if side == "under":
        assert not vm.passed and rule_hits(vm, magic_rule) >= 1, vm.line()
        assert not vk.passed and rule_hits(vk, klayout_rule) == 1, vk.line()
        assert vm.figures["violations"] == sum(vm.figures["rules"].values())
    else:
        assert vm.passed and vm.figures["violations"] == 0, vm.line()
        assert vk.passed and vk.figures["violations"] == 0 and vk.figures["categories"] > 0, vk.line()


# ---- width just under and at the rule, each layer, both gates -------

# width rules of the kit (SKY130 periphery rules li.1 and m1.1), um; the rule names each gate uses
WIDTH = {"li1": (0.17, "li.1", "li.1"), "met1": (0.14, "met1.1", "m1.1")}


@pytest.mark.parametrize("layer", list(WIDTH))
@pytest.mark.parametrize("side", ["under", "at"])
def test_width_limit(tmp_path, layer, side):
    """One 2 um long wire 5 nm narrower than the width rule fails both gates on that rule; at the
    rule it passes both (its area is well over the minimum area either way)."""
    rule_um, magic_rule, klayout_rule = WIDTH[layer]
    w = int(round(rule_um * 1000)) - (5 if side == "under" else 0)
    gds = planted(tmp_path, "plantw", [(layer, 0, 0, w, 2000)])
    vm = mg.magic_drc(gds, "plantw", tmp_path / "magic")
    vk = kl.klayout_drc(gds, "plantw", tmp_path / "klayout")
    if side == "under":
        assert not vm.passed and rule_hits(vm, magic_rule) >= 1, vm.line()
        assert not vk.passed and rule_hits(vk, klayout_rule) >= 1, vk.line()
        assert set(vk.figures["rules"]) == {klayout_rule}, vk.figures["rules"]
    else:
        assert vm.passed and vm.figures["violations"] == 0, vm.line()
        assert vk.passed and vk.figures["violations"] == 0 and vk.figures["categories"] > 0, vk.line()


@pytest.mark.parametrize("shift_dbu,ok", [(2, False), (5, True)])
def test_off_grid_edge(tmp_path, shift_dbu, ok):
    """An edge at x = n*0.005 + 0.002 fails the KLayout deck (and Magic's snap warning); the next
    grid point passes."""
    gds = planted(tmp_path, "grid", [("met1", shift_dbu, 0, 600, 500)])
    vk = kl.klayout_drc(gds, "grid", tmp_path / "klayout")
    vm = mg.magic_drc(gds, "grid", tmp_path / "magic")
    assert vk.passed is ok and vm.passed is ok, (vk.line(), vm.line())
    if not ok:
        assert any("OFFGRID" in r for r in vk.figures["rules"]), vk.line()
        assert vm.figures["offgrid_snapped"] >= 1 and any("grid" in r for r in vm.reasons)


# ---- one planted array among clean ones ---------------------------------------------------------

def _fake_arrays(monkeypatch, table):
    mod = types.ModuleType("carecomp.layout.build")
    mod.arrays = lambda ctx: list(table)
    monkeypatch.setitem(sys.modules, "carecomp.layout.build", mod)


@pytest.mark.parametrize("step", list(GATES))
def test_one_planted_array_fails_the_rest_pass(tmp_path, monkeypatch, step):
    bad = planted(tmp_path, "tit_buf_4", gap_pair("li1", 165))
    _fake_arrays(monkeypatch, [("tit_inv_2", base_gds()), ("tit_buf_4", bad),
                               (mg.ABUT_ARRAY, BUILD / "arrays" / f"{mg.ABUT_ARRAY}.gds")])
    ctx = flow.Context(build=tmp_path / "b", cells=[load("inv_2"), load("buf_4")], jobs=3)
    vs = {v.subject: v for v in (mg.run(ctx) if step == "drc_magic" else kl.run(ctx))}
    assert set(vs) == {"tit_inv_2", "tit_buf_4", mg.ABUT_ARRAY}
    assert not vs["tit_buf_4"].passed, vs["tit_buf_4"].line()
    assert vs["tit_inv_2"].passed, vs["tit_inv_2"].line()
    assert vs[mg.ABUT_ARRAY].passed, vs[mg.ABUT_ARRAY].line()


def test_one_planted_instance_in_the_abutment_array(tmp_path):
    """One instance of inv_2 in the built two-row array is swapped for a copy with a met2 gap of
    0.135 um (rule 0.14; no cell draws met2): both gates fail, and every error lies in that
    instance while the other instances of the same cell stay clean."""
    lay = kdb.Layout()
    lay.read(str(BUILD / "arrays" / f"{mg.ABUT_ARRAY}.gds"))
    top = lay.cell(mg.ABUT_ARRAY)
    inv = lay.cell(load("inv_2").name)
    insts = [i for i in top.each_inst() if i.cell_index == inv.cell_index()]
    assert len(insts) >= 2, "the abutment array should hold inv_2 in both rows"
    bad = inv.dup()
    bad.name = "inv_2_planted"
    m2 = lay.layer(*LAYER["met2"])
    bad.shapes(m2).insert(kdb.Box(300, 1200, 600, 1700))
    bad.shapes(m2).insert(kdb.Box(735, 1200, 1035, 1700))
    victim = max(insts, key=lambda i: i.trans.disp.y)            # the mirrored row's inv_2
    victim.cell_index = bad.cell_index()
    vbox = victim.dbbox()
    gds = tmp_path / "abut_planted.gds"
    lay.write(str(gds))

    vm = mg.magic_drc(gds, mg.ABUT_ARRAY, tmp_path / "magic")
    assert not vm.passed and rule_hits(vm, "met2.2") >= 1, vm.line()
    assert set(vm.figures["rules"]) == {r for r in vm.figures["rules"] if "met2" in r}, vm.figures
    lst = mg.parse_listing((tmp_path / "magic" / mg.LISTING).read_text(), mg.ABUT_ARRAY)
    for x0, y0, x1, y1 in lst.first.values():
        assert vbox.contains(kdb.DPoint(x0, y0)) and vbox.contains(kdb.DPoint(x1, y1)), (lst.first, vbox)

    vk = kl.klayout_drc(gds, mg.ABUT_ARRAY, tmp_path / "klayout")
    assert not vk.passed and set(vk.figures["rules"]) == {"m2.2"}, vk.line()
    root = ET.parse(vk.report).getroot()
    cells = {(it.findtext("cell") or "").strip() for it in root.iter("item")}
    assert cells == {"inv_2_planted"}, cells          # reported in the planted cell alone


def test_missing_array_and_unlistable_arrays_fail(tmp_path, monkeypatch):
    ctx = flow.Context(build=tmp_path / "b", cells=[load("inv_2")], jobs=1)
    _fake_arrays(monkeypatch, [(mg.ABUT_ARRAY, tmp_path / "nothing.gds")])
    vs = {v.subject: v for v in mg.run(ctx)}
    assert not vs["tit_inv_2"].passed and "no such array" in vs["tit_inv_2"].reasons[0]
    assert not vs[mg.ABUT_ARRAY].passed and "GDS file missing" in vs[mg.ABUT_ARRAY].reasons[0]

    def boom(ctx):
        raise ToolError("planted: arrays not drawn")
    mod = types.ModuleType("carecomp.layout.build")
    mod.arrays = boom
    monkeypatch.setitem(sys.modules, "carecomp.layout.build", mod)
    for v in kl.run(ctx):
        assert not v.passed and "planted: arrays not drawn" in v.reasons[0]


# ---- inputs removed or garbled ------------------------------------------------------------------

@pytest.mark.parametrize("step", list(GATES))
def test_missing_gds_fails(tmp_path, step):
    v = GATES[step](tmp_path / "absent.gds", BASE_TOP, tmp_path / "run")
    assert not v.passed and "GDS file missing" in v.reasons[0]


@pytest.mark.parametrize("step", list(GATES))
def test_wrong_top_cell_fails(tmp_path, step):
    v = GATES[step](base_gds(), "no_such_cell", tmp_path / "run")
    assert not v.passed and "no_such_cell" in v.reasons[0], v.line()


@pytest.mark.parametrize("step", list(GATES))
def test_not_a_gds_fails(tmp_path, step):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"this is not a GDS stream\n" * 10)
    v = GATES[step](junk, BASE_TOP, tmp_path / "run")
    assert not v.passed and v.reasons, v.line()


@pytest.mark.parametrize("step", list(GATES))
def test_truncated_gds_fails(tmp_path, step):
    cut = tmp_path / "cut.gds"
    cut.write_bytes(base_gds().read_bytes()[:3000])
    v = GATES[step](cut, BASE_TOP, tmp_path / "run")
    assert not v.passed and v.reasons, v.line()


@pytest.mark.parametrize("step", list(GATES))
def test_missing_tool_on_path_fails(tmp_path, monkeypatch, step):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    v = GATES[step](base_gds(), BASE_TOP, tmp_path / "run")
    tool = "magic" if step == "drc_magic" else "klayout"
    assert not v.passed and f"tool not found on PATH: {tool}" in v.reasons[0], v.line()


@pytest.mark.parametrize("step", list(GATES))
def test_unknown_kit_fails(tmp_path, monkeypatch, step):
    monkeypatch.setenv("PDK", "nokit")
    v = GATES[step](base_gds(), BASE_TOP, tmp_path / "run")
    assert not v.passed and "'nokit' not found" in v.reasons[0], v.line()


GOOD_LISTING = ("CCDRC BEGIN top 0.005\n"
                "CCDRC RULE 2 10 20 30 40 Metal1 spacing < 0.14um (met1.2)\n"
                "CCDRC RULE 1 0 0 5 5 Local interconnect spacing < 0.17um (li.3)\n"
                "CCDRC END top 3\n")


def test_magic_listing_parser():
    lst = mg.parse_listing(GOOD_LISTING, "top")
    assert lst.total == 3 and lst.rules["Metal1 spacing < 0.14um (met1.2)"] == 2
    assert lst.first["Metal1 spacing < 0.14um (met1.2)"] == (0.05, 0.1, 0.15, 0.2)
    clean = mg.parse_listing("CCDRC BEGIN top 0.005\nCCDRC END top 0\n", "top")
    assert clean.total == 0 and not clean.rules


@pytest.mark.parametrize("text,why", [
    ("", "empty"),
    (GOOD_LISTING.rsplit("CCDRC END", 1)[0], "no 'CCDRC END"),                        # truncated
    (GOOD_LISTING.split("\n", 1)[1], "does not start"),                               # no BEGIN
    (GOOD_LISTING.replace("CCDRC RULE 1 0 0 5 5", "CCDRC RULE one 0 0 5 5"), "unparsed"),
    (GOOD_LISTING.replace("CCDRC RULE 1", "garbage line\nCCDRC RULE 1"), "unparsed line"),
    (GOOD_LISTING.replace("END top 3", "END top 2"), "differs"),
    (GOOD_LISTING.replace("BEGIN top", "BEGIN other"), "does not start"),
    ("CCDRC NOCELL top\n", "no cell named top"),
])
def test_magic_listing_garbled_fails(text, why):
    with pytest.raises(ToolError, match=why):
        mg.parse_listing(text, "top")


def _fake_magic(text, log_text="stand-in for Magic\n"):
    def fake(script, cwd, log="magic.log", env=None, check=True):
        if text is not None:
            Path(env["CC_OUT"]).write_text(text)
        (Path(cwd) / log).write_text(log_text)
        return subprocess.CompletedProcess(["magic"], 0, "", "")
    return fake


@pytest.mark.parametrize("text,why", [
    ("", "empty"),
    ("CCDRC BEGIN plant 0.005\nCCDRC RULE 2 1 1 2 2 Metal1 spacing", "no 'CCDRC END"),
    (None, "wrote no DRC listing"),
])
def test_magic_gate_on_garbled_listing_fails(tmp_path, monkeypatch, text, why):
    monkeypatch.setattr(mg.tools, "magic", _fake_magic(text))
    gds = tmp_path / "plant.gds"
    gds.write_bytes(b"x")
    v = mg.magic_drc(gds, "plant", tmp_path / "run")
    assert not v.passed and why in v.reasons[0], v.line()


def test_magic_gate_needs_the_style_confirmed(tmp_path, monkeypatch):
    """A clean listing passes only when Magic's log confirms the drc(full) style was set."""
    gds = tmp_path / "plant.gds"
    gds.write_bytes(b"x")
    clean = "CCDRC BEGIN plant 0.005\nCCDRC END plant 0\n"
    monkeypatch.setattr(mg.tools, "magic", _fake_magic(clean, 'DRC style is now "drc(full)"\n'))
    assert mg.magic_drc(gds, "plant", tmp_path / "a").passed
    monkeypatch.setattr(mg.tools, "magic", _fake_magic(clean, 'DRC style is now "drc(fast)"\n'))
    v = mg.magic_drc(gds, "plant", tmp_path / "b")
    assert not v.passed and "did not confirm the DRC style" in v.reasons[0]


def _lyrdb(categories: list, items: list) -> str:
    cats = "".join(f"<category><name>{c}</name><description>{c}</description><categories/></category>"
                   for c in categories)
    its = "".join(f"<item><tags/><category>'{c}'</category><cell>top</cell><visited>false</visited>"
                  f"<multiplicity>{m}</multiplicity><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>"
                  f"</values></item>" for c, m in items)
    return (f"<?xml version=\"1.0\" encoding=\"utf-8\"?><report-database><description>x</description>"
            f"<top-cell>top</top-cell><tags/><categories>{cats}</categories><cells/><items>{its}</items>"
            f"</report-database>")


def test_lyrdb_parser_counts_multiplicity():
    db = kl.parse_lyrdb(_lyrdb(["m1.2", "li.3", "m1.6"], [("m1.2", 3), ("li.3", 1), ("m1.2", 2)]))
    assert db.total == 6 and db.counts == {"m1.2": 5, "li.3": 1} and len(db.categories) == 3
    assert kl.parse_lyrdb(_lyrdb(["m1.2"], [])).total == 0


@pytest.mark.parametrize("text,why", [
    ("", "empty"),
    (_lyrdb(["m1.2"], [("m1.2", 1)])[:-40], "unreadable"),                              # truncated
    (_lyrdb([], []), "0 rule categories"),
    (_lyrdb(["m1.2"], [("li.3", 1)]), "undeclared category"),
    (_lyrdb(["m1.2"], [("m1.2", 1)]).replace("<multiplicity>1<", "<multiplicity>x<"), "multiplicity"),
    (_lyrdb(["m1.2"], []).replace("<items></items>", ""), "no <items>"),
    ("<?xml version=\"1.0\"?><other/>", "root element"),
])
def test_lyrdb_garbled_fails(text, why):
    with pytest.raises(ToolError, match=why):
        kl.parse_lyrdb(text)


def _fake_klayout(text):
    def fake(cmd, cwd, log, env=None, **kw):
        report = next(a.split("=", 1)[1] for a in cmd if str(a).startswith("report="))
        if text is not None:
            Path(report).write_text(text)
        (Path(cwd) / log).write_text("stand-in for KLayout\n")
        return subprocess.CompletedProcess(cmd, 0, "", "")
    return fake


@pytest.mark.parametrize("text,why", [
    ("", "empty"),
    (_lyrdb(["m1.2"], [("m1.2", 1)])[:-40], "unreadable"),
    (_lyrdb([], []), "0 rule categories"),
    (None, "wrote no report"),
])
def test_klayout_gate_on_garbled_report_fails(tmp_path, monkeypatch, text, why):
    monkeypatch.setattr(kl.tools, "run", _fake_klayout(text))
    v = kl.klayout_drc(base_gds(), BASE_TOP, tmp_path / "run")
    assert not v.passed and why in v.reasons[0], v.line()


def test_deck_with_no_switch_reports_zero_categories_and_fails(tmp_path, monkeypatch):
    """The real deck with feol/beol/offgrid off runs no rule: a report with no category, a failure."""
    monkeypatch.setitem(spec.spec()["drc"], "klayout_switches", [])
    v = kl.klayout_drc(base_gds(), BASE_TOP, tmp_path / "run")
    assert not v.passed and "0 rule categories" in v.reasons[0], v.line()


def test_command_uses_absolute_paths_and_spec_switches(tmp_path):
    cmd = kl.command(Path("/deck.drc"), tmp_path / "a.gds", "top", tmp_path / "r.lyrdb")
    for sw in spec.spec()["drc"]["klayout_switches"]:
        assert f"{sw}=1" in cmd
    for a in cmd:
        if a.startswith(("input=", "report=")):
            assert Path(a.split("=", 1)[1]).is_absolute()


# ---- enclosure one grid step under and at the rule, both gates -------

# mcon (67/44) for the enclosure cases, by the rule table's name
LAYER.setdefault("mcon", tech.layer("mcon"))
MCON = int(round(float(tech.template()["draw_rules"]["mcon"]) * 1000))      # 170 nm square

# met1 enclosure of mcon, the two rules both gates check (the kit's KLayout deck sky130A_mr.drc
# and Magic's sky130A.tech, drc section, read for these names):
#   m1.4  0.03 um on every side: KLayout "791_m1.4" (enclosing 0.03, euclidian), Magic
#         "... (met1.4)" (surround mcon/m1 *met1 30 absence_illegal)
#   m1.5  0.06 um on both sides in at least one direction: KLayout "m1.5" (enclosing 0.06,
#         projection, flagged where two adjacent edges fall short), Magic "... (met1.5)"
#         (surround mcon/m1 *met1 60 directional)
# The li1 enclosure of licon (li.5) is not used: Magic checks it only on a licon over poly or
# diffusion (pc/ndc/...), which needs a device around the contact.
ENCLOSURE = {"m1.4": (0.03, "(met1.4)", "791_m1.4"), "m1.5": (0.06, "(met1.5)", "m1.5")}


def mcon_in_met1(rule: str, enc: int) -> list:
    """One mcon on an li1 pad (0.1 um past the mcon on every side) under a met1 box. For m1.4 the
    met1 is `enc` past the mcon on the left, 0.03 on the right and 0.2 above and below (m1.5
    holds in the vertical direction); for m1.5 it is 0.03 on the left, 0.3 on the right and `enc`
    above and below (m1.4 holds on every side; the left edge and the top or bottom edge are the
    two adjacent edges short of 0.06 when enc < 0.06). Every met1 box is over 0.14 wide and over
    the 0.083 um2 minimum area."""
    m = MCON
    if rule == "m1.4":
        met1 = ("met1", -enc, -200, m + 30, m + 200)
    else:
        met1 = ("met1", -30, -enc, m + 300, m + enc)
    return [("mcon", 0, 0, m, m), ("li1", -100, -100, m + 100, m + 100), met1]


@pytest.mark.parametrize("rule", list(ENCLOSURE))
@pytest.mark.parametrize("side", ["under", "at"])
def test_enclosure_limit(tmp_path, rule, side):
    """met1 enclosure of mcon 5 nm short of the rule fails both gates on that rule alone; at the
    rule it passes both."""
    rule_um, magic_rule, klayout_rule = ENCLOSURE[rule]
    enc = int(round(rule_um * 1000)) - (5 if side == "under" else 0)    # 0.025 / 0.03, 0.055 / 0.06
    gds = planted(tmp_path, "plante", mcon_in_met1(rule, enc))
    vm = mg.magic_drc(gds, "plante", tmp_path / "magic")
    vk = kl.klayout_drc(gds, "plante", tmp_path / "klayout")
    assert_one_rule(side, vm, vk, magic_rule, klayout_rule)


def assert_one_rule(side: str, vm, vk, magic_rule: str, klayout_rule: str) -> None:
    """'under': both gates fail on that rule alone; 'at': both pass, and the deck declared the rule."""
    if side == "under":
        assert not vm.passed and rule_hits(vm, magic_rule) >= 1, vm.line()
        assert all(magic_rule in r for r in vm.figures["rules"]), vm.figures["rules"]
        assert not vk.passed and set(vk.figures["rules"]) == {klayout_rule}, vk.line()
    else:
        assert vm.passed and vm.figures["violations"] == 0, vm.line()
        assert vk.passed and vk.figures["violations"] == 0 and vk.figures["categories"] > 0, vk.line()
        assert klayout_rule in kl.parse_lyrdb(Path(vk.report).read_text()).categories


# ---- minimum area one grid step (5 nm x 5 nm) under and at the rule, both gates ---

# minimum area rules of the kit: li.6 0.0561 um2 (KLayout "li.6": li.with_area(nil, 0.0561);
# Magic "Local interconnect minimum area < ... (li.6)": area 56100) and m1.6 0.083 um2 (KLayout
# "m1.6": m1.with_area(0..0.083); Magic "Metal1 minimum area < ... (met1.6)": area 83000).
# The rectangle's sides (nm) multiply to the rule exactly and both exceed the width rule by more
# than 5 nm, so the 5 nm corner notch of the "under" case leaves every width over the rule.
AREA = {"li1": (0.0561, (220, 255), "(li.6)", "li.6"), "met1": (0.083, (200, 415), "(met1.6)", "m1.6")}


def notched_rect(layer: str, w: int, h: int, notch: int) -> list:
    """A w x h rectangle (nm) less a notch x notch square at its top right corner, as two boxes."""
    if not notch:
        return [(layer, 0, 0, w, h)]
    return [(layer, 0, 0, w, h - notch), (layer, 0, h - notch, w - notch, h)]


@pytest.mark.parametrize("layer", list(AREA))
@pytest.mark.parametrize("side", ["under", "at"])
def test_area_limit(tmp_path, layer, side):
    """An isolated shape 25 nm2 (one 5 nm grid square) under the minimum area fails both gates on
    that rule alone; a rectangle of exactly the minimum area passes both."""
    rule_um2, (w, h), magic_rule, klayout_rule = AREA[layer]
    assert w * h == int(round(rule_um2 * 1e6)), (w, h)
    gds = planted(tmp_path, "planta", notched_rect(layer, w, h, 5 if side == "under" else 0))
    vm = mg.magic_drc(gds, "planta", tmp_path / "magic")
    vk = kl.klayout_drc(gds, "planta", tmp_path / "klayout")
    assert_one_rule(side, vm, vk, magic_rule, klayout_rule)
