"""Beside the kit on one bench: each of our logic cells next to its sky130_fd_sc_hd counterpart
(carecomp.beside.kit.COUNTERPARTS), both extracted from their GDS with our Magic script in our
modes and simulated on our bench (carecomp.beside.onbench) at the bench point of docs/spec.yaml,
at every corner of docs/spec.yaml. The kit's own Liberty figures stand in columns of their own,
as context (carecomp.beside.context).

    python -m carecomp.beside --build BUILD [--jobs 2] [--causes]

writes BUILD/beside_kit.md (and BUILD/beside_kit.json); --causes adds, at tt, the delay on the
devices alone (the lvs extraction) and the delay gained by shorting each net's resistors
(carecomp.beside.causes). Our netlists are the extract step's (BUILD/cells/<folder>/ext/); the
kit's are written under BUILD/beside/kit/. Areas: LEF SIZE (ours: the committed LEF; the kit's:
its LEF, read at run time).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from .. import ROOT, provenance
from ..cells import logic_cells
from ..char import bench as B
from ..char import libfile as LF
from ..lvs.extract import figure_netlist
from ..tech import ToolError, kit_file
from . import context as CX
from . import kit as K
from . import onbench as O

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


def pairings() -> list:
    """[(our Cell, KitCell, pin map)] for every logic cell with a counterpart named."""
    out = []
    for cell in logic_cells():
        for name, pmap in K.counterparts(cell.folder):
            kc = K.kit_cell(name)
            K.check_map(cell, kc, pmap)
            out.append((cell, kc, pmap))
    return out


def areas(pairs: list) -> dict:
    lef = kit_file(K.KIT_LEF).read_text()
    a = {}
    for cell, kc, _ in pairs:
        w, h = K.lef_size(cell.file(".lef").read_text(), cell.name)
        a[cell.name] = w * h
        w, h = K.lef_size(lef, kc.name)
        a[kc.name] = w * h
    return a


def gather(build: Path, jobs: int = 2, causes: bool = False) -> dict:
    """Every figure of the report: {'pairs': [...], 'bench': {cell: {corner: ...}}, 'area': ...,
    'context': {...}, 'causes': {...}}."""
    build = Path(build)
    pairs = pairings()
    if not pairs:
        raise ToolError("no logic cell has a kit counterpart named in carecomp.beside.kit.COUNTERPARTS")
    kinds = O.netlist_kinds()
    items, done = [], set()
    for cell, kc, _ in pairs:
        if cell.name not in done:
            items.append((cell, {k: figure_netlist(build, cell, f)[0] for f, k in
                                 (("delay", kinds["timing"]), ("capacitance", kinds["capacitance"]))}))
            done.add(cell.name)
        if kc.name not in done:
            items.append((kc, K.extract_kit(build, kc, sorted(set(kinds.values())))))
            done.add(kc.name)
    cors = B.corners()
    res = O.run_cells(items, cors, build / "beside" / "bench", jobs)
    ours_units = CX.units(LF.parse((ROOT / "lib" / f"{cors[0].libname}.lib").read_text()))
    ctx = {}
    for cell, kc, pmap in pairs:
        for cor in cors:
            for (rel, pin) in [k for k in res[cell.name][cor.name] if k != "_leakage_nw"]:
                if rel in pmap and pin in pmap:
                    ctx[(kc.name, cor.name, pmap[rel], pmap[pin])] = CX.context(
                        cor.libname.split("__", 1)[1], kc.name, pmap[rel], pmap[pin], ours_units)
    out = {"pairs": pairs, "bench": res, "area": areas(pairs), "context": ctx, "corners": cors,
           "gmin": gmin_of(items, cors)}
    if causes:
        from . import causes as C
        full = []
        for cell, nets in items:
            if isinstance(cell, K.KitCell):
                more = K.extract_kit(build, cell, [m for m in ("lvs", "rc", "pex") if m not in nets])
            else:
                more = {m: figure_netlist(build, cell, "delay")[0].with_name(f"{cell.name}.{m}.spice")
                        for m in ("lvs", "rc", "pex")}
            full.append((cell, {**more, **nets}))
        out["causes"] = C.run(full, build / "beside" / "causes", jobs)
    return out


def gmin_of(items: list, cors: list) -> str:
    """The gmin the bench decks set ('ngspice default 1e-12' when they set none)."""
    import re
    cell, nets = items[0]
    g = B.arc_groups(cell)[0]
    s, c = O.bench_point()
    deck = B.arc_deck(cell, cors[0], Path(nets[O.netlist_kinds()["timing"]]), g, [s], [c], leak=True)
    import tempfile
    from ..tools import spiceinit
    with tempfile.TemporaryDirectory() as d:
        init = spiceinit(Path(d)).read_text()
    m = re.search(r"gmin\s*=?\s*([-+0-9.eE]+)", deck + "\n" + init, re.I)
    return f"{m.group(1)} S" if m else "1e-12 S (ngspice's default; neither the deck nor .spiceinit sets it)"


def fmt(v) -> str:
    return f"{v:.4g}" if isinstance(v, (int, float)) else str(v)


def render(data: dict) -> str:
    s, c = O.bench_point()
    kinds = O.netlist_kinds()
    L = ["# carecomp beside the kit, on one bench", "", provenance(data.get("command", "python -m carecomp.beside")), "",
         f"Each of our cells beside its {K.KIT_LIB} counterpart. Both are extracted from their GDS by "
         f"carecomp/tcl/magic_extract.tcl (carecomp.lvs.extract.extract): input capacitance from the "
         f"{kinds['capacitance']} netlist, every other figure from the {kinds['timing']} netlist "
         f"(carecomp.lvs.extract.FIGURE_NETLIST); the kit's cell from a one-cell copy of the kit GDS "
         f"written to beside/kit/ in the build folder. Both are simulated on our bench "
         f"(carecomp.char.bench: the same deck writer, ngspice settings and measurements) at the bench "
         f"point, {s} ns input transition (20-80 %) and {c} pF load; leakage at gmin {data['gmin']}. "
         f"Internal energy follows the kit's convention (energy from VPWR over the edge minus "
         f"C_load vdd^2 / 2); per cycle is rise + fall. Area: LEF SIZE width x height (ours: the "
         f"committed LEF; the kit's: its LEF).", "",
         "The columns marked *context* are the kit's own Liberty (its own characterisation, "
         "interpolated at the bench point): not simulated here, not the comparison.", ""]
    for cor in data["corners"]:
        L.append(f"## {cor.name} ({cor.models} models, {cor.temp_c:g} C, {cor.vdd:g} V)")
        L.append("")
        for cell, kc, pmap in data["pairs"]:
            ours, theirs = data["bench"][cell.name][cor.name], data["bench"][kc.name][cor.name]
            for arc in [a for a in ours if a != "_leakage_nw"]:
                rel, pin = arc
                karc = (pmap.get(rel), pmap.get(pin))
                if karc not in theirs:
                    continue
                allctx = data["context"][(kc.name, cor.name) + karc]
                ctx = {lib: f for lib, f in allctx.items() if isinstance(f, dict)}
                notes = [f for f in allctx.values() if not isinstance(f, dict)]
                L.append(f"### {cell.name} beside {kc.name}: {rel} -> {pin} "
                         f"({kc.name.split('__')[1]}: {karc[0]} -> {karc[1]})")
                L.append("")
                head = ["figure", f"{cell.name} (our bench)", f"{kc.name} (our bench)", "ours / hd"] + \
                       [f"context: {lib} Liberty" for lib in ctx]
                L += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
                for label, key, ckey in ROWS:
                    a = pick(key, ours, arc, data["area"][cell.name])
                    b = pick(key, theirs, karc, data["area"][kc.name])
                    ratio = f"{a / b:.3f}" if b else "-"
                    cells = [label, fmt(a), fmt(b), ratio]
                    cells += [fmt(f[ckey]) if ckey else "-" for f in ctx.values()]
                    L.append("| " + " | ".join(cells) + " |")
                L.append("")
                if notes:
                    L += ["Context: " + "; ".join(notes) + ".", ""]
    if "causes" in data:
        from . import causes as C
        L += C.render(data["causes"])
    return "\n".join(L) + "\n"


def pick(key: str, figs: dict, arc: tuple, area: float) -> float:
    if key == "area_um2":
        return area
    if key == "leakage":
        return figs["_leakage_nw"]
    return figs[arc][key]


def as_json(data: dict) -> dict:
    return {"bench": {c: {cor: {("leakage" if k == "_leakage_nw" else "->".join(k)): v for k, v in f.items()}
                          for cor, f in v.items()} for c, v in data["bench"].items()},
            "area_um2": data["area"], "gmin": data["gmin"]}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m carecomp.beside")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--causes", action="store_true", help="add the tt delay split per net")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        data = gather(Path(a.build), a.jobs, a.causes)
    except (ToolError, LF.LibertyError, OSError) as e:
        print(f"beside: FAIL: {e}", file=sys.stderr)
        return 1
    data["command"] = "python -m carecomp.beside --build BUILD" + (" --causes" if a.causes else "")
    text = render(data)
    out = Path(a.build) / "beside_kit.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    (Path(a.build) / "beside_kit.json").write_text(json.dumps(as_json(data), indent=1, sort_keys=True))
    print(text, end="")
    print(f"beside: wrote {out.name} in the build folder in {time.monotonic() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
