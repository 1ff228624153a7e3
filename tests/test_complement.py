"""Complement pins and diffusion-driving pins, on the stand-in transmission-gate MUX
tests/cases/standin_mux2tg (X = S ? A1 : A0, no select inverter; cell.yaml complement {SN: S},
diffusion_inputs [A0, A1]; written from the circuit, never drawn).

  * cells.py: only vectors with SN = !S; arcs from S (and from SN) with the partner switching
    the other way, sense and side states from the function with SN bound to !S;
  * characteriser decks: the partner's source ramps the other way on the same times (arc and cap
    decks); a diffusion pin's capacitance is read through the library driver
    (liberty.diffusion_pins.driver) into liberty.diffusion_pins.out_load_pf on every output;
  * the characteriser and the check bench (independent decks) agree on the diffusion pins' and the
    select pins' capacitance within liberty_check_cap_rel; the check bench's arcs from S and SN
    switch (a select held still while its partner moves would leave X between the rails);
  * the sim step on the stand-in passes at every corner; the same netlist with a select inverter's
    worth of damage (SN not driven) fails.
"""
from __future__ import annotations

import shutil

import pytest

from carecomp import spec as specmod
from carecomp.cells import load
from carecomp.char import bench as B
from carecomp.char import check as IB
from carecomp.char import sweep as S
from carecomp.char.check import plan as P
from carecomp.flow import Context
from carecomp.sim import postext
from carecomp.tech import ToolError
from conftest import BUILD, ROOT

CASES = ROOT / "tests" / "cases"
NAME = "standin_mux2tg"
CAP_REL = specmod.tol("liberty_check_cap_rel")


def _cell():
    return load(NAME, CASES)


def _net():
    return CASES / NAME / f"{_cell().name}.spice"


def test_vectors_and_arcs_bind_the_complement():
    cell = _cell()
    vs = list(cell.vectors())
    assert len(vs) == 8 and all(v["SN"] == 1 - v["S"] for v in vs)
    assert P.input_states(cell) == vs
    for rel, partner in (("S", "SN"), ("SN", "S")):
        gs = [g for g in B.arc_groups(cell) if g.related == rel]
        assert [g.side for g in gs] == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
        assert [g.positive for g in gs] == ([True, False] if rel == "S" else [False, True])
        assert B.sense_from_function(cell, rel, "X") == "non_unate"
        assert [s for r, o, s in P.arcs(cell) if r == rel] == [[{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]]
    a0 = [g.side for g in B.arc_groups(cell) if g.related == "A0"]
    assert a0 == [{"A1": 0, "S": 0, "SN": 1}, {"A1": 1, "S": 0, "SN": 1}]
    assert B.sense_from_function(cell, "A0", "X") == "positive_unate"


def test_complement_must_name_inputs(tmp_path):
    d = tmp_path / NAME
    shutil.copytree(CASES / NAME, d)
    y = d / "cell.yaml"
    y.write_text(y.read_text().replace("complement: {SN: S}", "complement: {SN: Q}"))
    with pytest.raises(ValueError, match="not input pins"):
        load(NAME, tmp_path)
    y.write_text((CASES / NAME / "cell.yaml").read_text().replace("diffusion_inputs: [A0, A1]", "diffusion_inputs: [A0, X]"))
    with pytest.raises(ValueError, match="not input pins"):
        load(NAME, tmp_path)


def test_arc_deck_switches_the_partner_the_other_way():
    cell = _cell()
    g = next(g for g in B.arc_groups(cell) if g.related == "S")
    deck = B.arc_deck(cell, B.corner("tt"), _net(), g, [0.12], [0.058], leak=True)
    assert "Vin p_s 0 PULSE(0 1.8" in deck and "Vinc p_sn 0 PULSE(1.8 0" in deck
    assert "alter @vinc[pulse] = [ 1.8 0 " in deck and "alter @vin[pulse] = [ 0 1.8 " in deck
    assert "Vside_sn" not in deck
    g = next(g for g in B.arc_groups(cell) if g.related == "A0")
    deck = B.arc_deck(cell, B.corner("tt"), _net(), g, [0.12], [0.058])
    assert "Vinc" not in deck and "Vside_sn p_sn 0 DC 1.8" in deck


def test_cap_deck_drives_diffusion_pins_through_the_library_driver():
    cell = _cell()
    drv = B.driver_netlist(BUILD)
    deck = B.cap_deck(cell, B.corner("tt"), _net(), B.cap_groups(cell), drv)
    out_load = specmod.spec()["liberty"]["diffusion_pins"]["out_load_pf"]
    assert f".include {drv.resolve()}" in deck
    assert "Xdrv_a0 " in deck and "Vq_a0 q_a0 p_a0 0" in deck and "Xdrv_s " not in deck
    assert f"alter cl_x = {out_load:g}p" in deck
    assert "meas tran c1 INTEG i(Vq_a0)" in deck and "meas tran c1 INTEG i(Vin_s)" in deck
    with pytest.raises(ToolError, match="need the driver"):
        B.cap_deck(cell, B.corner("tt"), _net(), B.cap_groups(cell))


@pytest.fixture(scope="module")
def both_benches(tmp_path_factory):
    """The characteriser's capacitance run and the check bench's runs on the stand-in at tt."""
    cell = _cell()
    d = tmp_path_factory.mktemp("mux")
    ext = d / "build" / "cells" / cell.folder / "ext"
    ext.mkdir(parents=True)
    for kind in ("rc", "pex"):
        shutil.copy(_net(), ext / f"{cell.name}.{kind}.spice")
    cor = B.corner("tt")
    drv = B.driver_netlist(BUILD)
    cjob = S.Job(d / "char_cap", B.cap_deck(cell, cor, _net(), B.cap_groups(cell), drv))
    S.run_all([cjob], 1)
    assert not cjob.error, cjob.error
    caps = B.cap_values(cjob.result, cell, cor, B.cap_groups(cell))
    icor = [c for c in IB.corners() if c.name == "tt"]
    jobs = IB.jobs(None, cell, icor, d / "check", nets=(_net(), _net()), driver_net=drv)
    done = S.run_all([], 1) or [IB.run_job(j) for j in jobs]
    res = IB.collect(cell, icor[0], done)
    return caps, res


def test_characteriser_and_check_bench_agree_on_the_capacitances(both_benches):
    caps, res = both_benches
    cell = _cell()
    for pin in cell.inputs:
        mine = [c for c in caps if c["related"] == pin]
        for edge in ("rise", "fall"):
            a = max(c[edge] for c in mine)
            b = res["cap"][pin][edge]
            assert abs(a - b) <= CAP_REL * b, (pin, edge, a, b)
    # a diffusion pin passes the output load: its capacitance holds out_load_pf and more
    out_load = float(specmod.spec()["liberty"]["diffusion_pins"]["out_load_pf"])
    for pin in ("A0", "A1"):
        assert res["cap"][pin]["rise"] > out_load
    assert res["cap"]["S"]["rise"] < out_load


def test_check_bench_select_arcs_switch_with_the_partner(both_benches):
    _, res = both_benches
    for arc in ("S->X", "SN->X", "A0->X", "A1->X"):
        for pn, m in res["arcs"][arc].items():
            assert m["sense"] == ("non_unate" if arc[0] == "S" else "positive_unate"), (arc, pn)
    assert set(res["leakage"]) == {P.when(s) for s in P.input_states(_cell())}


def test_sim_step_applies_only_complementary_selects(tmp_path):
    cell = _cell()
    seq = postext.sequence(cell)
    assert all(v["SN"] == 1 - v["S"] for v in seq) and len(seq) == 9
    for case in ("good", "sn_stuck"):
        ctx = Context(build=tmp_path / case, cells=[cell], jobs=2, cells_dir=CASES)
        p = ctx.build / "cells" / cell.folder / "ext" / f"{cell.name}.rc.spice"
        p.parent.mkdir(parents=True)
        text = _net().read_text()
        if case == "sn_stuck":        # TG1's pfet gated by S instead of SN: it never passes a 1 well
            text = text.replace("XP1 X SN A1", "XP1 X S A1")
        p.write_text(text)
        v, fv = postext.run(ctx)
        assert v.figures.get("verilog") == "match"
        if case == "good":
            assert v.passed and fv.passed, (v.line(), fv.line())
        else:
            assert not v.passed, v.line()


def test_characteriser_select_capacitance_is_converged_in_its_step(tmp_path):
    """The built mux2tg_1's S and SN (driven through the library driver, the partner the other
    way): the characteriser's capacitance deck as written, and the same deck with ngspice's step
    bound quartered, agree within liberty_regen_rel; at the arc decks' bound (a tenth of the
    ramp, 20 ps) the S reading moves past it, so the comparison can tell."""
    from carecomp.char import capdeck
    cell = load("mux2tg_1", ROOT / "cells")
    cor = B.corner("tt")
    groups = [g for g in B.cap_groups(cell) if g[0] in ("S", "SN")]
    net = B.cell_netlist(BUILD, cell, "capacitance")
    deck = B.cap_deck(cell, cor, net, groups, B.driver_netlist(BUILD))
    step = f" 0 {B.fmt(capdeck.CAP_TMAX_NS)}n\n"
    assert deck.count(step) == len(groups)
    coarse = f" 0 {B.fmt(B.tmax_ns(B.ramp_ns(B.bench_point()[0])))}n\n"
    jobs = [S.Job(tmp_path / k, d) for k, d in
            (("as_written", deck), ("quarter", deck.replace(step, f" 0 {B.fmt(capdeck.CAP_TMAX_NS / 4)}n\n")),
             ("coarse", deck.replace(step, coarse)))]
    S.run_all(jobs, 3)
    assert [j.error for j in jobs if j.error] == []
    got = [B.cap_values(j.result, cell, cor, groups) for j in jobs]
    rel = specmod.tol("liberty_regen_rel")
    for a, q in zip(got[0], got[1]):
        for edge in ("rise", "fall"):
            assert abs(a[edge] - q[edge]) <= rel * q[edge], (a, q)
    worst = lambda vals, pin, edge: max(v[edge] for v in vals if v["related"] == pin)  # noqa: E731
    assert abs(worst(got[2], "S", "rise") - worst(got[1], "S", "rise")) > rel * worst(got[1], "S", "rise")
