"""Energy drawn through the input pins (the figure the beside report prints beside the supply's).

A pin that drives diffusion (cell.yaml diffusion_inputs) passes current from its driver into the
cell and on to the outputs; the supply current of the cell alone does not show it. The energy a
CMOS driver would take from its own VPWR to feed the pins is

    E = vdd x (the charge flowing into the input pins while the current flows into them)

(current out of a pin goes into the driver's VGND and costs its VPWR nothing): per vector, the
positive part of the current into each pin integrated over the vector's window, summed over the
pins, times vdd; per operation, the mean of the per-vector energies over a sequence that returns
to its first vector (each window is one operation: one input vector applied). Units: the caller's
(seconds and amperes give joules).

    input_energy(t, currents, vdd, windows) -> {"per_vector": [...], "per_operation": x, "per_pin": {...}}

The currents are sampled waveforms (ngspice's written points), linearly interpolated between the
points; the positive part is integrated exactly on each linear piece. A garbled input (lengths that
differ, a value that is not a finite number, time not increasing, a window outside the waveform)
raises carecomp.tech.ToolError.
"""
from __future__ import annotations

import math
from bisect import bisect_left, bisect_right

from ..tech import ToolError


def _check(t: list, y: list, name: str) -> None:
    if len(t) != len(y) or len(t) < 2:
        raise ToolError(f"input energy: {name} has {len(y)} points against {len(t)} time points")
    if not all(math.isfinite(float(x)) for x in y) or not all(math.isfinite(float(x)) for x in t):
        raise ToolError(f"input energy: {name} holds a value that is not a finite number")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise ToolError("input energy: time does not increase")


def _at(t: list, y: list, x: float) -> float:
    k = bisect_left(t, x)
    if k < len(t) and t[k] == x:
        return y[k]
    return y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])


def positive_integral(t: list, y: list, a: float, b: float) -> float:
    """Integral of max(y, 0) over [a, b], y linear between the points (exact on each piece)."""
    if not (t[0] <= a < b <= t[-1]):
        raise ToolError(f"input energy: window {a:.4g}-{b:.4g} lies outside the waveform {t[0]:.4g}-{t[-1]:.4g}")
    i, j = bisect_right(t, a), bisect_left(t, b)
    xs = [a] + list(t[i:j]) + [b]
    ys = [_at(t, y, a)] + list(y[i:j]) + [_at(t, y, b)]
    s = 0.0
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if y0 >= 0 and y1 >= 0:
            s += (x1 - x0) * (y0 + y1) / 2
        elif y0 > 0 > y1 or y0 < 0 < y1:
            xc = x0 + (x1 - x0) * y0 / (y0 - y1)          # the zero crossing
            s += (xc - x0) * y0 / 2 if y0 > 0 else (x1 - xc) * y1 / 2
    return s


def input_energy(t: list, currents: dict, vdd: float, windows: list) -> dict:
    """currents {pin: [current into the pin]} on the time points t; windows [(start, end)] one per
    vector. Returns per_vector [energy per window], per_operation (their mean) and per_pin {pin:
    [energy per window]}."""
    if not currents:
        raise ToolError("input energy: no input pin current given")
    if not windows:
        raise ToolError("input energy: no vector window given")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ToolError(f"input energy: vdd {vdd!r} is not a positive number")
    per_pin = {}
    for pin, i in currents.items():
        _check(t, i, f"the current of pin {pin}")
        per_pin[pin] = [vdd * positive_integral(t, i, a, b) for a, b in windows]
    per_vector = [sum(per_pin[p][k] for p in per_pin) for k in range(len(windows))]
    return {"per_vector": per_vector, "per_operation": sum(per_vector) / len(per_vector), "per_pin": per_pin}
