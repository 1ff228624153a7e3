"""The committed Liberty against the Liberty gate's own bench (items (b) and (c) of
carecomp.char.liberty): every arc at both points, every entry type.

Each figure is in the verdict's figures twice, "<name>" (Liberty) and "<name>_bench"; a problem
starts with the figure's name, e.g. "A->Y.cell_rise@0.12ns_0.058pF: ...".
"""
from __future__ import annotations

from ... import spec as specmod
from ...cells import Cell
from ...tech import ToolError
from .. import libfile as LF
from . import plan as P

TIME = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def tol(name: str) -> float:
    try:
        return specmod.tol(name)
    except KeyError:
        raise ToolError(f"docs/spec.yaml has no tolerances.{name}") from None


def factor2_ok(ref: float, tol_abs: float) -> bool:
    """A tolerance band catches a halved (and a doubled) value only if it is under |ref| / 2."""
    return tol_abs < 0.5 * abs(ref)


def check_value(name: str, lib_v: float, bench_v: float, rel: float, abs_: float, probs: list,
                figs: dict, need_factor2: bool = True) -> None:
    band = max(rel * abs(bench_v), abs_)
    figs[name] = round(lib_v, 6)
    figs[name + "_bench"] = round(bench_v, 6)
    if need_factor2 and not factor2_ok(bench_v, band):
        probs.append(f"{name}: tolerance {band:.3g} is too loose to catch a factor of 2 on {bench_v:.4g}")
    if abs(lib_v - bench_v) > band:
        probs.append(f"{name}: Liberty {lib_v:.6g} vs the check bench {bench_v:.6g} "
                     f"(limit {rel:.0%}{f' or {abs_ * 1000:g} ps' if abs_ else ''})")


def parse_when(text: str, inputs: list) -> dict:
    """{pin: 0/1} of a Liberty 'when' made of literals joined by '&' (A&!B); every input once."""
    st = {}
    for lit in str(text).replace(" ", "").split("&"):
        neg = lit.startswith("!")
        pin = lit[1:] if neg else lit
        if pin not in inputs or pin in st:
            raise ToolError(f"leakage_power when {text!r}: {lit!r} is not one literal of each input {inputs}")
        st[pin] = 0 if neg else 1
    if set(st) != set(inputs):
        raise ToolError(f"leakage_power when {text!r} does not name every input {inputs}")
    return st


def _arc_checks(lc, rel: str, out: str, pts: dict, probs: list, figs: dict) -> None:
    pin = LF.pin_of(lc, out)
    ts = [t for t in pin.sub("timing") if t.attr("related_pin") == rel]
    ps = [t for t in pin.sub("internal_power") if t.attr("related_pin") == rel]
    if len(ts) != 1 or len(ps) != 1:
        probs.append(f"{rel}->{out}: {len(ts)} timing and {len(ps)} internal_power groups, not one each")
        return
    t, pw = ts[0], ps[0]
    rel_t, abs_t = tol("resim_rel"), tol("resim_abs_ns")
    erel = tol("liberty_check_energy_rel")
    for pname, bv in pts.items():
        s, c = bv["slew_ns"], bv["load_pf"]
        for k in TIME:
            check_value(f"{rel}->{out}.{k}@{pname}", LF.table(t, k).at(s, c), bv[k], rel_t, abs_t, probs, figs)
        for k in POWER:
            check_value(f"{rel}->{out}.{k}@{pname}", LF.table(pw, k).at(s, c), bv[k], erel, 0.0, probs, figs)
        name = f"{rel}->{out}.timing_sense@{pname}"
        figs[name], figs[name + "_bench"] = t.attr("timing_sense"), bv["sense"]
        if t.attr("timing_sense") != bv["sense"]:
            probs.append(f"{name}: Liberty {t.attr('timing_sense')} vs measured {bv['sense']}")


def leak_floor_nw(vdd: float | None = None) -> float:
    """The least leakage an .op at liberty.leakage_gmin_s resolves: one gmin across the supply,
    gmin x vdd^2, in nW (vdd: the corner's; by default the greatest supply of the corners)."""
    return P.leak_floor_nw(P.worst([c.vdd for c in P.corners()]) if vdd is None else vdd)


def check_leakage(name: str, lib_v: float, bench_v: float, floor: float, probs: list, figs: dict) -> None:
    """One leakage figure (a state's leakage_power or cell_leakage_power). A bench reading under
    the floor (a residue of the gmin conductances, of either sign) needs the Liberty's 0; a reading
    at or over it, the relative check of liberty_check_leakage_rel."""
    if abs(bench_v) < floor:
        figs[name], figs[name + "_bench"] = float(lib_v), float(f"{bench_v:.4g}")
        if float(lib_v) != 0.0:
            probs.append(f"{name}: Liberty {float(lib_v):.6g} nW, but the check bench reads {bench_v:.4g} nW, "
                         f"under the .op's floor {floor:.4g} nW: it must be written as 0")
    else:
        check_value(name, float(lib_v), bench_v, tol("liberty_check_leakage_rel"), 0.0, probs, figs)


def _floor_of(bres: dict, figs: dict, probs: list) -> float | None:
    try:
        floor = leak_floor_nw(float(bres["vdd"]))
    except (KeyError, TypeError, ValueError):
        probs.append("check bench: no supply voltage in its result, so no leakage floor")
        return None
    figs["leak_floor_nW"] = float(f"{floor:.4g}")
    return floor


def tie_leakage_checks(lc, bres: dict, figs: dict) -> list:
    """A cell with no inputs (a tie): cell_leakage_power alone, no leakage_power group, checked by
    check_leakage (the tie has no channel path from VPWR to VGND: its reading is a residue)."""
    probs = []
    if lc.sub("leakage_power"):
        probs.append("leakage_power groups in a cell with no inputs (cell_leakage_power holds its one state)")
    leak = bres.get("leakage", {})
    v = lc.attr("cell_leakage_power")
    if len(leak) != 1 or "cell_leakage" not in bres:
        return probs + [f"check bench: leakage of {len(leak)} states, not the one state of a cell with no inputs"]
    if v is None:
        return probs + ["cell_leakage_power: missing from the Liberty"]
    floor = _floor_of(bres, figs, probs)
    if floor is not None:
        check_leakage("cell_leakage_power", float(v), float(bres["cell_leakage"]), floor, probs, figs)
    return probs


def bench_checks(cell: Cell, lib: LF.Group, bres: dict, figs: dict) -> list:
    """Every problem of one cell's committed Liberty against the bench at one corner."""
    probs = []
    cells = LF.cells_of(lib)
    if cell.name not in cells:
        return [f"{cell.name} is not in the committed Liberty"]
    lc = cells[cell.name]
    # what the bench must have measured: a missing item is a failure, never a skip
    want = {f"{r}->{o}" for r, o, _ in P.arcs(cell)}
    npts = len(P.points())
    got = bres.get("arcs", {})
    if set(got) != want:
        probs.append(f"check bench: arcs {sorted(got)} measured, not {sorted(want)}")
    lib_arcs = {f"{t.attr('related_pin')}->{p.args[0]}" for p in lc.sub("pin") for t in p.sub("timing")}
    if lib_arcs != want:
        probs.append(f"Liberty timing arcs {sorted(lib_arcs)} are not the function's {sorted(want)}")
    for arc in sorted(want & set(got)):
        if len(got[arc]) != npts:
            probs.append(f"check bench: {arc} at {len(got[arc])} points, not {npts}")
        rel, out = arc.split("->")
        _arc_checks(lc, rel, out, got[arc], probs, figs)
    figs["arcs_checked"] = len(want & set(got))
    crel = tol("liberty_check_cap_rel")
    if set(bres.get("cap", {})) != set(cell.inputs):
        probs.append(f"check bench: input capacitance of {sorted(bres.get('cap', {}))}, not {sorted(cell.inputs)}")
    for ipin, cv in sorted(bres.get("cap", {}).items()):
        ip = LF.pin_of(lc, ipin)
        for attr, bval in (("rise_capacitance", cv["rise"]), ("fall_capacitance", cv["fall"]),
                           ("capacitance", (cv["rise"] + cv["fall"]) / 2)):
            v = ip.attr(attr)
            if v is None:
                probs.append(f"{ipin}.{attr}: missing")
                continue
            check_value(f"{ipin}.{attr}", float(v), bval, crel, 0.0, probs, figs)
    if not cell.inputs:        # a tie cell: one state, written as cell_leakage_power alone (as the kit's conb_1)
        return probs + tie_leakage_checks(lc, bres, figs) + output_limit_checks(cell, lc)
    floor = _floor_of(bres, figs, probs)
    bench_leak = {tuple(sorted(parse_when(w, cell.inputs).items())): (w, v) for w, v in bres.get("leakage", {}).items()}
    want_states = {tuple(sorted(s.items())) for s in P.input_states(cell)}
    if set(bench_leak) != want_states:
        probs.append(f"check bench: leakage of {len(bench_leak)} states, not {len(want_states)}")
    lib_leak = {}
    for g in lc.sub("leakage_power"):
        try:
            k = tuple(sorted(parse_when(g.attr("when", ""), cell.inputs).items()))
        except ToolError as e:
            probs.append(str(e))
            continue
        if k in lib_leak:
            probs.append(f"leakage_power when {g.attr('when')}: twice")
        lib_leak[k] = float(g.attr("value"))
    for k in sorted(want_states):
        w = P.when(dict(k))
        if k not in lib_leak:
            probs.append(f"leakage[{w}]: missing from the Liberty")
        elif k in bench_leak and floor is not None:
            check_leakage(f"leakage[{w}]", lib_leak[k], bench_leak[k][1], floor, probs, figs)
    extra = sorted(P.when(dict(k)) for k in set(lib_leak) - want_states)
    if extra:
        probs.append(f"leakage_power states {extra} are not input states of the cell")
    v = lc.attr("cell_leakage_power")
    if v is None or "cell_leakage" not in bres:
        probs.append("cell_leakage_power: missing from the Liberty or the bench")
    elif floor is not None:
        check_leakage("cell_leakage_power", float(v), float(bres["cell_leakage"]), floor, probs, figs)
    return probs + output_limit_checks(cell, lc)


def output_limit_checks(cell: Cell, lc) -> list:
    """Greatest values written: max_transition from the SDC, max_capacitance the largest load index."""
    probs = []
    for out in cell.outputs:
        p = LF.pin_of(lc, out)
        mt, sdc = p.attr("max_transition"), float(specmod.spec()["sdc"]["max_transition_ns"])
        if mt is None or abs(float(mt) - sdc) > 1e-9:
            probs.append(f"pin {out}: max_transition {mt} is not the SDC's {sdc}")
        mc, want_mc = p.attr("max_capacitance"), P.worst(P.indices()[1])
        if mc is None or abs(float(mc) - want_mc) > 1e-9:
            probs.append(f"pin {out}: max_capacitance {mc} is not the largest load index {want_mc}")
    return probs
