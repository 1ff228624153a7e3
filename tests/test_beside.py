"""The beside-the-kit report: interpolation, our figures read at the bench index point, and a
missing kit or a unit mismatch failing loudly."""
from __future__ import annotations

import pytest

from carecomp import ROOT, beside
from carecomp.char import libfile as LF
from carecomp.spec import spec
from carecomp.tech import ToolError

T = LF.Table([0.1, 0.3], [0.01, 0.05], [[1.0, 2.0], [3.0, 5.0]])


def test_bilinear_at_corners_and_inside():
    assert beside.bilinear(T, 0.1, 0.01) == 1.0
    assert beside.bilinear(T, 0.3, 0.05) == 5.0
    assert beside.bilinear(T, 0.1, 0.05) == 2.0      # index_2 runs along a row
    assert beside.bilinear(T, 0.3, 0.01) == 3.0      # index_1 runs down the rows
    assert beside.bilinear(T, 0.2, 0.03) == pytest.approx((1 + 2 + 3 + 5) / 4)


@pytest.mark.parametrize("x1,x2", [(0.05, 0.02), (0.35, 0.02), (0.2, 0.005), (0.2, 0.06)])
def test_no_extrapolation(x1, x2):
    with pytest.raises(LF.LibertyError):
        beside.bilinear(T, x1, x2)


def test_our_figures_are_the_liberty_table_at_the_bench_point():
    b = spec()["bench"]
    lib = LF.parse((ROOT / "lib" / "carecomp_sc__tt_025C_1v80.lib").read_text())
    f = beside.figures(lib, "carecomp_sc__inv_2", "Y", "A", b["input_slew_ns"], b["load_pf"])
    tim = LF.timing_of(LF.pin_of(LF.cells_of(lib)["carecomp_sc__inv_2"], "Y"), "A")
    assert f["cell_rise_ns"] == LF.table(tim, "cell_rise").at(b["input_slew_ns"], b["load_pf"])
    assert f["cell_fall_ns"] == LF.table(tim, "cell_fall").at(b["input_slew_ns"], b["load_pf"])
    assert f["cell_rise_ns"] != f["cell_fall_ns"]


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent")
    with pytest.raises(ToolError):
        beside.kit_libs()


def test_nokit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ToolError):
        beside.kit_libs()


def test_unit_mismatch_fails(monkeypatch, tmp_path):
    text = (ROOT / "lib" / "carecomp_sc__tt_025C_1v80.lib").read_text()
    bad = tmp_path / "kit.lib"
    bad.write_text(text.replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    assert bad.read_text() != text
    monkeypatch.setattr(beside, "kit_libs", lambda: {"sky130_fd_sc_hd": bad})
    with pytest.raises(ToolError):
        beside.compare(tmp_path)
