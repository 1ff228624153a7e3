"""Whole-cell figures of a pair on our bench (carecomp.beside.onbench results) and their tables:
the worst delay over every arc and edge, per output and edge the worst over its inputs and
sensitising side states, energy per operation from VPWR and through the inputs
(carecomp.beside.operation), input capacitance per pin, leakage and area; tie cells' DC levels; and
one of our cells beside several kit cells at once (xnx2_1 beside xor2_1 + xnor2_1)."""
from __future__ import annotations

from ..tech import ToolError

EDGES = (("rise delay", "cell_rise"), ("fall delay", "cell_fall"),
         ("rise transition", "rise_transition"), ("fall transition", "fall_transition"))


def whole(figs: dict, names: dict, area: float) -> dict:
    """Whole-cell figures of one cell at one corner over the arcs whose pins `names` maps
    ({this cell's pin: our pin}), named by our pins."""
    arcs = {(names[r], names[p]): v for k, v in figs.items() if isinstance(k, tuple)
            for r, p in [k] if r in names and p in names}
    if not arcs:
        raise ToolError(f"no arc among the pins {sorted(names)}")
    worst = max(((v[f], f"{r} -> {p} {f.split('_')[1]}") for (r, p), v in arcs.items()
                 for f in ("cell_rise", "cell_fall")), key=lambda x: x[0])
    outs = sorted({p for _, p in arcs})
    per = {o: {f: max(v[f] for (r, p), v in arcs.items() if p == o) for _, f in EDGES} for o in outs}
    op = figs["_operation"]
    return {"area_um2": area, "worst_delay_ns": worst[0], "worst_arc": worst[1], "out": per,
            "vpwr_pj": op["vpwr_pj"], "inputs_pj": op["inputs_pj"], "total_pj": op["total_pj"],
            "ops": op["ops"], "caps": {names[i]: c for i, c in figs["_caps"].items() if i in names},
            "leakage_nw": figs["_leakage_nw"]}


def rows(w: dict) -> list:
    """[(label, value)] of whole-cell figures, in table order."""
    out = [("area (um2)", w["area_um2"]), ("worst delay, every arc and edge (ns)", w["worst_delay_ns"])]
    for o, f in w["out"].items():
        out += [(f"{o}: {lab}, worst over inputs and side states (ns)", f[k]) for lab, k in EDGES]
    out += [("energy per operation from VPWR (pJ)", w["vpwr_pj"]),
            ("energy per operation through the inputs (pJ)", w["inputs_pj"]),
            ("energy per operation, VPWR + inputs (pJ)", w["total_pj"])]
    out += [(f"input capacitance of {i} (pF)", c) for i, c in sorted(w["caps"].items())]
    out.append(("leakage, mean over states (nW)", w["leakage_nw"]))
    return out


def ratio(a: float, b: float) -> str:
    return f"{a / b:.3f}" if b else "-"


def table(title: str, ours: str, kits: str, a: dict, b: dict, notes: list) -> list:
    ra, rb = dict(rows(a)), dict(rows(b))
    L = [title, "", f"| figure | {ours} (our bench) | {kits} (our bench) | ours / hd |", "|---|---|---|---|"]
    for label, v in rows(a):
        if label in rb:
            L.append(f"| {label} | {v:.4g} | {rb[label]:.4g} | {ratio(v, rb[label])} |")
    missing = [k for k in rb if k not in ra]
    if missing:
        raise ToolError(f"{ours} beside {kits}: figures {missing} of the kit side have no counterpart")
    L += [""] + notes + [f"Worst arc: ours {a['worst_arc']}; hd {b['worst_arc']}. Energy per operation: "
                         f"{a['ops']} input-vector changes (every ordered pair of vectors once).", ""]
    return L


def together(ws: list) -> dict:
    """Several kit cells that together do one of our cells' job, all driven by the same inputs:
    areas, energies, input capacitances and leakages add; the worst delay is the worst of them."""
    w = max(ws, key=lambda x: x["worst_delay_ns"])
    out = {"area_um2": sum(x["area_um2"] for x in ws), "worst_delay_ns": w["worst_delay_ns"],
           "worst_arc": w["worst_arc"], "out": {}, "ops": ws[0]["ops"]}
    for x in ws:
        out["out"].update(x["out"])
    for k in ("vpwr_pj", "inputs_pj", "total_pj", "leakage_nw"):
        out[k] = sum(x[k] for x in ws)
    pins = sorted({i for x in ws for i in x["caps"]})
    out["caps"] = {i: sum(x["caps"].get(i, 0.0) for x in ws) for i in pins}
    return out


TIE_ROWS = (("HI level at the load current (V)", "hi_v"), ("LO level at the load current (V)", "lo_v"),
            ("HI below VPWR (mV)", "hi_drop_mv"), ("LO above VGND (mV)", "lo_rise_mv"),
            ("leakage, no load (nW)", "leakage_nw"))


def tie_table(ours: str, kit: str, a: dict, b: dict, area: tuple) -> list:
    L = [f"### {ours} beside {kit}: DC levels", "",
         f"| figure | {ours} (our bench) | {kit} (our bench) | ours / hd |", "|---|---|---|---|",
         f"| area (um2) | {area[0]:.4g} | {area[1]:.4g} | {ratio(*area)} |"]
    for label, k in TIE_ROWS:
        L.append(f"| {label} | {a[k]:.4g} | {b[k]:.4g} | {ratio(a[k], b[k])} |")
    L += ["", f"HI sources and LO sinks {a['load_ua']:g} uA (docs/spec.yaml tolerances.tie_load_current_a), "
              "both at once, from the R+C extraction; leakage from an .op with no load.", ""]
    return L
