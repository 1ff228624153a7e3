"""The characteriser (carecomp/char/bench.py and the writer side of carecomp/char/liberty.py).

  * Table limits: max_transition and max_capacitance lie inside the table indices (STA does not
    extrapolate), in docs/spec.yaml and in the committed Liberty.
  * Side states: every side-input state that sensitises an arc is simulated, and the table holds
    the worst over them. Run with ngspice on a hand-written stand-in AOI21
    (tests/cases/cells/aoi21) whose arc B1 -> Y has three sensitising states; two variants swap
    which state is the slow one (the narrow A1 or A2 pull-up pfet), so that a first-state-only or
    least-of-states table fails in one of the two orders.
  * Netlist per figure: input capacitance runs read the C-only extraction (pex), arc and leakage
    runs the R+C one (rc); either missing fails; a capacitor added to a pin of the pex netlist
    alone shows in the capacitance.
  * Leakage gmin: the leakage .op runs at docs/spec.yaml liberty.leakage_gmin_s, and a tenth of it
    does not move the figure.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from carecomp import spec as specmod
from carecomp.cells import load
from carecomp.char import bench as B
from carecomp.char import sweep as S
from carecomp.char import libfile as LF
from carecomp.char import liberty as L
from carecomp.tech import ToolError
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "cells"
AOI = "aoi21"
VARIANTS = {"a1_weak": {"A1": 0, "A2": 1}, "a2_weak": {"A1": 1, "A2": 0}}   # the slow side state of B1 -> Y
SLOW_BY = 0.10          # the slow state's cell_rise exceeds the others' by at least this fraction


def _aoi():
    return load(AOI, CASES)


def _build(tmp_path, variant: str, rc: bool = True, pex: bool = True):
    """A build folder holding the stand-in's netlist as both extractions (rc and pex)."""
    cell = _aoi()
    ext = tmp_path / "build" / "cells" / cell.folder / "ext"
    ext.mkdir(parents=True)
    src = CASES / AOI / f"{cell.name}.{variant}.spice"
    for kind, want in (("rc", rc), ("pex", pex)):
        if want:
            shutil.copy(src, ext / f"{cell.name}.{kind}.spice")
    return tmp_path / "build", ext


@pytest.fixture
def small_tables(monkeypatch):
    """Two slews and two loads instead of the 7 x 7 tables (the characteriser is the same; the
    run is shorter)."""
    full = B.lib_conventions

    def conv():
        c = full()
        c["slews"], c["loads"] = [0.03, 0.3], [0.0054, 0.018]
        return c
    monkeypatch.setattr(B, "lib_conventions", conv)


def _characterise(build, rundir, cors=None, keep=lambda j: True):
    cell = _aoi()
    cors = cors or [B.corner("tt")]
    jobs = [j for j in S.char_jobs(build, [cell], cors, lambda c: rundir) if keep(j)]
    done = S.run_all(jobs, 2)
    return done


# ------------------------------------------------------------------------------------ table limits

def test_limits_lie_inside_the_spec_indices():
    conv = B.lib_conventions()
    sdc = specmod.spec()["sdc"]
    assert float(sdc["max_transition_ns"]) <= conv["slews"][-1]
    assert conv["slews"] == sorted(conv["slews"]) and conv["loads"] == sorted(conv["loads"])
    assert len(conv["slews"]) == 7 and len(conv["loads"]) == 7
    b = specmod.spec()["bench"]
    assert float(b["input_slew_ns"]) in conv["slews"] and float(b["load_pf"]) in conv["loads"]


def _limit_problems(text: str) -> list:
    """Output pins whose max_transition (or the library's default_max_transition) lies past the
    last index_1 point, or whose max_capacitance lies past the last index_2 point, of any of its
    timing tables."""
    lib = LF.parse(text)
    probs, seen = [], 0
    dmt = float(lib.attr("default_max_transition"))
    for name, lc in LF.cells_of(lib).items():
        for p in lc.sub("pin"):
            if p.attr("direction") != "output":
                continue
            mt, mc = float(p.attr("max_transition")), float(p.attr("max_capacitance"))
            for t in p.sub("timing"):
                for k in LF.TIME_TABLES:
                    tab = LF.table(t, k)
                    seen += 1
                    if max(mt, dmt) > tab.index_1[-1]:
                        probs.append(f"{name} {k}: max_transition {max(mt, dmt)} past index_1 {tab.index_1[-1]}")
                    if mc > tab.index_2[-1]:
                        probs.append(f"{name} {k}: max_capacitance {mc} past index_2 {tab.index_2[-1]}")
    if not seen:
        probs.append("no timing table read")
    return probs


@pytest.mark.parametrize("libfile", sorted((ROOT / "lib").glob("*.lib")), ids=lambda p: p.name)
def test_committed_limits_lie_inside_the_last_index_points(libfile):
    assert _limit_problems(libfile.read_text()) == []


@pytest.mark.parametrize("attr,index", [("max_transition", 0), ("default_max_transition", 0),
                                        ("max_capacitance", 1)])
@pytest.mark.parametrize("past,fails", [(1e-3, True), (0.0, False)])
def test_limit_just_past_the_last_index_fails(attr, index, past, fails):
    """The committed tt Liberty with one limit set to the last index point (passes) or 0.1 % past
    it (fails)."""
    conv = B.lib_conventions()
    last = (conv["slews"] if index == 0 else conv["loads"])[-1]
    text = (ROOT / "lib" / f"{B.corner('tt').libname}.lib").read_text()
    bad = re.sub(rf"(\n\s*{attr} : )[0-9.eE+-]+;", lambda m: f"{m.group(1)}{last * (1 + past)!r};", text, count=1)
    assert bad != text or not past
    assert bool(_limit_problems(bad)) == fails


# ------------------------------------------------------------------------------------ side states

def test_arc_groups_hold_every_sensitising_side_state():
    cell = _aoi()
    gs = B.arc_groups(cell)
    b1 = [g.side for g in gs if g.related == "B1"]
    assert b1 == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert [g.side for g in gs if g.related == "A1"] == [{"A2": 1, "B1": 0}]
    assert all(not g.positive for g in gs)
    assert len({g.key for g in gs}) == len(gs)
    assert B.cap_groups(cell) == [("A1", {"A2": 1, "B1": 0}), ("A2", {"A1": 1, "B1": 0}),
                                  ("B1", {"A1": 0, "A2": 0}), ("B1", {"A1": 0, "A2": 1}),
                                  ("B1", {"A1": 1, "A2": 0})]


@pytest.mark.parametrize("variant", sorted(VARIANTS))
def test_table_holds_the_worst_side_state(tmp_path, small_tables, variant):
    """The real characteriser on the stand-in, tt: B1 -> Y's cell_rise and rise_transition are the
    slow state's (A1 narrow: A1=0 A2=1; A2 narrow: A1=1 A2=0) at every point, that state is at
    least 10 % slower than each other one, and every table is the greatest over the groups."""
    build, _ = _build(tmp_path, variant)
    cell = _aoi()
    cor = B.corner("tt")
    done = _characterise(build, tmp_path / "run")
    assert [j.error for j in done if j.error] == []
    entry = S.collect([cell], [cor], done)["tt"][cell.name]
    groups = [a for a in entry["arcs"] if (a["related"], a["pin"]) == ("B1", "Y")]
    assert len(groups) == 3
    t = L.arc_tables(entry, "B1", "Y")
    slow = next(a for a in groups if a["side"] == VARIANTS[variant])
    fast = [a for a in groups if a is not slow]
    for k in ("cell_rise", "rise_transition"):
        got = t[k]
        for i, row in enumerate(got):
            for j, v in enumerate(row):
                assert v == slow["points"][i][j][k], (k, i, j)
                for a in fast:
                    assert v > (1 + SLOW_BY) * a["points"][i][j][k], (k, i, j, a["side"])
    for k in LF.TABLES:
        for i, row in enumerate(t[k]):
            for j, v in enumerate(row):
                assert v == max(a["points"][i][j][k] for a in groups), (k, i, j)
    r, f = L.pin_caps(entry, "B1")
    caps = [c for c in entry["caps"] if c["related"] == "B1"]
    assert len(caps) == 3
    assert (r, f) == (max(c["rise"] for c in caps), max(c["fall"] for c in caps))


def _entry(tables: list, caps: list) -> dict:
    """A characterisation entry with one group A -> Y per table and one capacitance run per cap."""
    arcs = [{"related": "A", "pin": "Y", "side": {"B": k}, "positive": False,
             "points": [[{kind: t[i][j] for kind in LF.TABLES} for j in range(2)] for i in range(2)]}
            for k, t in enumerate(tables)]
    return {"arcs": arcs, "caps": [{"related": "A", "side": {"B": k}, "rise": r, "fall": f}
                                   for k, (r, f) in enumerate(caps)]}


@pytest.mark.parametrize("order", [0, 1])
def test_merge_of_groups_and_caps_is_the_greatest_in_both_orders(order):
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
    assert L.pin_caps(e, "A") == (0.005, 0.006)


def test_pin_without_capacitance_run_fails():
    with pytest.raises(ToolError, match="no capacitance run for input B"):
        L.pin_caps(_entry([[[1.0, 1.0], [1.0, 1.0]]], [(0.001, 0.001)]), "B")


# ------------------------------------------------------------------------------------ netlist per figure

def test_cap_deck_reads_pex_and_arc_decks_rc(tmp_path):
    build, ext = _build(tmp_path, "a1_weak")
    cell = _aoi()
    jobs = S.char_jobs(build, [cell], B.corners(), lambda c: tmp_path / "run")
    rc, pex = ext / f"{cell.name}.rc.spice", ext / f"{cell.name}.pex.spice"
    caps = [j for j in jobs if j.tag[0] == "cap"]
    arcs = [j for j in jobs if j.tag[0] == "arc"]
    assert len(caps) == len(B.corners()) and len(arcs) == 5 * len(B.corners())
    for j in caps:
        assert re.findall(r"^\.include (\S+)$", j.deck, re.M) == [str(pex)]
        assert "meas tran c1 INTEG" in j.deck and "op" not in j.deck.split()
    for j in arcs:
        assert re.findall(r"^\.include (\S+)$", j.deck, re.M) == [str(rc)]
        assert "meas tran c1" not in j.deck
    assert sum("leak" in j.tag for j in arcs) == len(B.corners())
    from carecomp.lvs.extract import FIGURE_NETLIST
    assert FIGURE_NETLIST["capacitance"] == "pex"
    assert {FIGURE_NETLIST[k] for k in ("delay", "transition", "power", "leakage")} == {"rc"}


@pytest.mark.parametrize("missing", ["rc", "pex"])
def test_missing_figure_netlist_fails(tmp_path, missing):
    """No fallback to the other extraction: a missing pex fails the capacitance, a missing rc
    the delay."""
    build, _ = _build(tmp_path, "a1_weak", rc=missing != "rc", pex=missing != "pex")
    want = "capacitance" if missing == "pex" else "delay"
    with pytest.raises(ToolError, match=f"extracted netlist missing for {want}"):
        S.char_jobs(build, [_aoi()], [B.corner("tt")], lambda c: tmp_path / "run")


def test_capacitance_is_measured_on_the_pex_netlist(tmp_path, small_tables):
    """2 fF added from B1 to VGND in the pex netlist alone raises B1's measured capacitance by
    2 fF (within 2 %); the rc netlist is the unchanged one."""
    extra = 0.002
    cell = _aoi()
    got = {}
    for tag, add in (("plain", False), ("extra", True)):
        build, ext = _build(tmp_path / tag, "a1_weak")
        if add:
            p = ext / f"{cell.name}.pex.spice"
            p.write_text(p.read_text().replace(".ends", f"Cextra B1 VGND {extra * 1000:g}f\n.ends"))
        done = _characterise(build, tmp_path / tag / "run", keep=lambda j: j.tag[0] == "cap")
        assert len(done) == 1 and not done[0].error, done[0].error
        got[tag] = B.cap_values(done[0].result, cell, B.corner("tt"), B.cap_groups(cell))
    for a, b in zip(got["plain"], got["extra"]):
        if a["related"] == "B1":
            for k in ("rise", "fall"):
                assert b[k] - a[k] == pytest.approx(extra, rel=0.02), (a, b)
        else:
            for k in ("rise", "fall"):
                assert b[k] == pytest.approx(a[k], rel=1e-3), (a, b)


# ------------------------------------------------------------------------------------ leakage gmin

def test_leakage_decks_set_gmin(tmp_path):
    build, ext = _build(tmp_path, "a1_weak")
    cell = _aoi()
    cor = B.corner("tt")
    gmin = float(specmod.spec()["liberty"]["leakage_gmin_s"])
    assert gmin < 1e-12
    conv = B.lib_conventions()
    g = B.arc_groups(cell)[0]
    for deck in (B.leak_deck(cell, cor, ext / f"{cell.name}.rc.spice"),
                 B.arc_deck(cell, cor, ext / f"{cell.name}.rc.spice", g, conv["slews"][:1], conv["loads"][:1], leak=True)):
        lines = deck.splitlines()
        k = lines.index(f"option gmin={B.fmt(gmin)}")
        assert k < lines.index("op")
        assert all(ln != "op" for ln in lines[:k]) and "tran" not in " ".join(lines[k:])


def test_leakage_does_not_move_with_a_smaller_gmin(tmp_path):
    """The stand-in's leakage per state at liberty.leakage_gmin_s and at a tenth of it agree within
    half the regeneration tolerance (tolerances.liberty_regen_rel / 2); at ngspice's default
    1e-12 S the least state moves by more (the reason for the setting)."""
    build, ext = _build(tmp_path, "a1_weak")
    cell = _aoi()
    cor = B.corner("tt")
    net = ext / f"{cell.name}.rc.spice"
    gmin = B.lib_conventions()["gmin"]
    base = B.leak_deck(cell, cor, net)
    line = f"option gmin={B.fmt(gmin)}"
    assert line in base
    jobs = [S.Job(tmp_path / f"g{k}", base.replace(line, f"option gmin={B.fmt(g)}"), tag=(g,))
            for k, g in enumerate((gmin, gmin / 10, 1e-12))]
    done = S.run_all(jobs, 2)
    assert [j.error for j in done if j.error] == []
    vals = [B.leak_values(j.result, cell, cor) for j in done]
    rel = specmod.tol("liberty_regen_rel") / 2
    for when in vals[0]:
        assert vals[1][when] == pytest.approx(vals[0][when], rel=rel), when
    least = min(vals[0], key=vals[0].get)
    assert abs(vals[2][least] - vals[0][least]) > rel * vals[0][least], (least, vals)


def test_decks_include_the_netlist_by_its_absolute_path(tmp_path, monkeypatch):
    """A build folder given relative to the working folder (as `make flow` gives BUILD=build) still
    names a netlist ngspice finds from its own run folder: the .include path is absolute."""
    build, ext = _build(tmp_path, "a1_weak")
    monkeypatch.chdir(tmp_path)
    rel = Path("build") / ext.relative_to(build)
    cell = _aoi()
    head = B.deck_head("t", B.corner("tt"), rel / f"{cell.name}.rc.spice", cell)
    inc = [ln for ln in head if ln.startswith(".include")]
    assert inc == [f".include {(ext / f'{cell.name}.rc.spice').resolve()}"], inc
