"""Our bench at the bench point, for any cell-like object and its extracted netlists.

The decks are carecomp.char.bench's own (arc_deck and cap_deck: the same deck writer, ngspice
settings, measurement and leakage states), run at the one table point of docs/spec.yaml bench (input
transition, load) instead of the whole table. Each figure is read from the netlist that
carecomp.lvs.extract.FIGURE_NETLIST names for it: input capacitance from the pex (C-only)
extraction, every other figure from the rc one. An arc with several sensitising side states
takes the worst (greatest) of them, as the Liberty tables do.
"""
from __future__ import annotations

import statistics
from pathlib import Path

from .. import spec as specmod
from ..char import bench as B
from ..char import sweep as S
from ..lvs.extract import FIGURE_NETLIST
from ..tech import ToolError
from . import operation as OP
from . import tie as TIE

FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def bench_point() -> tuple:
    b = specmod.spec()["bench"]
    return float(b["input_slew_ns"]), float(b["load_pf"])


def settle_ns() -> float:
    """Time given to an output after the input ramp (docs/spec.yaml beside.arc_settle_ns, at least;
    the kit's xor2_1 rises over 1.1 ns 20-80 % at the bench load, longer than the characterisation
    allows at that load)."""
    return float(specmod.spec()["beside"]["arc_settle_ns"])


def netlist_kinds() -> dict:
    """{'timing': kind, 'capacitance': kind}: the extraction each group of figures is read from."""
    t = {FIGURE_NETLIST[k] for k in ("delay", "transition", "power", "leakage")}
    if len(t) != 1:
        raise ToolError(f"delay, transition, power and leakage come from different netlists {t}")
    return {"timing": t.pop(), "capacitance": FIGURE_NETLIST["capacitance"]}


def jobs(cell, nets: dict, cors: list, rundir: Path, meters: dict | None = None,
         driver_net: Path | None = None) -> list:
    """Per corner: one ngspice job per arc group on the timing netlist (the first group also runs
    the leakage states), one input-capacitance job (bench.cap_deck) on the capacitance netlist and
    one energy-per-operation job (carecomp.beside.operation) on the timing netlist. A tie cell gets
    one DC-level job (carecomp.beside.tie) per corner instead. driver_net: the library driver's
    netlist, with which a cell's diffusion_inputs are driven in the capacitance runs (as the
    characteriser does, carecomp.char.capdeck)."""
    slew, load = bench_point()
    kinds = netlist_kinds()
    for use in ("timing", "capacitance"):
        if kinds[use] not in nets:
            raise ToolError(f"{cell.name}: no {kinds[use]} netlist for {use}")
    timing = Path(nets[kinds["timing"]])
    if cell.kind == "tie":
        return [S.Job(rundir / f"{cor.name}_tie_{kinds['timing']}", TIE.deck(cell, cor, timing),
                      tag=(cell.name, cor.name, "", "tie")) for cor in cors]
    out = []
    for cor in cors:
        out.append(S.Job(rundir / f"{cor.name}_operation_{kinds['timing']}", OP.deck(cell, cor, timing, meters)[0],
                         tag=(cell.name, cor.name, "", "operation")))
        for n, g in enumerate(B.arc_groups(cell)):
            out.append(S.Job(rundir / f"{cor.name}_{g.key}_{kinds['timing']}",
                             B.arc_deck(cell, cor, Path(nets[kinds["timing"]]), g, [slew], [load], leak=(n == 0),
                                         settle_min_ns=settle_ns()),
                             tag=(cell.name, cor.name, g.key, "timing")))
        out.append(S.Job(rundir / f"{cor.name}_cap_{kinds['capacitance']}",
                         B.cap_deck(cell, cor, Path(nets[kinds["capacitance"]]), B.cap_groups(cell),
                                    driver_net if getattr(cell, "diffusion_inputs", None) else None),
                         tag=(cell.name, cor.name, "", "capacitance")))
    return out


def result(by: dict, cell, cor, what: str) -> str:
    j = by.get((cell.name, cor.name, "", what))
    if j is None:
        raise ToolError(f"{cell.name} {cor.name}: no {what} run")
    if j.error:
        raise ToolError(f"{cell.name} {cor.name} ({what}): {j.error}")
    return j.result


def collect(cell, cors: list, done: list, meters: dict | None = None) -> dict:
    """{corner: {(related, pin): {figure: value}}, with '_leakage_nw', '_operation' (energy per
    operation, carecomp.beside.operation.values) and '_caps' ({pin: pF}) per corner}; a tie cell:
    {corner: {'_tie': carecomp.beside.tie.values}}. The input capacitance of an arc is its input
    pin's, the greatest over the side states it was measured under."""
    slew, load = bench_point()
    by = {j.tag: j for j in done}
    res = {}
    for cor in cors:
        if cell.kind == "tie":
            res[cor.name] = {"_tie": TIE.values(result(by, cell, cor, "tie"), cell, cor)}
            continue
        vecs = [OP.bits(v, cell.inputs) for v in OP.walk(len(cell.inputs))]
        arcs = {"_operation": OP.values(result(by, cell, cor, "operation"), cell, cor, vecs,
                                        list(cell.inputs) + list(meters or {}))}
        for n, g in enumerate(B.arc_groups(cell)):
            j = by.get((cell.name, cor.name, g.key, "timing"))
            if j is None:
                raise ToolError(f"{cell.name} {cor.name} {g.key}: no timing run")
            if j.error:
                raise ToolError(f"{cell.name} {cor.name} {g.key} (timing): {j.error}")
            pts = B.parse_points(j.result, ())
            if ("0", "0") not in pts:
                raise ToolError(f"{cell.name} {cor.name} {g.key}: no result at the bench point")
            pv = B.point_values(pts[("0", "0")], g, cor, load, f"{cor.name} slew {slew} load {load}")
            vals = {f: pv[f] for f in FIGURES}
            if n == 0:
                leak = B.leak_values(j.result, cell, cor)
                arcs["_leakage_nw"] = statistics.fmean(leak.values())
            arc = (g.related, g.pin)
            arcs[arc] = worst(arcs[arc], vals) if arc in arcs else vals
        caps = B.cap_values(result(by, cell, cor, "capacitance"), cell, cor, B.cap_groups(cell))
        arcs["_caps"] = {i: max((c["rise"] + c["fall"]) / 2 for c in caps if c["related"] == i)
                         for i in cell.inputs}
        for arc, v in arcs.items():
            if isinstance(arc, str):
                continue
            mine = [c for c in caps if c["related"] == arc[0]]
            if not mine:
                raise ToolError(f"{cell.name} {cor.name}: no input capacitance of {arc[0]}")
            rise = max(c["rise"] for c in mine)
            fall = max(c["fall"] for c in mine)
            v.update(cap_rise=rise, cap_fall=fall, input_cap=(rise + fall) / 2,
                     energy_cycle=v["rise_power"] + v["fall_power"])
        res[cor.name] = arcs
    return res


def worst(a: dict, b: dict) -> dict:
    """Figure by figure, the greater of two side states' figures (as the Liberty tables take)."""
    if sorted(a) != sorted(b):
        raise ToolError(f"side states with different figures {sorted(a)} and {sorted(b)}")
    return {k: a[k] if a[k] >= b[k] else b[k] for k in a}


def run_cells(items: list, cors: list, rundir: Path, workers: int, driver_net: Path | None = None) -> dict:
    """{cell name: collect(...)} for items [(cell, {kind: netlist})], the jobs run in parallel;
    a cell with `meters` (carecomp.beside.variants.Variant) counts those currents as input energy."""
    alljobs = []
    for cell, nets in items:
        alljobs += jobs(cell, nets, cors, Path(rundir) / cell.name, getattr(cell, "meters", None), driver_net)
    done = S.run_all(alljobs, workers)
    return {cell.name: collect(cell, cors, [j for j in done if j.tag[0] == cell.name], getattr(cell, "meters", None))
            for cell, _ in items}
