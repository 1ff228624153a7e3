"""Energy per operation on our bench: the energy drawn from VPWR, and the energy drawn through the
input pins, per change of the input vector.

One ngspice run per (cell, corner) walks the input vectors through every ordered pair of distinct
vectors once (an Euler circuit of the complete directed graph on the 2^n vectors, from and back to
the all-zero vector: 2^n (2^n - 1) changes), each vector held docs/spec.yaml beside.operation_window_ns,
every input that changes ramping linearly over the bench ramp (bench.input_slew_ns / 0.6), the
bench load on every output. Per change:

- from VPWR: vdd x the charge drawn from the VPWR source over the whole walk, divided by the
  number of changes (the load's share included: both cells of a pair drive the same loads);
- through the inputs: vdd x the charge into the input pins, counting only the current that flows
  into a pin (what a CMOS driver would take from its VPWR; current pushed back out of a pin into
  its driver is returned, not counted), divided by the number of changes. The positive part is
  taken in ngspice by a B-source per pin (max(current, 0)) integrated by .meas.

This is the project's one measure of the energy drawn through the input pins: meter_lines and
meter_meas (the deck's lines), input_energy_pj (the figure).

At the end of every window every output must lie within tolerances.output_margin_frac of the rail
the cell's function gives, or the run fails (a cell that does not switch, or a garbled netlist,
gives no energy figure).
"""
from __future__ import annotations

import math
from pathlib import Path

from .. import spec as specmod
from ..char import bench as B
from ..tech import ToolError

MARK = "OPS"


def walk(n: int) -> list:
    """Vectors (integers, input 0 the most significant bit) of an Euler circuit through every
    ordered pair (u, v), u != v, of the 2^n vectors: 2^n (2^n - 1) + 1 entries, from 0 back to 0."""
    N = 2 ** n
    if N < 2:
        raise ToolError("a walk needs at least one input")
    nxt = {u: [v for v in range(N) if v != u] for u in range(N)}
    stack, path = [0], []
    while stack:
        u = stack[-1]
        if nxt[u]:
            stack.append(nxt[u].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


def bits(v: int, names: list) -> dict:
    return {p: (v >> (len(names) - 1 - k)) & 1 for k, p in enumerate(names)}


def window_ns() -> float:
    return float(specmod.spec()["beside"]["operation_window_ns"])


def pwl(levels: list, vdd: float, win: float, ramp: float) -> str:
    """PWL points of one input: level[k] from k * win (the first held from 0), ramping over `ramp`."""
    pts = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * win
            pts += [(t, levels[k - 1]), (t + ramp, levels[k])]
    return " ".join(f"{B.fmt(t)}n {B.fmt(vdd * v)}" for t, v in pts)


def meter_lines(src: dict) -> list:
    """Netlist lines: per pin of src {pin: ngspice current into the pin}, a B-source whose voltage
    is the positive part of that current (node q_<pin>)."""
    return [f"bq_{i.lower()} q_{i.lower()} 0 V = max({expr}, 0)" for i, expr in src.items()]


def meter_meas(src: dict, t0_ns: float, t1_ns: float) -> list:
    """.control lines: qin_<pin>, the charge into each pin of src from t0 to t1 (ns), counting only
    the current that flows in (INTEG of meter_lines' node)."""
    return [f"meas tran qin_{i.lower()} INTEG v(q_{i.lower()}) FROM={B.fmt(t0_ns)}n TO={B.fmt(t1_ns)}n"
            for i in src]


def deck(cell, cor: B.Corner, netlist: Path, meters: dict | None = None) -> tuple:
    """(deck text, vectors, check times ns). `meters` {name: ngspice current vector} adds the
    positive part of further input currents (for instance a source inside a wrapper that stands
    for an input's driver); its sign must be 'into the pin' positive."""
    slew, load = B.bench_point()
    ramp = B.ramp_ns(slew)
    win = window_ns()
    seq = walk(len(cell.inputs))
    vecs = [bits(v, cell.inputs) for v in seq]
    L = B.deck_head(f"{cell.name} energy per operation, corner {cor.name}", cor, netlist, cell)
    src = {}
    for i in cell.inputs:
        s = f"vin_{i.lower()}"
        L.append(f"{s} {B.signal_node(i)} 0 PWL({pwl([v[i] for v in vecs], cor.vdd, win, ramp)})")
        src[i] = f"-i({s})"
    src.update(meters or {})
    L += meter_lines(src)
    for o in cell.outputs:
        L.append(f"cl_{o.lower()} {B.signal_node(o)} 0 {B.fmt(load)}p")
    t0, t1 = win, len(vecs) * win
    checks = [(k + 1) * win - 0.01 for k in range(len(vecs))]
    L.append(".control")
    L.append(f"tran 2p {B.fmt(t1)}n 0 {B.fmt(B.tmax_ns(ramp))}n")
    L.append(f"echo \"{MARK} 0\"")
    L.append(f"meas tran epw INTEG i(v{B.SUPPLY_NODE}) FROM={B.fmt(t0)}n TO={B.fmt(t1)}n")
    L += meter_meas(src, t0, t1)
    for k, t in enumerate(checks):
        for o in cell.outputs:
            L.append(f"meas tran lv_{o.lower()}_{k} FIND v({B.signal_node(o)}) AT={B.fmt(t)}n")
    L += ["echo \"END\"", "quit", ".endc", ".end", ""]
    return "\n".join(L), vecs, list(src)


def input_energy_pj(charges_c: dict, vdd: float) -> float:
    """vdd x the charge (C, each >= 0) into the input pins, pJ."""
    bad = [k for k, q in charges_c.items() if not math.isfinite(q) or q < 0]
    if bad:
        raise ToolError(f"input charge of {bad} is not a finite non-negative number: {charges_c}")
    return vdd * sum(charges_c.values()) * 1e12


def values(text: str, cell, cor: B.Corner, vecs: list, pins: list) -> dict:
    """{'vpwr_pj', 'inputs_pj', 'total_pj', 'ops', 'per_pin_pj'} per change, from a finished run;
    a failed measure, a missing value or an output off its rail at a window's end is an error."""
    names = ["epw"] + [f"qin_{i.lower()}" for i in pins] + \
            [f"lv_{o.lower()}_{k}" for k in range(len(vecs)) for o in cell.outputs]
    pts = B.parse_points(text, names, marker=MARK)
    if ("0",) not in pts:
        raise ToolError(f"{cell.name} {cor.name}: no energy-per-operation result")
    v = pts[("0",)]
    margin = specmod.tol("output_margin_frac") * cor.vdd
    for k, vec in enumerate(vecs):
        want = cell.evaluate(vec)
        for o in cell.outputs:
            got = v[f"lv_{o.lower()}_{k}"]
            rail = cor.vdd * want[o]
            if abs(got - rail) > margin:
                raise ToolError(f"{cell.name} {cor.name}: {o} at {got:.3f} V at the end of vector "
                                f"{B.when_of(vec)}, not within {margin:.3f} V of {rail:g} V")
    ops = len(vecs) - 1
    vp = -cor.vdd * v["epw"] * 1e12 / ops
    per = {i: input_energy_pj({i: v[f"qin_{i.lower()}"]}, cor.vdd) / ops for i in pins}
    ins = input_energy_pj({i: v[f"qin_{i.lower()}"] for i in pins}, cor.vdd) / ops
    if not math.isfinite(vp):
        raise ToolError(f"{cell.name} {cor.name}: energy from VPWR {vp!r} pJ per change")
    return {"vpwr_pj": vp, "inputs_pj": ins, "total_pj": vp + ins, "ops": ops, "per_pin_pj": per}
