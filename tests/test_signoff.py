"""The main flow's verdicts (made by `make flow` before the tests): every gate passes on every
cell, array and the block, and every step wrote verdicts for every cell it covers."""
from __future__ import annotations

import pytest

from carecomp.cells import all_cells
from carecomp.flow import STEPS
from carecomp.verdict import Verdict
from conftest import BUILD


def _verdicts():
    out = []
    for step in STEPS:
        vdir = BUILD / "verdicts" / step
        for f in sorted(vdir.glob("*.json")) if vdir.is_dir() else []:
            out.append((step, f))
    return out


VERDICTS = _verdicts()


def test_flow_ran_and_exited_zero():
    rc = BUILD / "flow.rc"
    assert rc.exists(), "the flow did not record its exit status: run `make flow`"
    assert rc.read_text().strip() == "0", f"the flow exited {rc.read_text().strip()}"


@pytest.mark.parametrize("step", list(STEPS))
def test_step_wrote_verdicts(step):
    vdir = BUILD / "verdicts" / step
    assert vdir.is_dir() and any(vdir.glob("*.json")), f"step {step} wrote no verdict"


# steps that give one verdict per cell (subject = the cell's name)
PER_CELL = ["gds", "kitxor", "extract", "lvs", "sim", "lef"]


@pytest.mark.parametrize("step", PER_CELL)
@pytest.mark.parametrize("cell", [c.folder for c in all_cells()])
def test_every_cell_has_a_verdict(step, cell):
    vdir = BUILD / "verdicts" / step
    subjects = [Verdict.read(f).subject for f in vdir.glob("*.json")] if vdir.is_dir() else []
    assert any(cell in s for s in subjects), f"{step}: no verdict names {cell} (have {subjects})"


@pytest.mark.parametrize("step,path", VERDICTS, ids=[f"{s}:{p.stem}" for s, p in VERDICTS])
def test_gate_passes(step, path):
    v = Verdict.read(path)
    assert v.passed, v.line()
