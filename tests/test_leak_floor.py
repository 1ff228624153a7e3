"""Leakage under the .op's resolution (docs/specification.md, Liberty conventions): every leakage
reading of every cell and state whose magnitude is under gmin x vdd^2 is counted as 0. The
characteriser writes it as 0 (carecomp.char.writer.leak_figures), the check bench counts its own
readings the same way (carecomp.char.check.plan.cell_leakage_nw), and the Liberty gate
(carecomp.char.check.judge.check_leakage) requires the Liberty's 0 where the bench reads under
the floor and the 5 % check where it reads at or over it.

The judge is fed the built mux2tg_1 Liberty (BUILD/liberty/, made by `make flow`) with a bench
result holding exactly its figures, then one or more leakage figures moved on both sides, just
over and just under the floor; the counting rules are fed unequal readings in both orders.
"""
from __future__ import annotations

import re

import pytest

from carecomp import CELLS_DIR, spec as specmod
from carecomp.cells import all_cells, load
from carecomp.char import bench as B
from carecomp.char import libfile as LF
from carecomp.char import liberty as L
from carecomp.char.check import judge as J, plan as P
from carecomp.char.writer import leak_figures, leak_floor_nw
from carecomp.tech import ToolError
from conftest import BUILD, bench_of_lib

MUX = "mux2tg_1"
VDD = float(specmod.corners()["tt"]["vdd"])
GMIN = float(specmod.spec()["liberty"]["leakage_gmin_s"])
F = J.leak_floor_nw(VDD)
REL = specmod.tol("liberty_check_leakage_rel")


def _text() -> str:
    p = L.lib_path(BUILD / "liberty", B.corner("tt"))
    if not p.is_file():
        pytest.fail(f"no regenerated Liberty {p}: run `make flow` first")
    return p.read_text()


def _cell():
    return load(MUX, CELLS_DIR)


def _cell_block(text: str, name: str) -> tuple:
    a = text.index(f'cell ("{name}")')
    b = text.find('\n  cell ("', a + 1)
    return a, (len(text) if b < 0 else b)


def _set_state(text: str, when: str, value: float) -> str:
    """The text with the mux's leakage_power value of state `when` set."""
    a, b = _cell_block(text, _cell().name)
    blk, n = re.subn(rf'(when : "{re.escape(when)}";\s*value : )[^;]+;', rf"\g<1>{value!r};", text[a:b])
    assert n == 1, when
    return text[:a] + blk + text[b:]


def _set_cell(text: str, value: float) -> str:
    a, b = _cell_block(text, _cell().name)
    blk, n = re.subn(r"(cell_leakage_power : )[^;]+;", rf"\g<1>{value!r};", text[a:b], count=1)
    assert n == 1
    return text[:a] + blk + text[b:]


def _bench_of(text: str) -> dict:
    """A bench result holding exactly the Liberty's figures for the mux (its vdd the tt corner's)."""
    res = bench_of_lib(text, _cell())
    assert res["vdd"] == VDD
    return res


def _probs(text: str, bench: dict) -> list:
    return J.bench_checks(_cell(), LF.parse(text), bench, {})


STATES = [P.when(s) for s in P.input_states(load(MUX, CELLS_DIR))]
WHEN = STATES[3]

# (Liberty value, bench reading, passes): either sign, just under and just over the floor
AT_FLOOR = [
    (0.0, 0.99 * F, True), (0.0, -0.99 * F, True),            # a residue read, 0 written
    (0.0, 1.01 * F, False), (0.0, -1.01 * F, False),          # a real reading over it: 0 is wrong
    (0.99 * F, 0.99 * F, False), (-0.99 * F, -0.99 * F, False),   # under it: must be written as 0
    (1.01 * F, 0.99 * F, False),                              # Liberty over, bench under: must be 0
    (1.01 * F, 1.01 * F, True), (-1.01 * F, -1.01 * F, True),     # both over it: the 5 % check
    ((1 + REL * 0.98) * 2 * F, 2 * F, True), ((1 - REL * 0.98) * 2 * F, 2 * F, True),
    ((1 + REL * 1.02) * 2 * F, 2 * F, False), ((1 - REL * 1.02) * 2 * F, 2 * F, False),
]


def test_floor_is_gmin_times_vdd_squared_in_both_benches():
    assert F == pytest.approx(GMIN * VDD * VDD * 1e9)
    assert leak_floor_nw(GMIN, VDD) == pytest.approx(F) == pytest.approx(P.leak_floor_nw(VDD))


def test_built_mux_passes_its_own_figures():
    text = _text()
    assert _probs(text, _bench_of(text)) == []


@pytest.mark.parametrize("lib,bench,ok", AT_FLOOR)
def test_state_leakage_at_the_floor(lib, bench, ok):
    """One state's figure moved (Liberty and bench); every other state and the cell's mean stay
    equal: only that state's check may report, and only where the rule says so."""
    text = _set_state(_text(), WHEN, lib)
    b = _bench_of(_text())
    b["leakage"][WHEN] = bench
    probs = _probs(text, b)
    if ok:
        assert probs == []
    else:
        assert probs and all(p.startswith(f"leakage[{WHEN}]") for p in probs), probs


@pytest.mark.parametrize("lib,bench,ok", AT_FLOOR)
def test_cell_leakage_at_the_floor(lib, bench, ok):
    text = _set_cell(_text(), lib)
    b = _bench_of(_text())
    b["cell_leakage"] = bench
    probs = _probs(text, b)
    if ok:
        assert probs == []
    else:
        assert probs and all(p.startswith("cell_leakage_power") for p in probs), probs


@pytest.mark.parametrize("bad", [0, len(STATES) - 1])
def test_one_state_fails_while_the_others_pass(bad):
    """Every state a residue under the floor written as 0 (they pass), except one whose bench
    reading is over the floor while its Liberty figure is 0: that state alone fails."""
    text = _text()
    b = _bench_of(text)
    for k, w in enumerate(STATES):
        text = _set_state(text, w, 0.0)
        b["leakage"][w] = (-1) ** k * 0.5 * F
    b["leakage"][STATES[bad]] = 1.5 * F
    probs = _probs(text, b)
    assert [p.split(":")[0] for p in probs] == [f"leakage[{STATES[bad]}]"], probs


def test_bench_without_its_supply_fails():
    text = _text()
    b = _bench_of(text)
    b.pop("vdd")
    assert any("no supply voltage" in p for p in _probs(text, b))


# --------------------------------------------------------------- counting rules, both benches

COUNT = [  # readings -> (states as counted, cell figure)
    ([0.5 * F, 3.0 * F], ([0.0, 3.0 * F], 1.5 * F)),
    ([-0.9 * F, 1.5 * F], ([0.0, 1.5 * F], 0.0)),       # the mean of the counted states under the floor
    ([2.0 * F, 4.0 * F], ([2.0 * F, 4.0 * F], 3.0 * F)),
    ([-0.2 * F, 0.3 * F], ([0.0, 0.0], 0.0)),
]


@pytest.mark.parametrize("readings,want", COUNT)
@pytest.mark.parametrize("order", [1, -1])
def test_writer_and_bench_count_alike(readings, want, order):
    rd, st = readings[::order], want[0][::order]
    states, mean = leak_figures({f"s{k}": v for k, v in enumerate(rd)}, GMIN, VDD)
    assert list(states.values()) == pytest.approx(st) and mean == pytest.approx(want[1])
    assert P.cell_leakage_nw(rd, F) == pytest.approx(want[1])
    assert [P.leak_counted(v, F) for v in rd] == pytest.approx(st)


def test_bench_mean_of_no_state_fails():
    with pytest.raises(ToolError, match="no leakage state"):
        P.cell_leakage_nw([], F)


def test_built_liberty_writes_no_figure_under_the_floor():
    """In both corners' regenerated Liberty every leakage figure of every cell is 0 or at least
    the floor in magnitude; mux2tg_1's states with every pin high (no path from VPWR) are 0."""
    for cor in B.corners():
        floor = leak_floor_nw(GMIN, cor.vdd)
        cells = LF.cells_of(L.read_lib(L.lib_path(BUILD / "liberty", cor)))
        for c in all_cells(CELLS_DIR):
            if not c.has_devices:
                continue
            lc = cells[c.name]
            vals = [float(lc.attr("cell_leakage_power"))] + [float(g.attr("value")) for g in lc.sub("leakage_power")]
            assert all(v == 0.0 or abs(v) >= floor for v in vals), (c.name, cor.name, vals)
        mux = {g.attr("when"): float(g.attr("value")) for g in cells[_cell().name].sub("leakage_power")}
        assert mux["A0&A1&S&!SN"] == 0.0 and mux["A0&A1&!S&SN"] == 0.0, (cor.name, mux)
