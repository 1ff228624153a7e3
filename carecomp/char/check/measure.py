"""Figures from the waveforms of the Liberty gate's own bench, and their worst case per arc.

Per edge run (input rises at t1, falls at t2; halves [t1, t2] and [t2, tstop]):
  * the output's level at the start and at the end of each half, each required to lie within
    settle_frac x vdd of a rail over the whole last fifth of its hold (settled);
  * the direction: the output's change over the first half (rising input); no change is an
    arc that did not switch (a failure);
  * delay: the output's last mid-threshold crossing in its direction within the half, minus the
    input's mid-threshold crossing; transition: the output's last lo-hi (or hi-lo) crossing pair;
  * energy: -vdd x the trapezoid integral of i(vsup) over the half; the load's energy: the
    integral of v(out) x i(meter) over the half in which the output rises; internal_power =
    energy - load energy (the kit's convention);
  * the input's own lo-hi time, which must be the point's slew (the stimulus is what it says).
Per cap run: charge into the pin (integral of its source's current) over each half / vdd.
Per leak run: -vdd x i(vsup) of the operating point, nW; cell_leakage the mean over the states,
each counted as 0 under plan.leak_floor_nw (docs/specification.md, Liberty conventions).
"""
from __future__ import annotations

from pathlib import Path

from ... import spec as specmod
from ...tech import ToolError
from ...tools import need, run as run_tool, spiceinit
from . import plan as P
from . import wave as W
from .deck import Job, Run, node

NS, PJ, PF, NW = 1e9, 1e12, 1e12, 1e9


def run_job(job: Job) -> Job:
    """Write the deck and run ngspice in job.rundir (one thread), then measure every run."""
    try:
        need("ngspice")
        d = Path(job.rundir)
        d.mkdir(parents=True, exist_ok=True)
        for old in d.glob("w*.raw"):
            old.unlink()
        spiceinit(d)
        (d / "deck.sp").write_text(job.deck)
        p = run_tool(["ngspice", "-b", "deck.sp"], d, "ngspice.log")
        text = p.stdout + p.stderr
        if p.returncode != 0 or "CHECK-BENCH-END" not in text:
            err = [ln.strip() for ln in text.splitlines() if ln.strip().lower().startswith("error")]
            raise ToolError(f"ngspice exited {p.returncode} without finishing its runs"
                            + (f": {err[0]}" if err else f" (see ngspice.log in {d.name})"))
        job.result = {k: measure_run(job, r, W.read_raw(d / f"w{k}.raw")) for k, r in enumerate(job.runs)}
    except ToolError as e:
        job.error = str(e)
    return job


def _settled(t, v, a, b, vdd, where) -> int:
    """1 / 0: the rail v stays within settle_frac x vdd of over the last fifth of [a, b]."""
    band = P.settle_frac() * vdd
    lo_t = b - (b - a) / 5
    seg = [x for tt, x in zip(t, v) if lo_t <= tt <= b] + [W.at(t, v, lo_t), W.at(t, v, b)]
    if all(x <= band for x in seg):
        return 0
    if all(x >= vdd - band for x in seg):
        return 1
    raise ToolError(f"{where}: output between {min(seg):.4g} and {max(seg):.4g} V over "
                    f"{lo_t * NS:.4g}-{b * NS:.4g} ns, not within {P.settle_frac():.0%} of a rail (not settled)")


def _last(xs: list, where: str, what: str) -> float:
    if not xs:
        raise ToolError(f"{where}: no {what} crossing")
    return xs[-1]


def edge_figures(cor, r: Run, raw: dict, where: str) -> dict:
    vdd, th = cor.vdd, P.thresholds()
    tm = {k: v / NS for k, v in P.times(*r.point).items()}
    t = W.vector(raw, "time")
    vin, vout = W.vector(raw, f"v({node(r.rel)})"), W.vector(raw, f"v({node(r.out)})")
    isup, imet = W.vector(raw, "i(vsup)"), W.vector(raw, f"i(vm_{r.out.lower()})")
    if abs(t[-1] - tm["tstop"]) > 1e-3 * tm["tstop"]:
        raise ToolError(f"{where}: waveform ends at {t[-1]:.4g} s, not {tm['tstop']:.4g} s")
    halves = [(tm["t1"], tm["t2"]), (tm["t2"], tm["tstop"])]
    lv = [_settled(t, vout, 0.0, tm["t1"], vdd, where)] + [_settled(t, vout, a, b, vdd, where) for a, b in halves]
    if lv[0] == lv[1] or lv[1] == lv[2]:
        raise ToolError(f"{where}: the output did not switch (levels {lv} at the half ends)")
    res = {"sense": "positive" if lv[1] == 1 else "negative"}
    e_load = None
    energies = {}
    for h, ((a, b), in_rise) in enumerate(zip(halves, (True, False))):
        out_rise = lv[h + 1] == 1
        seg = lambda xs: [x for x in xs if a <= x <= b]   # noqa: E731
        t_in = _last(seg(W.crossings(t, vin, th["mid"] * vdd, in_rise)), where, "input mid")
        lo_i = _last(seg(W.crossings(t, vin, th["lo"] * vdd, in_rise)), where, "input lo")
        hi_i = _last(seg(W.crossings(t, vin, th["hi"] * vdd, in_rise)), where, "input hi")
        s_in = abs(hi_i - lo_i) * NS
        band = max(specmod.tol("resim_rel") * r.point[0], specmod.tol("resim_abs_ns"))
        if abs(s_in - r.point[0]) > band:
            raise ToolError(f"{where}: the input's {th['lo']:.0%}-{th['hi']:.0%} time is {s_in:.4g} ns, "
                            f"not the point's {r.point[0]:g} ns")
        t_out = _last(seg(W.crossings(t, vout, th["mid"] * vdd, out_rise)), where, "output mid")
        first, second = (th["lo"], th["hi"]) if out_rise else (th["hi"], th["lo"])
        t_b = _last(seg(W.crossings(t, vout, second * vdd, out_rise)), where, "output end-threshold")
        t_a = _last([x for x in seg(W.crossings(t, vout, first * vdd, out_rise)) if x <= t_b], where,
                    "output start-threshold")
        edge = "rise" if out_rise else "fall"
        res[f"cell_{edge}"] = (t_out - t_in) * NS
        res[f"{edge}_transition"] = (t_b - t_a) * NS
        energies[edge] = -vdd * W.integral(t, isup, a, b) * PJ
        if out_rise:
            e_load = W.integral(t, [x * y for x, y in zip(vout, imet)], a, b) * PJ
    res["load_energy"] = e_load
    for edge in ("rise", "fall"):
        res[f"{edge}_power"] = energies[edge] - e_load
    return res


def cap_figures(cor, r: Run, raw: dict, where: str, driven: bool = False) -> dict:
    """Charge into the pin over each half / vdd. driven: the pin is fed by the library driver
    through the meter vq_<pin> (current into the pin positive), and must settle at its rail by the
    end of each half (the edge is over); else the pin's ideal source (current into its + node:
    charging the pin reads negative)."""
    tm = {k: v / NS for k, v in P.times(*r.point).items()}
    if driven:
        t, i = W.vector(raw, "time"), W.vector(raw, f"i(vq_{r.rel.lower()})")
        vp = W.vector(raw, f"v({node(r.rel)})")
        lv = [_settled(t, vp, a, b, cor.vdd, f"{where} (pin {r.rel})")
              for a, b in ((0.0, tm["t1"]), (tm["t1"], tm["t2"]), (tm["t2"], tm["tstop"]))]
        if lv != [0, 1, 0]:
            raise ToolError(f"{where}: the driven pin {r.rel} ends its halves at levels {lv}, not [0, 1, 0]")
        sign = 1.0
    else:
        t, i = W.vector(raw, "time"), W.vector(raw, f"i(vd_{r.rel.lower()})")
        sign = -1.0
    q_r = W.integral(t, i, tm["t1"], tm["t2"])
    q_f = W.integral(t, i, tm["t2"], tm["tstop"])
    return {"rise": sign * q_r / cor.vdd * PF, "fall": -sign * q_f / cor.vdd * PF}


def measure_run(job: Job, r: Run, raw: dict) -> dict:
    where = f"{job.cell.name} {job.corner.name} {r.label}"
    if r.kind == "leak":
        if "operating point" not in raw["plot"].lower():
            raise ToolError(f"{where}: plot {raw['plot']!r} is not an operating point")
        return {"leakage": -job.corner.vdd * W.vector(raw, "i(vsup)")[0] * NW}
    if r.kind == "cap":
        return cap_figures(job.corner, r, raw, where, r.rel in job.driven)
    return edge_figures(job.corner, r, raw, where)


# ------------------------------------------------------------------------------------ collect

TIME = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY = ("rise_power", "fall_power", "load_energy")


def merge_states(got: dict, point: tuple) -> dict:
    """One arc at one point: every figure the worst (greatest) over the side states measured
    ({state: figures}), the sense from the directions measured."""
    if not got:
        raise ToolError(f"no side state measured at {P.point_name(point)}")
    m = {k: P.worst([v[k] for v in got.values()]) for k in TIME + ENERGY}
    m["sense"] = P.merged_sense([v["sense"] for v in got.values()])
    m["slew_ns"], m["load_pf"] = point
    m["states"] = got
    return m


def collect(cell, cor, finished: list) -> dict:
    """The bench's result for one cell and corner:
    {"arcs": {"A->Y": {point name: {entry: worst value, "sense": ..., "slew_ns", "load_pf",
      "states": {state: {entry: value}}}}}, "cap": {pin: {"rise", "fall", "states"}},
     "leakage": {when: nW}, "cell_leakage": nW, "vdd": V}."""
    mine = [j for j in finished if j.cell.name == cell.name and j.corner.name == cor.name]
    if not mine:
        raise ToolError(f"{cell.name} {cor.name}: the check bench ran no job")
    for j in mine:
        if j.error:
            raise ToolError(f"{cell.name} {cor.name} check bench ({Path(j.rundir).name}): {j.error}")
    per = [(r, j.result[k]) for j in mine for k, r in enumerate(j.runs)]
    res = {"arcs": {}, "cap": {}, "leakage": {}}
    for rel, out, sts in P.arcs(cell):
        arc = res["arcs"][f"{rel}->{out}"] = {}
        for p in P.points():
            got = {P.state_key(r.state): v for r, v in per
                   if r.kind == "edge" and (r.rel, r.out, r.point) == (rel, out, p)}
            if set(got) != {P.state_key(s) for s in sts}:
                raise ToolError(f"{cell.name} {cor.name} {rel}->{out} at {P.point_name(p)}: states "
                                f"{sorted(got)} measured, not {sorted(P.state_key(s) for s in sts)}")
            arc[P.point_name(p)] = merge_states(got, p)
    for pin in cell.inputs:
        got = {P.state_key(r.state): v for r, v in per if r.kind == "cap" and r.rel == pin}
        if not got:
            raise ToolError(f"{cell.name} {cor.name}: input {pin}'s capacitance was not measured")
        res["cap"][pin] = {"rise": P.worst([v["rise"] for v in got.values()]),
                           "fall": P.worst([v["fall"] for v in got.values()]), "states": got}
    for r, v in per:
        if r.kind == "leak":
            res["leakage"][P.when(r.state)] = v["leakage"]
    n_states = len(P.input_states(cell))
    if len(res["leakage"]) != n_states:
        raise ToolError(f"{cell.name} {cor.name}: leakage of {len(res['leakage'])} states, not {n_states}")
    # cell_leakage_power: the mean of the states, each counted as 0 under the .op's floor (and the
    # mean itself 0 under it); the per-state readings stay as read (the judge applies the floor)
    res["vdd"] = cor.vdd
    res["cell_leakage"] = P.cell_leakage_nw(list(res["leakage"].values()), P.leak_floor_nw(cor.vdd))
    return res
