"""The energy drawn through the input pins (carecomp.sim.energy.input_energy): vdd x the charge
flowing into the pins while it flows in, per vector window and per operation (their mean),
against hand-computed cases: a linear ramp into a capacitor with a resistor to ground, simulated
by ngspice, and synthetic waveforms (a current changing sign within a piece; garbled inputs)."""
from __future__ import annotations

import re

import pytest

from carecomp.sim import ngspice
from carecomp.sim.energy import input_energy, positive_integral
from carecomp.tech import ToolError

VDD, C, R = 1.8, 10e-15, 1e6          # 10 fF, 1 MOhm from the pin to ground
T1, TR, T2 = 1e-9, 0.2e-9, 5e-9       # rise from T1 over TR, fall from T2 over TR; windows of 4 ns


def _wave(tmp_path):
    deck = "\n".join([
        "* input energy hand case: a PWL source on pin p, C and R from p to ground",
        f"vp p 0 PWL(0 0 {T1!r} 0 {T1 + TR!r} {VDD!r} {T2!r} {VDD!r} {T2 + TR!r} 0)",
        f"cp p 0 {C!r}", f"rp p 0 {R!r}",
        ".control", "tran 1p 8n 0 2p", "set filetype=ascii", "write w.raw i(vp)", "quit", ".endc", ".end", ""])
    ngspice.run(deck, tmp_path, "rc")
    from carecomp.char.check import wave as W
    raw = W.read_raw(tmp_path / "w.raw")
    t = W.vector(raw, "time")
    i_in = [-x for x in W.vector(raw, "i(vp)")]       # the source's current flows into its + node
    return t, i_in


def test_rc_case_against_the_hand_computed_energy(tmp_path):
    t, i_in = _wave(tmp_path)
    e = input_energy(t, {"P": i_in}, VDD, [(0.0, 4e-9), (4e-9, 8e-9)])
    # window 1: the capacitor's charge C vdd, plus the resistor's v/R over the ramp (half of it)
    # and the high level from T1 + TR to 4 ns
    want1 = VDD * (C * VDD + VDD / R * (TR / 2 + (4e-9 - T1 - TR)))
    # window 2: v/R from 4 ns to T2; on the falling ramp the capacitor's discharge current
    # C vdd / TR (90 uA) outweighs v/R (1.8 uA): no current flows in; afterwards v = 0
    want2 = VDD * (VDD / R * (T2 - 4e-9))
    assert e["per_vector"][0] == pytest.approx(want1, rel=0.01)
    assert e["per_vector"][1] == pytest.approx(want2, rel=0.01)
    assert e["per_operation"] == pytest.approx((want1 + want2) / 2, rel=0.01)
    # a halved or doubled capacitor is caught
    assert abs(e["per_vector"][0] - VDD * (C / 2 * VDD + VDD / R * (TR / 2 + 2.8e-9))) > 0.2 * want1


def test_current_changing_sign_within_a_piece():
    t = [0.0, 1.0, 2.0]
    i = [1.0, -1.0, -1.0]                   # positive over [0, 0.5]: area 0.25
    assert positive_integral(t, i, 0.0, 2.0) == pytest.approx(0.25)
    assert positive_integral(t, [-x for x in i], 0.0, 2.0) == pytest.approx(0.25 + 1.0)
    e = input_energy(t, {"A": i, "B": [0.5, 0.5, 0.5]}, 2.0, [(0.0, 1.0), (1.0, 2.0)])
    assert e["per_pin"]["A"] == pytest.approx([0.5, 0.0])
    assert e["per_pin"]["B"] == pytest.approx([1.0, 1.0])
    assert e["per_vector"] == pytest.approx([1.5, 1.0]) and e["per_operation"] == pytest.approx(1.25)


@pytest.mark.parametrize("bad", ["lengths", "nan", "time", "window", "nopin", "nowindow", "vdd"])
def test_garbled_input_fails(bad):
    t, i = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    args = {"t": t, "currents": {"A": i}, "vdd": 1.8, "windows": [(0.0, 2.0)]}
    if bad == "lengths":
        args["currents"] = {"A": i[:2]}
    elif bad == "nan":
        args["currents"] = {"A": [0.0, float("nan"), 0.0]}
    elif bad == "time":
        args["t"] = [0.0, 2.0, 1.0]
    elif bad == "window":
        args["windows"] = [(0.0, 3.0)]
    elif bad == "nopin":
        args["currents"] = {}
    elif bad == "nowindow":
        args["windows"] = []
    else:
        args["vdd"] = float("nan")
    with pytest.raises(ToolError, match="input energy"):
        input_energy(**args)
