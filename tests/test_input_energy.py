"""The energy drawn through the input pins (carecomp.beside.operation: meter_lines, meter_meas and
input_energy_pj): vdd x the charge flowing into a pin while it flows in, against a hand-computed
case, a linear ramp into a capacitor with a resistor to ground simulated by ngspice with the same
meter and measure lines the energy-per-operation deck uses."""
from __future__ import annotations

import pytest

from carecomp.beside import operation as OP
from carecomp.char import bench as B
from carecomp.sim import ngspice

VDD, C, R = 1.8, 10e-15, 1e6          # 10 fF, 1 MOhm from the pin to ground
T1, TR, T2 = 1e-9, 0.2e-9, 5e-9       # rise from T1 over TR, fall from T2 over TR; windows of 4 ns


def _charges(tmp_path) -> dict:
    """{window: qin_p (C)} of the two 4 ns windows."""
    src = {"P": "-i(vp)"}                              # the source's current flows into its + node
    out = {}
    for k, (a, b) in enumerate(((0.0, 4.0), (4.0, 8.0))):
        deck = "\n".join([
            "* input energy hand case: a PWL source on pin p, C and R from p to ground",
            f"vp p 0 PWL(0 0 {T1!r} 0 {T1 + TR!r} {VDD!r} {T2!r} {VDD!r} {T2 + TR!r} 0)",
            f"cp p 0 {C!r}", f"rp p 0 {R!r}", *OP.meter_lines(src),
            ".control", "tran 1p 8n 0 2p", f'echo "{OP.MARK} 0"', *OP.meter_meas(src, a, b),
            'echo "END"', "quit", ".endc", ".end", ""])
        text = ngspice.run(deck, tmp_path / f"w{k}", "rc")
        out[k] = B.parse_points(text, ["qin_p"], marker=OP.MARK)[("0",)]["qin_p"]
    return out


def test_rc_case_against_the_hand_computed_energy(tmp_path):
    q = _charges(tmp_path)
    e1 = OP.input_energy_pj({"P": q[0]}, VDD) * 1e-12
    e2 = OP.input_energy_pj({"P": q[1]}, VDD) * 1e-12
    # window 1: the capacitor's charge C vdd, plus the resistor's v/R over the ramp (half of it)
    # and the high level from T1 + TR to 4 ns
    want1 = VDD * (C * VDD + VDD / R * (TR / 2 + (4e-9 - T1 - TR)))
    # window 2: v/R from 4 ns to T2; on the falling ramp the capacitor's discharge current
    # C vdd / TR (90 uA) outweighs v/R (1.8 uA): no current flows in; afterwards v = 0
    want2 = VDD * (VDD / R * (T2 - 4e-9))
    assert e1 == pytest.approx(want1, rel=0.01)
    assert e2 == pytest.approx(want2, rel=0.01)
    # a halved capacitor is caught
    assert abs(e1 - VDD * (C / 2 * VDD + VDD / R * (TR / 2 + 2.8e-9))) > 0.2 * want1
