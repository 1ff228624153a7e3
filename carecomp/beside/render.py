"""The text of BUILD/beside_kit.md from carecomp.beside.report.gather's figures: per corner and pair
a whole-cell table (carecomp.beside.summary), then one table per arc with the kit's Liberty as
context; tie cells' DC levels; our cells beside several kit cells together; the specification's
targets judged (carecomp.beside.targets); and any cell missing from the tree."""
from __future__ import annotations

from .. import provenance
from . import kit as K
from . import onbench as O
from . import summary as SM
from . import targets as TG
from . import operation as OP

ROWS = (  # (label, key in our bench figures, key in the context figures)
    ("area (um2)", "area_um2", "area_um2"),
    ("cell_rise (ns)", "cell_rise", "cell_rise_ns"),
    ("cell_fall (ns)", "cell_fall", "cell_fall_ns"),
    ("rise_transition (ns)", "rise_transition", "rise_transition_ns"),
    ("fall_transition (ns)", "fall_transition", "fall_transition_ns"),
    ("internal energy, output rise (pJ)", "rise_power", "rise_energy_pj"),
    ("internal energy, output fall (pJ)", "fall_power", "fall_energy_pj"),
    ("internal energy per cycle (pJ)", "energy_cycle", None),
    ("input capacitance (pF)", "input_cap", "input_cap_pf"),
    ("leakage, mean over states (nW)", "leakage", "leakage_nw"),
)


def fmt(v) -> str:
    return f"{v:.4g}" if isinstance(v, (int, float)) else str(v)


def pick(key: str, figs: dict, arc: tuple, area: float) -> float:
    if key == "area_um2":
        return area
    if key == "leakage":
        return figs["_leakage_nw"]
    return figs[arc][key]


def wholes(data: dict, p, cor: str) -> tuple:
    """(ours, the kit's) whole-cell figures of a pair at a corner, over the mapped pins."""
    ours = SM.whole(data["bench"][p.ours.name][cor], {k: k for k in p.pmap}, data["area"][p.ours.name])
    kit = SM.whole(data["bench"][p.kit.name][cor], {v: k for k, v in p.pmap.items()}, data["area"][p.kit.name])
    return ours, kit


def judge_all(data: dict) -> list:
    """Every target of docs/spec.yaml beside.targets on the pairs it names, as rows with the pair."""
    out = []
    for p in data["pairs"]:
        if p.ours.kind != "logic":
            continue
        w = {c.name: wholes(data, p, c.name) for c in data["corners"]}
        area = (data["area"][p.ours.name], data["area"][p.kit.name])
        out += [dict(r, ours_cell=p.ours.name, kit_cell=p.kit.name) for r in TG.judge(p.folder, p.kit.name, w, area)]
    return out


def intro(data: dict) -> list:
    s, c = O.bench_point()
    kinds = O.netlist_kinds()
    return [
        "# carecomp beside the kit, on one bench", "", provenance(data.get("command", "python -m carecomp.beside")), "",
        f"Each of our cells beside its {K.KIT_LIB} counterpart. Both are extracted from their GDS by "
        f"carecomp/tcl/magic_extract.tcl (carecomp.lvs.extract.extract): input capacitance from the "
        f"{kinds['capacitance']} netlist, every other figure from the {kinds['timing']} netlist "
        f"(carecomp.lvs.extract.FIGURE_NETLIST); the kit's cell from a one-cell copy of the kit GDS "
        f"written to beside/kit/ in the build folder. Both are simulated on our bench "
        f"(carecomp.char.bench: the same deck writer, ngspice settings and measurements, ideal input "
        f"sources) at the bench point, {s} ns input transition (20-80 %) and {c} pF load on every output, "
        f"at every corner; leakage at gmin {data['gmin']}. An arc is simulated under every side-input "
        f"state that sensitises it and each figure is the worst (greatest) over them. Internal energy "
        f"follows the kit's convention (energy from VPWR over the edge minus C_load vdd^2 / 2); per cycle "
        f"is rise + fall. Energy per operation (carecomp.beside.operation): the inputs walk through every "
        f"ordered pair of input vectors once, each held {window()} ns, with the bench ramp and load; "
        f"from VPWR is vdd x the VPWR charge per change, the load's share included; through the inputs is "
        f"vdd x the charge flowing into the input pins per change (only into the pin: what a CMOS driver "
        f"takes from its VPWR). Area: LEF SIZE width x height (ours: the committed LEF; the kit's: its LEF).",
        "",
        "The columns marked *context* are the kit's own Liberty (its own characterisation, "
        "interpolated at the bench point, the greatest over its side-state groups): not simulated "
        "here, not the comparison.", ""]


def window() -> str:
    return f"{OP.window_ns():g}"


def arc_tables(data: dict, p, cor) -> list:
    ours, theirs = data["bench"][p.ours.name][cor.name], data["bench"][p.kit.name][cor.name]
    L = []
    for arc in [a for a in ours if isinstance(a, tuple)]:
        rel, pin = arc
        karc = (p.pmap.get(rel), p.pmap.get(pin))
        if karc not in theirs:
            continue
        allctx = data["context"][(p.kit.name, cor.name) + karc]
        ctx = {lib: f for lib, f in allctx.items() if isinstance(f, dict)}
        notes = [f for f in allctx.values() if not isinstance(f, dict)]
        L += [f"### {p.ours.name} beside {p.kit.name}: {rel} -> {pin} "
              f"({p.kit.name.split('__')[1]}: {karc[0]} -> {karc[1]})", ""]
        head = ["figure", f"{p.ours.name} (our bench)", f"{p.kit.name} (our bench)", "ours / hd"] + \
               [f"context: {lib} Liberty" for lib in ctx]
        L += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for label, key, ckey in ROWS:
            a = pick(key, ours, arc, data["area"][p.ours.name])
            b = pick(key, theirs, karc, data["area"][p.kit.name])
            cells = [label, fmt(a), fmt(b), f"{a / b:.3f}" if b else "-"]
            cells += [fmt(f[ckey]) if ckey else "-" for f in ctx.values()]
            L.append("| " + " | ".join(cells) + " |")
        L.append("")
        if notes:
            L += ["Context: " + "; ".join(notes) + ".", ""]
    return L


def pair_notes(p) -> list:
    notes = []
    if getattr(p.ours, "note", ""):
        notes.append(f"{p.ours.name}: {p.ours.base.name} with {p.ours.note}.")
    if p.kit.name.endswith("__mux2_1"):
        notes.append(f"{p.kit.name} makes its own !S (a select inverter inside the cell); ours takes SN from "
                     f"outside, so it stands here with SN driven inside a wrapper.")
    diff = [i for i in diffusion_inputs(p.ours) if i in p.ours.inputs]
    if diff:
        notes.append(f"{p.ours.name}: {', '.join(diff)} drive diffusion (cell.yaml diffusion_inputs). From an ideal "
                     f"source, the charge into such a pin includes what it passes on to the output's load, so its "
                     f"input capacitance holds the load, its energy is drawn through the input and not from "
                     f"VPWR, and the per-arc internal energy (VPWR energy minus C_load vdd^2 / 2) goes negative; "
                     f"compare the energy per operation with the inputs included.")
    extra = [o for o in p.ours.outputs if o not in p.pmap]
    if extra:
        notes.append(f"{p.ours.name} also drives {', '.join(extra)} (with the bench load) in every figure "
                     f"of the whole cell; {p.kit.name} drives only {', '.join(p.kit.outputs)}.")
    return notes


def diffusion_inputs(cell) -> list:
    """cell.yaml diffusion_inputs of our cell (of the base cell for a variant)."""
    import yaml
    base = getattr(cell, "base", None) or cell
    y = base.path / "cell.yaml" if getattr(base, "path", None) else None
    if isinstance(cell, K.KitCell) or y is None or not y.is_file():
        return []
    return list((yaml.safe_load(y.read_text()) or {}).get("diffusion_inputs") or [])


def render(data: dict) -> str:
    L = intro(data)
    if data["missing"]:
        L += ["**Missing (the report fails):** " + "; ".join(data["missing"]) + ".", ""]
    for cor in data["corners"]:
        L += [f"## {cor.name} ({cor.models} models, {cor.temp_c:g} C, {cor.vdd:g} V)", ""]
        for p in data["pairs"]:
            if p.ours.kind == "tie":
                a, b = (data["bench"][x][cor.name]["_tie"] for x in (p.ours.name, p.kit.name))
                L += SM.tie_table(p.ours.name, p.kit.name, a, b, (data["area"][p.ours.name], data["area"][p.kit.name]))
                continue
            ours, kit = wholes(data, p, cor.name)
            L += SM.table(f"### {p.ours.name} beside {p.kit.name}, whole cell", p.ours.name, p.kit.name,
                          ours, kit, pair_notes(p))
        L += together(data, cor)
        for p in data["pairs"]:
            if p.ours.kind == "logic":
                L += arc_tables(data, p, cor)
    L += ["## Targets (docs/spec.yaml beside.targets)", ""]
    rows = data.get("targets", [])
    if not rows:
        L += ["No cell with a target is in this tree.", ""]
    for key in sorted({(r["ours_cell"], r["kit_cell"]) for r in rows}):
        L += TG.render([r for r in rows if (r["ours_cell"], r["kit_cell"]) == key], *key)
    if "causes" in data:
        from . import causes as C
        L += C.render(data["causes"])
    return "\n".join(L) + "\n"


def together(data: dict, cor) -> list:
    """One of our cells beside every kit cell of its outputs at once (xnx2_1: xor2_1 + xnor2_1)."""
    by = {}
    for p in data["pairs"]:
        if p.ours.kind == "logic":
            by.setdefault(p.ours.name, []).append(p)
    L = []
    for name, ps in by.items():
        if len(ps) < 2:
            continue
        ws = [wholes(data, p, cor.name) for p in ps]
        kits = " + ".join(p.kit.name for p in ps)
        full = {k: k for p in ps for k in p.pmap}
        ours = SM.whole(data["bench"][name][cor.name], full, data["area"][name])
        L += SM.table(f"### {name} beside {kits}, together", name, kits, ours, SM.together([w[1] for w in ws]),
                      [f"The kit cells side by side, driven by the same inputs: areas, energies, input "
                       f"capacitances and leakages added; the worst delay is the worse of the two."])
    return L
