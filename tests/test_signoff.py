"""The main flow's verdicts (made by `make flow` before the tests): every gate passes on every
cell, array and the block, and every step wrote verdicts for every cell it covers. Nothing is
collected at import time: with no build folder every test here fails."""
from __future__ import annotations

import pytest

from carecomp import misses
from carecomp.cells import all_cells
from carecomp.flow import STEPS
from carecomp.verdict import Verdict
from conftest import BUILD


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


@pytest.mark.parametrize("step", list(STEPS))
def test_gate_passes(step):
    """Every verdict of the step passes or is a listed miss of UNMET.md (carecomp.misses: only the
    kinds docs/spec.yaml listable_misses names); verdicts are read when the test runs, so a missing
    build folder or a step with no verdict fails here (never an empty, skipped parameter set)."""
    vdir = BUILD / "verdicts" / step
    files = sorted(vdir.glob("*.json")) if vdir.is_dir() else []
    assert files, f"step {step} wrote no verdict under {vdir}: run `make flow` first"
    j = misses.judge_build(BUILD, [step])
    assert j.passed, "\n".join(j.failing + j.errors)
