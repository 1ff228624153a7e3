"""The fixed list of planted faults: each patch in tests/faults/ is applied to a copy of the cells
(never a switch in the product) and must be caught by the gates its header names, while the
gates it names as passing still pass."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, copy_repo_views, run_steps

FAULT_DIR = ROOT / "tests" / "faults"
# The faults issue 2 asks for; every one runs on every CI run (nothing is drawn at random).
REQUIRED = {
    "drc_spacing": "a spacing cut below the rule: both DRCs fail",
    "lvs_contact_removed": "the only contact of a node removed: LVS fails",
    "buf4_inner_cut": "buf_4's inner node cut: LVS and the simulation fail",
    "lef_pin_moved": "a LEF pin moved off its shape: the LEF gate fails",
    "liberty_delay_halved": "a Liberty delay halved: the Liberty gate fails",
    "lvs_width": "one device's W or L just past netgen's 1 % tolerance: LVS alone fails",
    "lvs_port_swap": "two ports swapped in the subcircuit line: LVS alone fails",
}
FAULTS = sorted(FAULT_DIR.glob("*.patch"))


def header(path: Path) -> dict:
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# DELIBERATE TEST BUG"):
        raise AssertionError(f"{path.name}: first line must say it is a deliberate test bug")
    h = {"cells": [], "expect-fail": [], "expect-pass": []}
    for ln in lines:
        if not ln.startswith("#"):
            break
        key, _, val = ln[1:].strip().partition(":")
        if key.strip() in h:
            h[key.strip()] = val.split()
    if not h["expect-fail"]:
        raise AssertionError(f"{path.name}: no expect-fail line")
    return h


def test_every_required_fault_is_planted():
    have = {p.stem for p in FAULTS}
    missing = sorted(set(REQUIRED) - have)
    assert not missing, f"fault patches missing from tests/faults/: {missing}"


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_is_caught(patch, tmp_path):
    h = header(patch)
    repo = copy_repo_views(tmp_path / "repo")
    p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=repo,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} does not apply: {p.stdout}{p.stderr}"
    steps = h["expect-fail"] + h["expect-pass"]
    res = run_steps(steps, h["cells"], repo / "cells", repo / "lib", tmp_path / "build")
    for s in h["expect-fail"]:
        assert res[s], f"{patch.stem}: step {s} wrote no verdict"
        assert any(not v.passed for v in res[s]), f"{patch.stem}: step {s} did not catch the fault"
    for s in h["expect-pass"]:
        assert res[s], f"{patch.stem}: step {s} wrote no verdict"
        bad = [v.line() for v in res[s] if not v.passed]
        assert not bad, f"{patch.stem}: step {s} should pass on this fault but failed: {bad}"


def test_fault_header_is_required(tmp_path):
    bad = tmp_path / "x.patch"
    bad.write_text("--- a/cells/inv_2/layout.py\n+++ b/cells/inv_2/layout.py\n")
    with pytest.raises(AssertionError):
        header(bad)
