"""The stated paths of the block's STA-against-SPICE check (blocks/spine/sta_paths.yaml,
carecomp.block.sta_paths, carecomp.block.sta_spice): the judge with one stated path past the
tolerance while the others pass, a stated path with no result, the path list's faults, a reported
path that does not pass the stated pins, starts with the wrong edge or is not reported at all, and
a garbled line in a stated path's STA log."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from carecomp import ROOT, spec, tech
from carecomp.block import flow as bflow
from carecomp.block import sta_paths, sta_spice
from carecomp.cells import all_cells
from carecomp.flow import Context
from carecomp.verdict import Verdict

CORNERS = list(spec.corners())
PATHS_FILE = ROOT / "blocks" / bflow.TOP / "sta_paths.yaml"
SPICE_NS = {"rise": 0.40, "fall": 0.35}


def _stated() -> list:
    return sta_paths.read(PATHS_FILE)


def _cr(corner: str, name: str, sta_ns: dict | None = None) -> sta_spice.CornerResult:
    sp = dict(SPICE_NS)
    return sta_spice.CornerResult(corner, "a", "y", dict(sta_ns or sp), sp, {"rise": "rise", "fall": "fall"},
                                  name, ("u/A",) if name != sta_paths.WORST else ())


def _verdict(built: Path) -> Verdict:
    return Verdict.read(built / "verdicts" / "block" / f"{bflow.subject('sta_spice')}.json")


# ---------------------------------------------------------------------------------------------
# the main build

def test_every_stated_path_checked_at_every_corner(built):
    v = _verdict(built)
    assert v.passed, v.line()
    names = [p.name for p in _stated()]
    assert names and v.figures["stated_paths"] == names
    tol = sta_spice.tolerance()
    for c in CORNERS:
        for p in _stated():
            fp = f"{c}_{p.name}"
            assert v.figures[f"{fp}_path"] == p.describe()
            for e in sta_spice.EDGES:
                st, sp = v.figures[f"{fp}_sta_{e}_ns"], v.figures[f"{fp}_spice_{e}_ns"]
                assert st > 0 and sp > 0 and abs(st / sp - 1) <= tol + 1e-4, (fp, e, st, sp)
            d = built / "block" / "sta_spice" / c / "paths" / p.name
            dirs = [d] if len(p.states) == 1 else [d / f"s{i}" for i in range(len(p.states))]
            got = [sta_spice.edge_paths((sd / "edges" / "sta.log").read_text(), p.start, p.end, "x", p.through,
                                        st.start_edges()) for sd, st in zip(dirs, p.states)]
            for e in sta_spice.EDGES:
                assert all(sta_spice.passes(g[e].pins, list(p.through)) for g in got)
                assert round(max(g[e].delay_ns for g in got), 4) == v.figures[f"{fp}_sta_{e}_ns"]


def test_the_stated_paths_use_instances_of_spine_v():
    """Each through pin is an instance pin of spine.v, and each path's levels name every other input."""
    from carecomp.block import source
    src = source.parse((ROOT / "blocks" / bflow.TOP / f"{bflow.TOP}.v").read_text(), bflow.TOP,
                       {c.name: c for c in all_cells()})
    pins = {f"{i}/{p}" for i, _, conn in src.instances for p in conn}
    ports = {n: ("output" if n.startswith("y") else "input") for n in src.ports}
    sta_paths.bind(_stated(), ports)
    for p in _stated():
        flat = {a for t in p.through for a in t.split("|")}
        assert flat <= pins, (p.name, sorted(flat - pins))


def test_the_select_paths_pass_both_selects_of_mux2tg_1():
    """The paths through xnx2_1 into mux2tg_1's selects name both branches (X to S, XN to SN): the
    mux's output moves once both selects have moved, and STA's figure is the later arrival."""
    sel = [p for p in _stated() if any("m0/S" in t.split("|") for t in p.through)]
    assert {p.start for p in sel} == {"a6", "a7"}
    for p in sel:
        assert "x0/X|x0/XN" in p.through and "m0/S|m0/SN" in p.through


def test_an_alternative_through_element_is_passed_by_either_pin():
    assert sta_spice.passes(["u0/A", "u0/X", "u1/S", "u1/X"], ["u0/A", "u0/X|u0/XN", "u1/S|u1/SN"])
    assert sta_spice.passes(["u0/A", "u0/XN", "u1/SN", "u1/X"], ["u0/A", "u0/X|u0/XN", "u1/S|u1/SN"])
    assert not sta_spice.passes(["u0/A", "u0/XN", "u1/X"], ["u0/A", "u0/X|u0/XN", "u1/S|u1/SN"])
    assert not sta_spice.passes(["u0/A", "u1/S", "u0/X"], ["u0/A", "u0/X|u0/XN", "u1/S|u1/SN"])


# ---------------------------------------------------------------------------------------------
# the judge

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", [+1, -1], ids=["sta_slow", "sta_fast"])
def test_one_stated_path_just_past_the_tolerance_fails_the_others_pass(edge, side):
    tol = sta_spice.tolerance()
    names = ["p_one", "p_two"]
    for bad in names:
        for frac, ok in ((tol + 0.002, False), (tol - 0.002, True)):
            sta_ns = dict(SPICE_NS)
            sta_ns[edge] = SPICE_NS[edge] * (1 + side * frac)
            for order in (names, names[::-1]):
                res = {c: {n: _cr(c, n, sta_ns if (n == bad and c == CORNERS[0]) else None)
                           for n in [sta_paths.WORST, *order]} for c in CORNERS}
                v = sta_spice.judge(res, "x", tol, names)
                assert v.passed is ok, (bad, frac, order, v.reasons)
                if not ok:
                    assert v.reasons == [v.reasons[0]] and v.reasons[0].startswith(f"{CORNERS[0]} {bad}: {edge}"), \
                        v.reasons
                    assert abs(v.figures[f"{CORNERS[0]}_{bad}_rel_{edge}"]) > tol


def test_a_stated_path_without_a_result_or_that_could_not_run_fails():
    names = ["p_one", "p_two"]
    full = {c: {n: _cr(c, n) for n in [sta_paths.WORST, *names]} for c in CORNERS}
    assert sta_spice.judge(full, "x", None, names).passed
    for c in CORNERS:
        for n in [sta_paths.WORST, *names]:
            res = {k: dict(v) for k, v in full.items()}
            del res[c][n]
            v = sta_spice.judge(res, "x", None, names)
            assert not v.passed and any("no result" in r and r.startswith(c) for r in v.reasons), v.reasons
            res[c][n] = "planted"
            v = sta_spice.judge(res, "x", None, names)
            assert not v.passed and any("could not run: planted" in r for r in v.reasons), v.reasons


# ---------------------------------------------------------------------------------------------
# the path list

GOOD = """paths:
  p_one:
    from: a0
    to: y0
    through: [u0/A, u1/A]
    sense: negative
    levels: {a1: 1, a2: 0}
"""
STATES = GOOD.replace("""    sense: negative
    levels: {a1: 1, a2: 0}
""", """    states:
      - {sense: positive, levels: {a1: 0, a2: 0}}
      - {sense: negative, levels: {a1: 1, a2: 0}}
""")
PORTS = {"a0": "input", "a1": "input", "a2": "input", "y0": "output", "VPWR": "inout", "VGND": "inout"}


def test_path_list_reads_and_binds(tmp_path):
    f = tmp_path / "p.yaml"
    f.write_text(GOOD)
    (p,) = sta_paths.read(f)
    assert (p.start, p.end, p.through) == ("a0", "y0", ("u0/A", "u1/A"))
    assert p.states == (sta_paths.State("negative", {"a1": 1, "a2": 0}),)
    assert p.states[0].start_edges() == {"rise": "fall", "fall": "rise"}
    sta_paths.bind([p], PORTS)
    w = sta_paths.worst("a0", "y0", [p], PORTS)
    assert [s.levels for s in w.states] == [p.states[0].levels] and w.through == ()
    assert w.states[0].start_edges() is None
    assert [s.levels for s in sta_paths.worst("a2", "y0", [p], PORTS).states] == [{"a0": 0, "a1": 0}]
    f.write_text(STATES)
    (q,) = sta_paths.read(f)
    assert [(s.sense, s.levels) for s in q.states] == [("positive", {"a1": 0, "a2": 0}), ("negative", {"a1": 1, "a2": 0})]
    sta_paths.bind([q], PORTS)
    assert [s.levels for s in sta_paths.worst("a0", "y0", [q], PORTS).states] == [s.levels for s in q.states]


@pytest.mark.parametrize("what,text,msg", [
    ("missing file", None, "missing"),
    ("not yaml", "paths: [\n", "not YAML"),
    ("empty", "paths: {}\n", "one key"),
    ("other top key", GOOD + "extra: 1\n", "one key"),
    ("key missing", GOOD.replace("    sense: negative\n", ""), "keys"),
    ("unknown key", GOOD.replace("    sense:", "    speed: 1\n    sense:"), "keys"),
    ("name worst", GOOD.replace("p_one", "worst"), "name"),
    ("bad sense", GOOD.replace("negative", "inverting"), "sense"),
    ("level 2", GOOD.replace("a1: 1", "a1: 2"), "not 0 or 1"),
    ("level true", GOOD.replace("a1: 1", "a1: true"), "not 0 or 1"),
    ("no through", GOOD.replace("[u0/A, u1/A]", "[]"), "through"),
    ("through not a pin", GOOD.replace("u1/A", "u1"), "through"),
    ("pin twice", GOOD.replace("u1/A", "u0/A"), "twice"),
    ("alternative twice", GOOD.replace("u1/A]", '"u1/A|u1/A"]'), "twice"),
    ("alternative not a pin", GOOD.replace("u1/A]", '"u1/A|u1"]'), "through"),
    ("empty alternative", GOOD.replace("u1/A]", '"u1/A|"]'), "through"),
    ("start has a level", GOOD.replace("a2: 0", "a0: 0"), "startpoint"),
    ("states and sense", STATES.replace("    states:", "    sense: positive\n    states:"), "keys"),
    ("no states", STATES.split("    states:")[0] + "    states: []\n", "non-empty"),
    ("state key missing", STATES.replace("{sense: positive, levels", "{levels"), "state 0: keys"),
    ("state bad sense", STATES.replace("{sense: negative", "{sense: both"), "state 1: sense"),
    ("state bad level", STATES.replace("a1: 1, a2: 0}}", "a1: 1, a2: 5}}"), "not 0 or 1"),
    ("state twice", STATES.replace("{sense: negative, levels: {a1: 1", "{sense: negative, levels: {a1: 0"), "twice"),
])
def test_path_list_faults_fail(tmp_path, what, text, msg):
    f = tmp_path / "p.yaml"
    if text is not None:
        f.write_text(text)
    with pytest.raises(tech.ToolError, match=msg):
        sta_paths.read(f)


@pytest.mark.parametrize("what,repl,msg", [
    ("second state level missing", ("      - {sense: negative, levels: {a1: 1, a2: 0}}",
                                    "      - {sense: negative, levels: {a1: 1}}"), "missing"),
    ("level missing", ("    levels: {a1: 1, a2: 0}", "    levels: {a1: 1}"), "missing"),
    ("level of no input", ("a2: 0", "a2: 0, y0: 1"), "not inputs"),
    ("from an output", ("from: a0", "from: y0"), "not an input"),
    ("to an input", ("to: y0", "to: a2"), "not an output"),
])
def test_path_list_against_the_ports_fails(tmp_path, what, repl, msg):
    f = tmp_path / "p.yaml"
    text = (STATES if what.startswith("second state") else GOOD)
    assert repl[0] in text
    f.write_text(text.replace(*repl))
    with pytest.raises(tech.ToolError, match=msg):
        sta_paths.bind(sta_paths.read(f), PORTS)


def test_run_check_without_its_path_list_fails(built, tmp_path):
    b = built / "block"
    v = sta_spice.run_check(tmp_path, b / "merge" / f"{bflow.TOP}.gds", bflow.TOP, {}, Path("x.v"), Path("x.sdc"),
                            {}, "x", paths_file=tmp_path / "none.yaml")
    assert not v.passed and "stated path list missing" in v.reasons[0], v.reasons


# ---------------------------------------------------------------------------------------------
# STA's report of a stated path

def _log(built: Path, p, corner: str = CORNERS[0]) -> str:
    return (built / "block" / "sta_spice" / corner / "paths" / p.name / "edges" / "sta.log").read_text()


def test_reported_path_not_through_the_stated_pins_fails(built):
    p = _stated()[0]
    text = _log(built, p)
    sta_spice.edge_paths(text, p.start, p.end, "x", p.through, p.states[0].start_edges())
    # a pin the path does not pass, and the stated pins in the wrong order
    other = "nosuch_u9/A"
    with pytest.raises(tech.ToolError, match="does not pass"):
        sta_spice.edge_paths(text, p.start, p.end, "x", (*p.through, other), p.states[0].start_edges())
    if len(p.through) > 1:
        with pytest.raises(tech.ToolError, match="does not pass"):
            sta_spice.edge_paths(text, p.start, p.end, "x", p.through[::-1], p.states[0].start_edges())
    # the report with one stated pin's row renamed
    pin = p.through[-1]
    renamed = text.replace(f" {pin} (", f" {pin}X (")
    assert renamed != text
    with pytest.raises(tech.ToolError, match="does not pass"):
        sta_spice.edge_paths(renamed, p.start, p.end, "x", p.through, p.states[0].start_edges())


def test_reported_path_with_the_wrong_start_edge_fails(built):
    p = _stated()[0]
    flipped = {e: ("rise" if s == "fall" else "fall") for e, s in p.states[0].start_edges().items()}
    with pytest.raises(tech.ToolError, match="starts with"):
        sta_spice.edge_paths(_log(built, p), p.start, p.end, "x", p.through, flipped)


def test_garbled_line_in_a_stated_paths_report_fails(built):
    p = _stated()[0]
    text = _log(built, p)
    pin = p.through[0]
    row = re.compile(rf"^(\s*)(-?[\d.]+)(\s+-?[\d.]+\s+[\^v] {re.escape(pin)} \()", re.M)
    assert row.search(text)
    bad = {
        "row garbled": row.sub(r"\1x.yz\3", text, count=1),
        "edge mark lost": re.sub(rf"[\^v] ({re.escape(pin)} \()", r"\1", text, count=1),
        "no paths": text.split("CCPATH fall")[0] + "CCPATH fall\nNo paths found.\nCCSTAGE done\n",
        "truncated": text[: len(text) * 2 // 3],
    }
    for what, t in bad.items():
        assert t != text, what
        with pytest.raises(tech.ToolError):
            sta_spice.edge_paths(t, p.start, p.end, "x", p.through, p.states[0].start_edges())


def _kw(built: Path, corner: str) -> dict:
    b = built / "block"
    v = Verdict.read(built / "verdicts" / "block" / f"{bflow.subject('sta_' + corner)}.json")
    lib = Path(v.figures.get("liberty") or bflow.liberty(Context(build=built), corner))
    if not lib.is_absolute():
        lib = (built / lib) if (built / lib).is_file() else ROOT / lib
    return dict(lib=lib, verilog=b / "pnr" / f"{bflow.TOP}.routed.v", top=bflow.TOP, sdc=b / f"{bflow.TOP}.sdc",
                spef=b / "rcx" / corner / f"{bflow.TOP}.{corner}.spef")


def test_sta_asked_for_a_path_through_a_pin_off_it_reports_none_and_fails(built, tmp_path):
    """The real OpenSTA: a stated path through a pin of another branch gives no path; through a
    pin that is not in the design, a warning; each fails."""
    p = _stated()[0]
    kw = _kw(built, CORNERS[0])
    got = sta_spice.sta_path(tmp_path / "ok", p, **kw)
    assert set(got) == set(sta_spice.EDGES)
    from carecomp.block import source
    src = source.parse((ROOT / "blocks" / bflow.TOP / f"{bflow.TOP}.v").read_text(), bflow.TOP,
                       {c.name: c for c in all_cells()})
    on = set(got["rise"].pins) | set(got["fall"].pins)
    off = next(f"{i}/{pin}" for i, _, conn in src.instances for pin in conn
               if f"{i}/{pin}" not in on and pin == "A")
    import dataclasses
    with pytest.raises(tech.ToolError, match="no path"):
        sta_spice.sta_path(tmp_path / "off", dataclasses.replace(p, through=(*p.through, off)), **kw)
    with pytest.raises(tech.ToolError, match="warnings|errors|sta exited"):
        sta_spice.sta_path(tmp_path / "none", dataclasses.replace(p, through=("nosuch_u9/A",)), **kw)


def test_deck_holds_the_other_inputs_at_their_levels(built):
    p = _stated()[0]
    pex = built / "block" / "sta_spice" / "rc" / f"{bflow.TOP}.rc.spice"
    ports, _ = sta_spice.split_log((built / "block" / "sta_spice" / CORNERS[0] / "worst" / "sta.log").read_text(), "w")
    order = sta_spice.check_ports(pex, bflow.TOP, ports)
    levels = {n: i % 2 for i, n in enumerate(sorted(p.states[0].levels))}
    text, _ = sta_spice.deck(pex, bflow.TOP, order, ports, p.start, p.end, p.states[0].start_edges(), CORNERS[0], 2.0, levels)
    vdd = float(spec.corners()[CORNERS[0]]["vdd"])
    for n, lv in levels.items():
        assert f"V_{n.lower()} n_{n.lower()} 0 {vdd * lv:g}\n" in text, n
    with pytest.raises(tech.ToolError, match="not 0 or 1"):
        sta_spice.deck(pex, bflow.TOP, order, ports, p.start, p.end, p.states[0].start_edges(), CORNERS[0], 2.0,
                       {n: 2 for n in p.states[0].levels})


def test_a_path_of_several_states_takes_the_greatest_over_them(monkeypatch, tmp_path):
    """check_path with STA and ngspice replaced by planted figures: each side's delay per edge is
    the greatest over the states, on unequal inputs in both orders of the states."""
    import dataclasses
    f = tmp_path / "p.yaml"
    f.write_text(STATES)
    (q,) = sta_paths.read(f)
    fig = {0: ({"rise": 0.50, "fall": 0.30}, {"rise": 0.45, "fall": 0.33}),
           1: ({"rise": 0.40, "fall": 0.36}, {"rise": 0.47, "fall": 0.31})}
    for order in ((0, 1), (1, 0)):
        path = dataclasses.replace(q, states=tuple(q.states[i] for i in order))
        idx = {id(path.states[k]): order[k] for k in range(2)}
        cur = {}

        def fake_sta(rundir, p, st, **kw):
            cur["i"] = idx[id(st)]
            se = st.start_edges()
            return {e: sta_spice.StaPath(p.start, p.end, se[e], e, 0.0, fig[cur["i"]][0][e], 1.0, list(p.through))
                    for e in sta_spice.EDGES}

        monkeypatch.setattr(sta_spice, "sta_path", fake_sta)
        monkeypatch.setattr(sta_spice, "spice_corner", lambda *a, **k: dict(fig[cur["i"]][1]))
        r = sta_spice.check_path(tmp_path / "d", CORNERS[0], path, tmp_path / "n.spice", PORTS, top="t")
        assert r.sta == {"rise": 0.50, "fall": 0.36} and r.spice == {"rise": 0.47, "fall": 0.33}, (order, r)
        assert [x["sense"] for x in r.states] == [path.states[k].sense for k in range(2)]
        v = sta_spice.judge({CORNERS[0]: {sta_paths.WORST: _cr(CORNERS[0], sta_paths.WORST), q.name: r}}, "x",
                            None, [q.name])
        assert v.passed, v.reasons
        assert v.figures[f"{CORNERS[0]}_{q.name}_states"] == 2
        # the best state's STA in place of the worst: the greater SPICE delay is missed by over the tolerance
        r.sta = {"rise": 0.40, "fall": 0.30}
        v = sta_spice.judge({CORNERS[0]: {sta_paths.WORST: _cr(CORNERS[0], sta_paths.WORST), q.name: r}}, "x",
                            None, [q.name])
        assert not v.passed and any(x.startswith(f"{CORNERS[0]} {q.name}: rise") for x in v.reasons), v.reasons
