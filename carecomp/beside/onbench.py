"""Our bench at the bench point, for any cell-like object and its extracted netlists.

The decks are carecomp.char.bench's own (arc_deck: the same deck writer, ngspice settings,
measurement and leakage states), run at the one table point of docs/spec.yaml bench (input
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
from ..lvs.extract import FIGURE_NETLIST
from ..tech import ToolError

FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def bench_point() -> tuple:
    b = specmod.spec()["bench"]
    return float(b["input_slew_ns"]), float(b["load_pf"])


def netlist_kinds() -> dict:
    """{'timing': kind, 'capacitance': kind}: the extraction each group of figures is read from."""
    t = {FIGURE_NETLIST[k] for k in ("delay", "transition", "power", "leakage")}
    if len(t) != 1:
        raise ToolError(f"delay, transition, power and leakage come from different netlists {t}")
    return {"timing": t.pop(), "capacitance": FIGURE_NETLIST["capacitance"]}


def jobs(cell, nets: dict, cors: list, rundir: Path) -> list:
    """One ngspice job per (corner, arc group, netlist kind): the timing netlist's first group
    also runs the leakage states."""
    slew, load = bench_point()
    kinds = netlist_kinds()
    out = []
    for cor in cors:
        for n, g in enumerate(B.arc_groups(cell)):
            for use in ("timing", "capacitance"):
                if use == "capacitance" and kinds["capacitance"] == kinds["timing"]:
                    continue
                k = kinds[use]
                if k not in nets:
                    raise ToolError(f"{cell.name}: no {k} netlist for {use}")
                leak = use == "timing" and n == 0
                out.append(B.Job(rundir / f"{cor.name}_{g.key}_{k}",
                                 B.arc_deck(cell, cor, Path(nets[k]), g, [slew], [load], leak=leak),
                                 tag=(cell.name, cor.name, g.key, use)))
    return out


def collect(cell, cors: list, done: list) -> dict:
    """{corner: {(related, pin): {figure: value}}, with '_leakage_nw' per corner}."""
    slew, load = bench_point()
    by = {j.tag: j for j in done}
    kinds = netlist_kinds()
    res = {}
    for cor in cors:
        arcs = {}
        for n, g in enumerate(B.arc_groups(cell)):
            vals = {}
            for use in ("timing", "capacitance"):
                key = (cell.name, cor.name, g.key, use)
                if use == "capacitance" and kinds["capacitance"] == kinds["timing"]:
                    key = (cell.name, cor.name, g.key, "timing")
                j = by.get(key)
                if j is None:
                    raise ToolError(f"{cell.name} {cor.name} {g.key}: no {use} run")
                if j.error:
                    raise ToolError(f"{cell.name} {cor.name} {g.key} ({use}): {j.error}")
                pts = B.parse_points(j.result, ())
                if ("0", "0") not in pts:
                    raise ToolError(f"{cell.name} {cor.name} {g.key} ({use}): no result at the bench point")
                pv = B.point_values(pts[("0", "0")], g, cor, load, f"{cor.name} slew {slew} load {load}")
                if use == "timing":
                    vals.update({f: pv[f] for f in FIGURES})
                if use == "capacitance":
                    vals.update(cap_rise=pv["cap_rise"], cap_fall=pv["cap_fall"])
                if use == "timing" and n == 0:
                    leak = B.leak_values(j.result, cell, cor)
                    arcs["_leakage_nw"] = statistics.fmean(leak.values())
            arc = (g.related, g.pin)
            arcs[arc] = worst(arcs[arc], vals) if arc in arcs else vals
        for arc, v in arcs.items():
            if arc != "_leakage_nw":
                v["input_cap"] = (v["cap_rise"] + v["cap_fall"]) / 2
                v["energy_cycle"] = v["rise_power"] + v["fall_power"]
        res[cor.name] = arcs
    return res


def worst(a: dict, b: dict) -> dict:
    """Figure by figure, the greater of two side states' figures (as the Liberty tables take)."""
    if sorted(a) != sorted(b):
        raise ToolError(f"side states with different figures {sorted(a)} and {sorted(b)}")
    return {k: a[k] if a[k] >= b[k] else b[k] for k in a}


def run_cells(items: list, cors: list, rundir: Path, workers: int) -> dict:
    """{cell name: collect(...)} for items [(cell, {kind: netlist})], the jobs run in parallel."""
    alljobs = []
    for cell, nets in items:
        alljobs += jobs(cell, nets, cors, Path(rundir) / cell.name)
    done = B.run_all(alljobs, workers)
    return {cell.name: collect(cell, cors, [j for j in done if j.tag[0] == cell.name]) for cell, _ in items}
